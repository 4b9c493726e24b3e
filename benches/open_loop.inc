* Core, gm-C and latch load with the loop open at x2, offsets nulled by a DC search

.include benches/levels.inc

* supply, references and bias
Vdd vdd_src 0 dc {vdd} ac 0
Rdd vdd_src vdd 0.2 noisy=0
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5 noisy=0
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5 noisy=0
Ibias vdd ibias {bias_current}

* differential input around the input common mode; Vd carries the offset found below
Vcm cm 0 {input_cm}
Vd vd 0 dc 0 ac 0
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
Rip inp_src inp 50 noisy=0
Rin inn_src inn 50 noisy=0

* R_g returns to a fixed level, so the resonator loop is open
Vx2 x2ref 0 {x2_level}

Xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core

* y test sources: DC null of x2, then the gm_a excitation
Vyp ytp yp dc 0 ac 0
Vyn ytn yn dc 0 ac 0
Xgmc vdd 0 ytp ytn zp zn dzp dzn outp outn ibgmc vouqa_gmc

* the latch held in precharge is the gm-C's load
Xlatch vdd 0 outp outn 0 q qb bit vouqa_latch

.control
set nullindex = ( 1 2 )
set nullsources = ( vd vyp )
set nullspans = ( 0.02 0.1 )
set nullplus = ( xcore.x1p outp )
set nullminus = ( xcore.x1n outn )
set nulltargets = ( 0 0 )
.endc
.include benches/null.ctl

.control
let x1_op_mv = 1000 * (v(xcore.x1p) - v(xcore.x1n))
let x2_op_mv = 1000 * (v(outp) - v(outn))
echo "x1_op_mv = $&x1_op_mv"
echo "x2_op_mv = $&x2_op_mv"
.endc
