Vouqa model block run: gm-C pair curves, output node and swing

.include header.spice
.include cells.spice
.include levels.inc
.include model/blocks/bench.inc

* y and z around the core's common modes, one differential source each
Vy vy 0 0
Vz vz 0 0
Eyp yp 0 vol='y_cm + v(vy) / 2'
Eyn yn 0 vol='y_cm - v(vy) / 2'
Ezp zp 0 vol='z_cm + v(vz) / 2'
Ezn zn 0 vol='z_cm - v(vz) / 2'

* outputs held differentially around a free common mode, zero DAC idle, latch in precharge
Igmc vdd ibgmc 10u
Voutput output 0 0
Xgmc vdd 0 yp yn zp zn dzp dzn outp outn ibgmc vouqa_gmc
Rdz dzp dzn 1
Eoutp outp ocm output 0 0.5
Eoutn outn ocm output 0 -0.5
Xlatch vdd 0 outp outn 0 q qb bit vouqa_latch

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* pair curves, outputs at zero
dc vy -0.4 0.4 0.01
let gmc = i(eoutp) - i(eoutn)
meas dc null when gmc = 0
set null = "$&null"
wrdata gma_curve.txt gmc
dc vz -0.4 0.4 0.01
let gmc = i(eoutp) - i(eoutn)
wrdata gmb_curve.txt gmc
echo "gmc_null = $null"

* output sweeps at the y null and 1 mV above it, for the swing as in the OTA run
foreach offset 0 0.001
  let level = $null + $offset
  alter vy dc = $&level
  dc voutput -0.8 0.8 0.02
  let gmc = i(eoutp) - i(eoutn)
  wrdata gmc_output_{$offset}.txt gmc
end
alter vy dc = $null

* output node: 10 Hz for the leak, 1 MHz for the capacitance
alter @voutput[acmag] = 1
ac dec 1 10 1meg
let gmc = i(eoutp) - i(eoutn)
let outp = i(eoutp)
wrdata gmc_output_ac.txt gmc outp
.endc
.end
