Vouqa gm-C: zero-DAC step against x2, leak, and each pair's current at its peak swing

* core DAC nodes held at their common mode; the DAC pulse below reaches the gm-C alone
Vdp dacp_src 0 {input_cm}
Vdn dacn_src 0 {input_cm}
Rdp dacp_src dacp 50
Rdn dacn_src dacn 50

* zero DAC from a DAC block of its own, clock high (idle) until 5 ns, one pulse after a one
.param period=15.625n
Vck ck_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {5n+period/2} 0 {5.1n+period/2} {vdd})
Rck ck_src ck 50
Vq qd 0 {vdd}
Vqb qbd 0 0
Xzero vdd 0 vrefp vrefn ck qd qbd zdacp zdacn dzp dzn vouqa_dac
Rzlp zdacp dac_cm 3.75k
Rzln zdacn dac_cm 3.75k
Vzcm dac_cm 0 {input_cm}

.include benches/open_loop.inc

* second gm-C with its outputs held, driven at the core's own y and z common mode
Eycm ycm 0 vol='(v(yp) + v(yn)) / 2'
Ezcm zcm 0 vol='(v(zp) + v(zn)) / 2'
Vly vly 0 0
Vlz vlz 0 0
Elyp lyp ycm vly 0 0.5
Elyn lyn ycm vly 0 -0.5
Elzp lzp zcm vlz 0 0.5
Elzn lzn zcm vlz 0 -0.5
Ilin vdd libgmc 10u
Vhold hold 0 {0.61 * vdd}
Vlop hold lop 0
Vlon hold lon 0
Rldz ldzp ldzn 1
Xlinear vdd 0 lyp lyn lzp lzn ldzp ldzn lop lon libgmc vouqa_gmc

* zero-DAC step with x2 held at each end of its swing by the y offset
.control
set nullindex = ( 2 )
set nulltargets = ( 0 -0.15 )
.endc
.include benches/null.ctl
.control
tran 10p 25n
let x2 = v(outp) - v(outn)
meas tran low_before find x2 at=4.9n
meas tran low_after find x2 at=20n
set step_low = "$&low_before"
set step_low_after = "$&low_after"
set nulltargets = ( 0 0.15 )
.endc
.include benches/null.ctl
.control
tran 10p 25n
let x2 = v(outp) - v(outn)
meas tran high_before find x2 at=4.9n
meas tran high_after find x2 at=20n
let zdac_step_low_mv = 1000 * ($step_low - $step_low_after)
let zdac_step_high_mv = 1000 * (high_before - high_after)
let zdac_spread_pct = 200 * abs(zdac_step_high_mv - zdac_step_low_mv) / (zdac_step_high_mv + zdac_step_low_mv)
echo "zdac_step_low_mv = $&zdac_step_low_mv"
echo "zdac_step_high_mv = $&zdac_step_high_mv"
echo "zdac_spread_pct = $&zdac_spread_pct"

* each pair's output current against its input, outputs held; the sweep steps 10 mV from -0.3 V
dc vly -0.3 0.3 0.01
let current = i(vlop) - i(vlon)
let slope = (current[31] - current[29]) / 0.02
let y_compression_pct = 100 * (1 - (current[50] - current[10]) / (0.4 * slope))
echo "y_compression_pct = $&y_compression_pct"
dc vlz -0.3 0.3 0.01
let current = i(vlop) - i(vlon)
let slope = (current[31] - current[29]) / 0.02
let z_compression_pct = 100 * (1 - (current[55] - current[5]) / (0.5 * slope))
echo "z_compression_pct = $&z_compression_pct"
set nulltargets = ( 0 0 )
.endc
.include benches/null.ctl

* the integrator's DC gain and leak pole from y
.control
alter vyp acmag = 0.5
alter vyn acmag = 0.5
alter vyn acphase = 180
ac dec 20 10 100meg
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_db find gain_db at = 10
let corner_db = dc_gain_db - 3
meas ac leak_pole when gain_db = corner_db cross = 1
let leak_pole_khz = leak_pole / 1000
echo "gmc_dc_gain_db = $&dc_gain_db"
echo "leak_pole_khz = $&leak_pole_khz"
.endc
.end
