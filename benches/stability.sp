Vouqa loop stability by Tian's method, and OTA headroom at the swing extremes

* A fresh operating point of the extracted core never converges from a plain Newton start, so the
* deck goes straight to gmin stepping. Source stepping first was about twice as fast but failed on
* pulse states at ss_cold, and KLU made both methods fail on railed states of the null searches.
.option noopiter

.include benches/levels.inc

* supply, references and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
Ibias vdd ibias 10u

* input at its common mode; Vd is the x1 knob, split evenly between the two sides
Vcm cm 0 {input_cm}
Vd vd 0 0
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
Rip inp_src inp 50
Rin inn_src inn 50

* DAC nodes through the switch resistance: at the input common mode between pulses, at the
* references in a pulse
Vdp dacp_src 0 {input_cm}
Vdn dacn_src 0 {input_cm}
Rdp dacp_src dacp 50
Rdn dacn_src dacn 50
.csparam refp={vrefp_level}
.csparam refn={vrefn_level}

* R_g returns to a fixed level, so the resonator loop is open
Vx2 x2ref 0 {x2_level}

* the core with its loops cut (benches/stability.py writes vouqa_core_open from the netlist that
* signoff gives): g1 and g2 are the input pairs' gates, o1 and o2 the OTAs' output drains, vblr the
* replica's feed gate and vblo OTA2's feed gates; x1, s1, s2 and vbl come out for the probes
xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc
+ g1p g1n o1p o1n g2p g2n o2p o2n vblr vblo x1p x1n s1p s1n s2p s2n vbl vouqa_core_open

* differential loops opened at the OTA inputs
vota1_dmp s1p g1p dc 0 ac 0
vota1_dmn s1n g1n dc 0 ac 0
iota1_dmp 0 s1p dc 0 ac 0
iota1_dmn 0 s1n dc 0 ac 0
vota2_dmp s2p g2p dc 0 ac 0
vota2_dmn s2n g2n dc 0 ac 0
iota2_dmp 0 s2p dc 0 ac 0
iota2_dmn 0 s2n dc 0 ac 0

* differential current into OTA2's summing nodes sets z for the headroom runs
Iz s2n s2p dc 0

* Pulse-state stand-ins: each OTA's peak output current, from benches/pulse.py's transient, forced
* at its outputs. They are quasi-static estimates of the state during a DAC pulse.
Iota1 x1p x1n dc 0
Iota2 zp zn dc 0

* common-mode loops opened at the OTA outputs, so that the feedback through the sense gates
* and that through C1, C_c and R_leak into the input pair's tail are both inside the loop
vota1_cmp o1p x1p dc 0 ac 0
vota1_cmn o1n x1n dc 0 ac 0
iota1_cmp 0 o1p dc 0 ac 0
iota1_cmn 0 o1n dc 0 ac 0
vota2_cmp o2p zp dc 0 ac 0
vota2_cmn o2n zn dc 0 ac 0
iota2_cmp 0 o2p dc 0 ac 0
iota2_cmn 0 o2n dc 0 ac 0

* leak loop opened at the amplifier's output: one probe to the replica's feed gate (VBLR),
* one to OTA2's feed gates, both from vbl. tian.ctl's common-mode form with vbl on both sides
* then injects exactly 1 V across the whole break, and halves the 2 A that the two current
* sources put into vbl.
vleakp vbl vblr dc 0 ac 0
vleakn vbl vblo dc 0 ac 0
ileakp 0 vbl dc 0 ac 0
ileakn 0 vbl dc 0 ac 0

* gm-C on y and z, its common-mode loop opened at the sense gates; Vyo is the x2 knob
Vyo ytp yp 0
xgmc vdd 0 ytp yn zp zn dzp dzn outp outn ibgmc senp senn vouqa_gmc_core
vgmc_cmp outp senp dc 0 ac 0
vgmc_cmn outn senn dc 0 ac 0
igmc_cmp 0 outp dc 0 ac 0
igmc_cmn 0 outn dc 0 ac 0
Rdz dzp dzn 1
xlatch vdd 0 outp outn 0 q qb bit vouqa_latch


* centre x1 and x2 before the loops are opened
.control
set nullindex = ( 1 2 )
set nullsources = ( vd vyo )
set nullspans = ( 0.02 0.1 )
set nullplus = ( x1p outp )
set nullminus = ( x1n outn )
set nulltargets = ( 0 0 )
.endc
.include benches/null.ctl

.control
if $nulled = 0
  echo "error: operating point outside the swing window, no figures"
  quit
end
.endc


* branch current of each OTA: its input pair's current a side, with both OTAs balanced
.control
let branch = 0
foreach device $ota1_inputs
  let branch = branch + abs(@{$device}[ids])
end
let branch_ua = 0.5e6 * branch
echo "ota1_branch_ua = $&branch_ua"
let branch = 0
foreach device $ota2_inputs
  let branch = branch + abs(@{$device}[ids])
end
let branch_ua = 0.5e6 * branch
echo "ota2_branch_ua = $&branch_ua"
.endc

