Vouqa first-integrator supply rejection at 1 MHz, input referred, between pulses and in each pulse state

* A fresh operating point of the extracted core never converges from a plain Newton start, so the
* deck goes straight to gmin stepping. Source stepping first was about twice as fast but failed on
* pulse states at ss_cold, and KLU made both methods fail on railed states of the null searches.
.option noopiter

* DAC nodes through the switch resistance: at the input common mode between pulses, at the
* references in a pulse
Vdp dacp_src 0 {input_cm}
Vdn dacn_src 0 {input_cm}
Rdp dacp_src dacp 50
Rdn dacn_src dacn 50

* zero DAC idle: both nodes shorted
Rdz dzp dzn 1

.include benches/open_loop.inc
.include benches/pulse_state.inc

* The pulse states are quasi-static estimates: each OTA carries its peak output current as DC.
* x2 is left where it falls in them, because R_g returns to a fixed level and the gm-C's x2 does
* not reach x1 here; its null needs a score of operating points with gmin stepping.
.control
if $nulled = 0
  echo "error: operating point outside the swing window, no figures"
  quit
end
set nullindex = ( 1 2 )
set nullsources = ( vd is2 )
set nullspans = ( 1.2 200e-6 )
set nullplus = ( xcore.x1p zp )
set nullminus = ( xcore.x1n zn )
set nulltargets = ( 0 0 )
set state = between
.endc
.include benches/psrr_state.ctl

* pulse state of a one
.control
alter vdp dc = $&refp
alter vdn dc = $&refn
alter iota1 dc = $ota1_one
set ota2_target = $ota2_one
set force_start = 0
set state = one
.endc
.include pulse_force.inc
.control
if $nulled = 0
  echo "error: the pulse state of a one could not be centred, no figures"
  quit
end
set state = one
.endc
.include benches/psrr_state.ctl

* pulse state of a zero
.control
alter vdp dc = $&refn
alter vdn dc = $&refp
alter iota1 dc = $ota1_zero
set ota2_target = $ota2_zero
let force_mirror = -1 * @iota2[dc]
set force_start = "$&force_mirror"
set state = zero
* The zero's pulse mirrors the one's, so each knob is searched from the mirrored side first: a
* steered OTA2 gives z a second, false crossing on the other side of zero. OTA2's search
* starts from the one's forced current, mirrored.
set nullspans = ( -1.2 -200e-6 )
set zspan = -200e-6
.endc
.include pulse_force.inc
.control
if $nulled = 0
  echo "error: the pulse state of a zero could not be centred, no figures"
  quit
end
set state = zero
.endc
.include benches/psrr_state.ctl

* The row reads the mean transfer over a period: half between pulses, a quarter in the pulse of
* each bit. The half difference of the two pulse states changes sign with the bit, so the bit
* stream multiplies it and it mixes supply ripple with the signal; it is judged by its own row.
.control
let input_mean = 0.5 * const.input_between + 0.25 * const.input_one + 0.25 * const.input_zero
let supply_mean = 0.5 * const.supply_between + 0.25 * const.supply_one + 0.25 * const.supply_zero
let supply_mixing = 0.25 * (const.supply_one - const.supply_zero)
let psrr_db = db(input_mean / supply_mean)
let psrr_mixing_db = db(input_mean / supply_mixing)
echo "psrr_db = $&psrr_db"
echo "psrr_mixing_db = $&psrr_mixing_db"
.endc
.end
