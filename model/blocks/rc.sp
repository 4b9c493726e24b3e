Vouqa model block run: RC network admittances

.include header.spice
.include cells.spice
.include network.spice
.include levels.inc
.include model/blocks/bench.inc

* every port held at its operating level; one port at a time carries the AC drive
Vinp inp 0 {input_cm}
Vinn inn 0 {input_cm}
Vdacp dacp 0 {dac_cm}
Vdacn dacn 0 {dac_cm}
Vx2p x2p 0 {x2_cm}
Vx2n x2n 0 {x2_cm}
Vx1p x1p 0 {x1_cm}
Vx1n x1n 0 {x1_cm}
Vs1p s1p 0 {s1_cm}
Vs1n s1n 0 {s1_cm}
Vyp yp 0 {y_cm}
Vyn yn 0 {y_cm}
Vzp zp 0 {z_cm}
Vzn zn 0 {z_cm}
Vs2p s2p 0 {s2_cm}
Vs2n s2n 0 {s2_cm}
Xrc 0 inp inn dacp dacn x2p x2n x1p x1n s1p s1n yp yn zp zn s2p s2n vouqa_rc

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* A source's current i(V) is what the network returns into that port, so the
* current received at a port from a 1 V drive is the admittance to it. The drive
* enters the network as -i(V). Each run gives 1 Hz to 1 MHz.
alter @vinp[acmag] = 1
ac dec 1 1 1meg
let s1p = i(vs1p)
wrdata rc_inp.txt s1p
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 1 1 1meg
let capacitor = -i(vinp) - i(vs1p)
let across = v(xrc.mip) - v(xrc.min)
wrdata rc_cin.txt capacitor across
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdacn[acmag] = 1
ac dec 1 1 1meg
let s1p = i(vs1p)
let s2p = i(vs2p)
wrdata rc_dacn.txt s1p s2p
alter @vdacn[acmag] = 0
alter @vx2n[acmag] = 1
ac dec 1 1 1meg
let s1p = i(vs1p)
wrdata rc_x2n.txt s1p
alter @vx2n[acmag] = 0
alter @vs1p[acmag] = 1
ac dec 1 1 1meg
let x1n = i(vx1n)
wrdata rc_s1p.txt x1n
alter @vs1p[acmag] = 0
alter @vx1p[acmag] = 1
ac dec 1 1 1meg
let yp = i(vyp)
wrdata rc_x1p.txt yp
alter @vx1p[acmag] = 0
alter @vyp[acmag] = 1
ac dec 1 1 1meg
let ground = -i(vyp) - i(vx1p)
wrdata rc_yp.txt ground
alter @vyp[acmag] = 0
alter @vs2p[acmag] = 1
ac dec 1 1 1meg
let zn = i(vzn)
let s2n = i(vs2n)
let total = -i(vs2p)
let dacn = i(vdacn)
wrdata rc_s2p.txt zn s2n total dacn
alter @vs2p[acmag] = 0
alter @vzp[acmag] = 1
ac dec 1 1 1meg
let leg = -i(vzp) - i(vs2n)
wrdata rc_zp.txt leg
.endc
.end
