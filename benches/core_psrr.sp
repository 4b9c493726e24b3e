Vouqa drawn core alone: first-integrator supply rejection at 1 MHz, input referred

.include benches/levels.inc

* supply, references and bias
Vdd vdd_src 0 dc {vdd} ac 0
Rdd vdd_src vdd 0.2
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
Ibias vdd ibias 10u

* differential input around the input common mode; Vd carries the offset found below
Vcm cm 0 {input_cm}
Vd vd 0 dc 0 ac 0
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
Rip inp_src inp 50
Rin inn_src inn 50

* DAC nodes held at the input common mode through the switch resistance
Vdac dac_src 0 {input_cm}
Rdp dac_src dacp 50
Rdn dac_src dacn 50

* R_g returns to a fixed level, so the resonator loop is open
Vx2 x2ref 0 {x2_level}

Xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core

* gm-C stand-ins: its pairs' gate capacitance on y and z, and about its bias diode's
* 0.5 V at 10 uA on IBGMC
Cyp yp 0 300f
Cyn yn 0 300f
Czp zp 0 300f
Czn zn 0 300f
Rgmc ibgmc 0 50k

.control
set nullindex = ( 1 )
set nullsources = ( vd )
set nullspans = ( 0.02 )
set nullplus = ( xcore.x1p )
set nullminus = ( xcore.x1n )
set nulltargets = ( 0 )
.endc
.include benches/null.ctl

.control
let x1_op_mv = 1000 * (v(xcore.x1p) - v(xcore.x1n))
echo "x1_op_mv = $&x1_op_mv"
if $nulled = 0
  echo "error: x1 could not be centred, no figures"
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
