Vouqa power by block, DC input at 0.3 of full scale

* the modulator rebuilt from its blocks, as in vouqa_modulator, with one supply probe a block
.include benches/levels.inc
.param period=15.625n

* supply, references and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Vpcore vdd vdd_core 0
Vpgmc vdd vdd_gmc 0
Vplatch vdd vdd_latch 0
Vpdac vdd vdd_dac 0
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
Ibias vdd_core ibias 10u

* input and clock
Vip inp_src 0 {input_cm + 0.06}
Vin inn_src 0 {input_cm - 0.06}
Rip inp_src inp 50
Rin inn_src inn 50
Vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50

xcore vdd_core 0 inp inn dacp dacn x2p x2n yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core
xgmc vdd_gmc 0 yp yn zp zn dzp dzn x2p x2n ibgmc vouqa_gmc
xlatch vdd_latch 0 x2p x2n clk q qb bit vouqa_latch
xdac vdd_dac 0 vrefp vrefn clk q qb dacp dacn dzp dzn vouqa_dac
Cbit bit 0 8f

* wire loads between the blocks, as in vouqa_modulator
Cw_dacp dacp 0 40f
Cw_dacn dacn 0 40f
Cw_dzp dzp 0 25f
Cw_dzn dzn 0 25f
Cw_yp yp 0 20f
Cw_yn yn 0 20f
Cw_zp zp 0 20f
Cw_zn zn 0 20f
Cw_x2p x2p 0 30f
Cw_x2n x2n 0 30f
Cw_q q 0 15f
Cw_qb qb 0 15f
Cw_ibgmc ibgmc 0 20f

.control
save i(vpcore) i(vpgmc) i(vplatch) i(vpdac) i(vrp) i(vrn) v(vdd) v(vrp_src) v(vrn_src)

* 32 settling and 128 counted cycles
tran 0.5n 2.51u
let start = 32.5 * 15.625n
let stop = 160.5 * 15.625n
meas tran supply avg v(vdd) from=$&start to=$&stop
meas tran core avg i(vpcore) from=$&start to=$&stop
meas tran gmc avg i(vpgmc) from=$&start to=$&stop
meas tran latch avg i(vplatch) from=$&start to=$&stop
meas tran dac avg i(vpdac) from=$&start to=$&stop
meas tran irefp avg i(vrp) from=$&start to=$&stop
meas tran irefn avg i(vrn) from=$&start to=$&stop
meas tran vrefp avg v(vrp_src) from=$&start to=$&stop
meas tran vrefn avg v(vrn_src) from=$&start to=$&stop

let power_core_uw = 1e6 * supply * core
let power_gmc_uw = 1e6 * supply * gmc
let power_latch_uw = 1e6 * supply * latch
let power_dac_uw = 1e6 * supply * dac
let power_reference_uw = 1e6 * (abs(vrefp * irefp) + abs(vrefn * irefn))
let power_uw = power_core_uw + power_gmc_uw + power_latch_uw + power_dac_uw + power_reference_uw
echo "power_core_uw = $&power_core_uw"
echo "power_gmc_uw = $&power_gmc_uw"
echo "power_latch_uw = $&power_latch_uw"
echo "power_dac_uw = $&power_dac_uw"
echo "power_reference_uw = $&power_reference_uw"
echo "power_uw = $&power_uw"
.endc
.end
