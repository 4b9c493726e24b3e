Vouqa model block run: OTA1 and OTA2 in the core, and the loop's operating point

.include header.spice
.include cells.spice
.include network.spice
.include model/blocks/bench.inc

* core, gm-C and latch as in the loop, DAC idle
Vip inp_src 0 {input_cm}
Vin inn_src 0 {input_cm}
Rip inp_src inp 50
Rin inn_src inn 50
Vdp dacp_src 0 {dac_cm}
Vdn dacn_src 0 {dac_cm}
Rdp dacp_src dacp 50
Rdn dacn_src dacn 50
Xcore vdd 0 inp inn dacp dacn x2p x2n yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core
Xgmc vdd 0 yp yn zp zn dzp dzn x2p x2n ibgmc vouqa_gmc
Rdz dzp dzn 1
Xlatch vdd 0 x2p x2n 0 q qb bit vouqa_latch

* Every OTA port is forced differentially around a free common-mode node, so the
* common modes settle where the core puts them. Nodes inside the core are reached
* by their flattened names. Both OTAs share one input and one output source and
* keep their own offset sources.
Vx2p x2p x2c 0
Vx2n x2n x2c 0
Vinput input 0 0
Voutput output 0 0

* OTA1
Voffset1 in1 input 0
Es1p xcore.s1p s1c in1 0 0.5
Es1n xcore.s1n s1c in1 0 -0.5
Ex1p xcore.x1p x1c output 0 0.5
Ex1n xcore.x1n x1c output 0 -0.5

* OTA2
Voffset2 in2 input 0
Es2p xcore.s2p s2c in2 0 0.5
Es2n xcore.s2n s2c in2 0 -0.5
Ezp zp zc output 0 0.5
Ezn zn zc output 0 -0.5

* A second RC network sees the same node voltages, so its port currents can be
* taken off the forcing currents and leave the OTAs and their wiring alone
Erinp rinp 0 inp 0 1
Erinn rinn 0 inn 0 1
Erdacp rdacp 0 dacp 0 1
Erdacn rdacn 0 dacn 0 1
Erx2p rx2p 0 x2p 0 1
Erx2n rx2n 0 x2n 0 1
Erx1p rx1p 0 xcore.x1p 0 1
Erx1n rx1n 0 xcore.x1n 0 1
Ers1p rs1p 0 xcore.s1p 0 1
Ers1n rs1n 0 xcore.s1n 0 1
Eryp ryp 0 yp 0 1
Eryn ryn 0 yn 0 1
Erzp rzp 0 zp 0 1
Erzn rzn 0 zn 0 1
Ers2p rs2p 0 xcore.s2p 0 1
Ers2n rs2n 0 xcore.s2n 0 1
Xreference 0 rinp rinn rdacp rdacn rx2p rx2n rx1p rx1n rs1p rs1n ryp ryn rzp rzn rs2p rs2n vouqa_rc

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating point
op
let x1_cm = (v(xcore.x1p) + v(xcore.x1n)) / 2
let y_cm = (v(yp) + v(yn)) / 2
let z_cm = (v(zp) + v(zn)) / 2
let x2_cm = (v(x2p) + v(x2n)) / 2
let s1_cm = (v(xcore.s1p) + v(xcore.s1n)) / 2
let s2_cm = (v(xcore.s2p) + v(xcore.s2n)) / 2
echo "x1_cm = $&x1_cm"
echo "y_cm = $&y_cm"
echo "z_cm = $&z_cm"
echo "x2_cm = $&x2_cm"
echo "s1_cm = $&s1_cm"
echo "s2_cm = $&s2_cm"

* Delivered current is that into OUTP less that into OUTN, with the reference
* network's share taken off. Offsets are nulled with the outputs at zero.
dc vinput -0.02 0.02 0.001
let ota1 = i(ex1p) - i(erx1p) - i(ex1n) + i(erx1n)
let ota2 = i(ezp) - i(erzp) - i(ezn) + i(erzn)
meas dc null1 when ota1 = 0
meas dc null2 when ota2 = 0
set null1 = "$&null1"
set null2 = "$&null2"
alter voffset1 dc = $null1
alter voffset2 dc = $null2
echo "ota1_null = $null1"
echo "ota2_null = $null2"

* large-signal curves, outputs at zero
dc vinput -0.3 0.3 0.01
let ota1 = i(ex1p) - i(erx1p) - i(ex1n) + i(erx1n)
let ota2 = i(ezp) - i(erzp) - i(ezn) + i(erzn)
wrdata ota_curves.txt ota1 ota2

* Output sweeps at the null and 1 mV above it give gm and g_o against output level.
* The swing is taken where gm / g_o has fallen to a tenth of its value at zero.
foreach level 0 0.001
  alter vinput dc = $level
  dc voutput -0.8 0.8 0.02
  let ota1 = i(ex1p) - i(erx1p) - i(ex1n) + i(erx1n)
  let ota2 = i(ezp) - i(erzp) - i(ezn) + i(erzn)
  wrdata ota_output_{$level}.txt ota1 ota2
end
alter vinput dc = 0

* small signal: 10 Hz for conductances, 1 MHz for capacitances, 10 MHz for the gm phase
alter @vinput[acmag] = 1
ac dec 1 10 10meg
let ota1 = i(ex1p) - i(erx1p) - i(ex1n) + i(erx1n)
let ota2 = i(ezp) - i(erzp) - i(ezn) + i(erzn)
let s1p = i(ers1p) - i(es1p)
let s2p = i(ers2p) - i(es2p)
wrdata ota_input_ac.txt ota1 ota2 s1p s2p
alter @vinput[acmag] = 0
alter @voutput[acmag] = 1
ac dec 1 10 10meg
let ota1 = i(ex1p) - i(erx1p) - i(ex1n) + i(erx1n)
let ota2 = i(ezp) - i(erzp) - i(ezn) + i(erzn)
let x1p = i(ex1p) - i(erx1p)
let zp = i(ezp) - i(erzp)
wrdata ota_output_ac.txt ota1 ota2 x1p zp
.endc
.end
