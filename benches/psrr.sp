Vouqa first-integrator supply rejection at 1 MHz, input referred

* DAC nodes held at their common mode through the switch resistance
Vdp dacp_src 0 {input_cm}
Vdn dacn_src 0 {input_cm}
Rdp dacp_src dacp 50
Rdn dacn_src dacn 50

* zero DAC idle: both nodes shorted, as between pulses
Rdz dzp dzn 1

.include benches/open_loop.inc

.control
if $nulled = 0
  echo "error: operating point outside the swing window, no figures"
  quit
end

alter @vd[acmag] = 1
ac lin 1 1meg 1meg
set input_plot = $curplot
let x1_input = v(xcore.x1p) - v(xcore.x1n)

alter @vd[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let x1_supply = v(xcore.x1p) - v(xcore.x1n)

let psrr_db = db({$input_plot}.x1_input / x1_supply)
echo "psrr_db = $&psrr_db"
.endc
.end
