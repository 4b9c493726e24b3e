Vouqa input-referred noise, core, gm-C and DAC frozen between pulses and in each pulse state

* A fresh operating point of the extracted core never converges from a plain Newton start, so the
* deck goes straight to gmin stepping. Source stepping first was about twice as fast but failed on
* pulse states at ss_cold, and KLU made both methods fail on railed states of the null searches.
.option noopiter

* DAC frozen with the clock high (no pulse) after a one; the pulse states hold the clock low
Vck ck 0 {vdd}
Vq qd 0 {vdd}
Vqb qbd 0 0
Xdac vdd 0 vrefp vrefn ck qd qbd dacp dacn dzp dzn vouqa_dac

.include benches/open_loop.inc
.include benches/pulse_state.inc

* Every figure is an estimate, because ngspice has no periodic noise analysis for the clocked
* loop, and the pulse states are quasi-static: each OTA carries its peak output current as DC.
* ngspice's own inoise_total reads several percent high where the spectrum rises, so each state's
* spectral plot (the one before the totals) goes to noise_split.py, which integrates it and
* weights the states by duty.
.control
if $nulled = 0
  echo "error: operating point outside the swing window, no figures"
  quit
end
set filetype=ascii
noise v(outp,outn) vd dec 50 10k 1meg 1
setplot previous
write noise_between.raw

* pulse state of a one
alter vck dc = 0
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
let one_s1_op_mv = 1000 * (v(xcore.s1p) - v(xcore.s1n))
echo "one_s1_op_mv = $&one_s1_op_mv"
noise v(outp,outn) vd dec 50 10k 1meg 1
setplot previous
write noise_one.raw

* pulse state of a zero
alter vq dc = 0
alter vqb dc = $&supply
alter iota1 dc = $ota1_zero
set ota2_target = $ota2_zero
let force_mirror = -1 * @iota2[dc]
set force_start = "$&force_mirror"
set state = zero
* The zero's pulse mirrors the one's, so each knob is searched from the mirrored side first: a
* steered OTA2 gives z a second, false crossing on the other side of zero. OTA2's search
* starts from the one's forced current, mirrored.
set nullspans = ( -1.2 -200e-6 -100e-6 )
set zspan = -200e-6
.endc
.include pulse_force.inc
.control
if $nulled = 0
  echo "error: the pulse state of a zero could not be centred, no figures"
  quit
end
let zero_s1_op_mv = 1000 * (v(xcore.s1p) - v(xcore.s1n))
echo "zero_s1_op_mv = $&zero_s1_op_mv"
noise v(outp,outn) vd dec 50 10k 1meg 1
setplot previous
write noise_zero.raw
.endc
.end
