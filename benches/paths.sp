Vouqa path sum: gm-C output current over gm_a x1, AC from the DAC nodes

* DAC nodes held at their common mode through the switch resistance
Vdp dacp_src 0 dc {input_cm} ac 0
Vdn dacn_src 0 dc {input_cm} ac 0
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

* run 1: the DAC excites both paths
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac dec 20 10k 10meg
set dac_plot = $curplot
let x1_dac = v(xcore.x1p) - v(xcore.x1n)
let x2_dac = v(outp) - v(outn)

* run 2: 1 V differential on the gm-C's y input alone gives gm_a times the output impedance
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = 0.5
alter @vyn[acphase] = 180
ac dec 20 10k 10meg
let x2_y = v(outp) - v(outn)

.endc
.include benches/pathsum.ctl
.end