* Tian's loops; OTA1's in-band loop gain T is its differential loop's gain at 100 kHz, where C1
* has long taken over from the OTA's output resistance and the low-pass is still in band
.control
set tianloops = ( ota1_dm ota1_cm ota2_dm ota2_cm gmc_cm leak )
set tiansigns = ( -1 1 -1 1 1 1 )
set tianxp = ( s1p o1p s2p o2p outp vbl )
set tianxn = ( s1n o1n s2n o2n outn vbl )
.endc
.include benches/tian.ctl

* headroom with x1 and z at both ends of their swing: the -3 dBFS peaks of an ideal loop,
* 0.30 V differential at x1 and 0.21 V at z for k1 = 0.12 and fp = 1.95 MHz; a small input
* offset moves x1, and a current into OTA2's summing nodes moves z
.control
setplot const
let headroom = vector(5) * 0 + 1
set nullindex = ( 1 2 )
set nullsources = ( iz vd )
set nullspans = ( 80e-6 0.02 )
set nullplus = ( zp x1p )
set nullminus = ( zn x1n )
set nulltargets = ( 0.21 0.30 )
.endc
.include benches/null.ctl
.include benches/headroom.ctl
.control
set nulltargets = ( -0.21 -0.30 )
.endc
.include benches/null.ctl
.include benches/headroom.ctl
.control
if $nulled = 0
  echo "error: swing extremes not reached between pulses, no headroom figures"
  quit
end
setplot const
let between = headroom
let headroom = vector(5) * 0 + 1
.endc

* The same in the pulse state of each bit (quasi-static): the DAC at the references, OTA1 carrying
* its peak output current and OTA2 brought to its own by pulse_force.inc. At DC the input offset
* and Iz take back the pulse current at the summing nodes, so their spans grow. stability.py
* keeps every figure above the marker when a pulse state cannot be reached, and then prints no
* headroom figure, so that the headroom rows fail while the loops are still judged.
.control
echo "marker: pulse-state headroom"
set nullspans = ( 200e-6 1.2 )
set nullfine
set zknob = iz
set zspan = 200e-6
set zplus = zp
set zminus = zn
alter vdp dc = $&refp
alter vdn dc = $&refn
alter iota1 dc = $ota1_one
set ota2_target = $ota2_one
set force_start = 0
set state = one
set nulltargets = ( 0.21 0.30 )
set ztarget = 0.21
.endc
.include pulse_force.inc
.include benches/headroom.ctl
.control
set nulltargets = ( -0.21 -0.30 )
set ztarget = -0.21
let force_one = -1 * @iota2[dc]
set force_one = "$&force_one"
set force_start = 0
set state = one_low
.endc
.include pulse_force.inc
.include benches/headroom.ctl
.control
alter vdp dc = $&refn
alter vdn dc = $&refp
alter iota1 dc = $ota1_zero
set ota2_target = $ota2_zero
let force_mirror = -1 * @iota2[dc]
set force_start = "$&force_mirror"
set state = zero
* The zero's pulse mirrors the one's, so each knob is searched from the mirrored side first: a
* steered OTA2 gives z a second, false crossing on the other side. Each of OTA2's searches starts
* from the mirrored state's forced current: the zero at its high swing mirrors the one at its low
* swing, and the other way round.
set nullspans = ( -200e-6 -1.2 )
set zspan = -200e-6
set nulltargets = ( 0.21 0.30 )
set ztarget = 0.21
.endc
.include pulse_force.inc
.include benches/headroom.ctl
.control
set nulltargets = ( -0.21 -0.30 )
set ztarget = -0.21
set force_start = $force_one
set state = zero_low
.endc
.include pulse_force.inc
.include benches/headroom.ctl
.control
if $nulled = 0
  echo "error: swing extremes not reached in the pulse states, no headroom figures"
  quit
end
let input_headroom_between_mv = 1000 * const.between[0]
let input_headroom_pulse_mv = 1000 * const.headroom[0]
echo "input_headroom_between_mv = $&input_headroom_between_mv"
echo "input_headroom_pulse_mv = $&input_headroom_pulse_mv"
let ncascode_headroom_between_mv = 1000 * const.between[1]
let ncascode_headroom_pulse_mv = 1000 * const.headroom[1]
echo "ncascode_headroom_between_mv = $&ncascode_headroom_between_mv"
echo "ncascode_headroom_pulse_mv = $&ncascode_headroom_pulse_mv"
let pcascode_headroom_between_mv = 1000 * const.between[2]
let pcascode_headroom_pulse_mv = 1000 * const.headroom[2]
echo "pcascode_headroom_between_mv = $&pcascode_headroom_between_mv"
echo "pcascode_headroom_pulse_mv = $&pcascode_headroom_pulse_mv"
let psource_headroom_between_mv = 1000 * const.between[3]
let psource_headroom_pulse_mv = 1000 * const.headroom[3]
echo "psource_headroom_between_mv = $&psource_headroom_between_mv"
echo "psource_headroom_pulse_mv = $&psource_headroom_pulse_mv"
let tail_headroom_between_mv = 1000 * const.between[4]
let tail_headroom_pulse_mv = 1000 * const.headroom[4]
echo "tail_headroom_between_mv = $&tail_headroom_between_mv"
echo "tail_headroom_pulse_mv = $&tail_headroom_pulse_mv"
.endc
.end
