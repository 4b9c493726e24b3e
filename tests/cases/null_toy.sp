Null search case: an error that rises with the knob and crosses zero at a set point

* the knob sets x through a mild square law, so interpolation alone does not land on the crossing
Vk k 0 dc 0
Bx x 0 v = 100 * (v(k) + 0.2 * v(k) * v(k))
Vm m 0 dc {level}
Rx x 0 1k
Rm m 0 1k

.control
set nullindex = ( 1 )
set nullsources = ( vk )
set nullspans = ( {span} )
set nullplus = ( x )
set nullminus = ( m )
set nulltargets = ( 0 )
{fine}
.endc
.include benches/null.ctl
.control
let reached = v(x) - v(m)
echo "nulled = $nulled"
echo "setting = $setting"
echo "reached = $&reached"
.endc
.end
