Vouqa model block run: DAC pulse charge and the zero-DAC step into the gm-C

.include header.spice
.include cells.spice
.include network.spice
.include levels.inc
.include model/blocks/bench.inc

* Clock high (DAC idle) at the start, so the first pulse meets x2 at its null.
* Decision n is taken at nT, and its pulses fill the second half of that period.
Vck ck_src 0 pulse({vdd} 0 {period / 2} 100p 100p {period / 2 - 100p} {period})
Rck ck_src ck 50

* decisions 1 0 0 1 1 0 1 0, each 0.3 ns after its rising clock edge
.param qd=0.3n edge=100p
Vq q_src 0 pwl(0 {vdd}
+ {period + qd} {vdd} {period + qd + edge} 0
+ {3 * period + qd} 0 {3 * period + qd + edge} {vdd}
+ {5 * period + qd} {vdd} {5 * period + qd + edge} 0
+ {6 * period + qd} 0 {6 * period + qd + edge} {vdd}
+ {7 * period + qd} {vdd} {7 * period + qd + edge} 0)
Vqb qb_src 0 pwl(0 0
+ {period + qd} 0 {period + qd + edge} {vdd}
+ {3 * period + qd} {vdd} {3 * period + qd + edge} 0
+ {5 * period + qd} 0 {5 * period + qd + edge} {vdd}
+ {6 * period + qd} {vdd} {6 * period + qd + edge} 0
+ {7 * period + qd} 0 {7 * period + qd + edge} {vdd})
Rq q_src q 50
Rqb qb_src qb 50
Xdac vdd 0 vrefp vrefn ck q qb dacp dacn dzp dzn vouqa_dac
.include model/blocks/dac_load.inc

* gm-C with free outputs at the core's y and z levels, loaded by a latch in precharge
Igmc vdd ibgmc 10u
Vy vy 0 {gmc_null}
Eyp yp 0 vol='y_cm + v(vy) / 2'
Eyn yn 0 vol='y_cm - v(vy) / 2'
Vzp zp 0 {z_cm}
Vzn zn 0 {z_cm}
Xgmc vdd 0 yp yn zp zn dzp dzn x2p x2n ibgmc vouqa_gmc
Xlatch vdd 0 x2p x2n 0 lq lqb lbit vouqa_latch

.csparam gmc_null={gmc_null} period={period}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* The free gm-C has a DC gain of several hundred, so its null is found on a fine
* sweep around the held one's rather than by trial operating points.
let low = gmc_null - 0.002
let high = gmc_null + 0.002
dc vy $&low $&high 100u
let x2 = v(x2p) - v(x2n)
meas dc free_null when x2 = 0
set free_null = "$&free_null"
alter vy dc = $free_null
echo "free_null = $free_null"

* eight decisions; feedback is the current through R_fb into S1N less that into S1P
let stop = 8.5 * period
tran 0.1n $&stop
let x2 = v(x2p) - v(x2n)
let feedback = i(vls1n) - i(vls1p)
wrdata dac_tran.txt x2 feedback
let half_period = period / 2
echo "half_period = $&half_period"
.endc
.end
