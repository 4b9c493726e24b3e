Vouqa core design figures: OTA currents, peak output current, loop gain T and pulse-state supply rejection

.include benches/levels.inc
.param period=15.625n peak_input=0.2828

* core supply apart from the DAC's, references and bias
Vdd vdd_src 0 dc {vdd} ac 0
Rdd vdd_src vdd 0.2
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.2
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
Ibias vdd ibias 10u

* differential input; the transient steps it to the -3 dBFS peak, the DC searches use Vd alone
Vcm cm 0 {input_cm}
Vd vd 0 dc 0 ac 0 pwl(0 0 {period} 0 {period + 1n} {peak_input})
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
Rip inp_src inp 50
Rin inn_src inn 50

* clock high first, so that the operating point is the return-to-zero state
Vclk clk_src 0 pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 50

* fixed decisions: two zeros that take up the input pole's lag, then six ones and a zero,
* which balance the peak input within 0.5 %
Vq q_src 0 pulse(0 {vdd} {2*period} 100p 100p {6*period-100p} {7*period})
Vqb qb_src 0 pulse({vdd} 0 {2*period} 100p 100p {6*period-100p} {7*period})
Rq q_src q 50
Rqb qb_src qb 50
Xdac vddd 0 vrefp vrefn clk q qb dacp dacn dzp dzn vouqa_dac
Rdz dzp dzn 1

* R_g returns to a fixed level, so the resonator loop is open
Vx2 x2ref 0 {x2_level}

* the core with its loops cut at the same places as in the stability bench
xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc
+ g1p g1n o1p o1n g2p g2n o2p o2n vblr vblo x1p x1n s1p s1n s2p s2n vbl vouqa_core_open
vota1_dmp s1p g1p dc 0 ac 0
vota1_dmn s1n g1n dc 0 ac 0
iota1_dmp 0 s1p dc 0 ac 0
iota1_dmn 0 s1n dc 0 ac 0
vota2_dmp s2p g2p dc 0 ac 0
vota2_dmn s2n g2n dc 0 ac 0
iota2_dmp 0 s2p dc 0 ac 0
iota2_dmn 0 s2n dc 0 ac 0
vo1p o1p x1p 0
vo1n o1n x1n 0
vo2p o2p zp 0
vo2n o2n zn 0
vleakp vbl vblr 0
vleakn vbl vblo 0

* the pulse-state stand-in: OTA1's peak output current forced from x1p to x1n
Ix1 x1p x1n dc 0

* gm-C stand-ins: its pairs' gate capacitance on y and z, and its bias diode on IBGMC
Cyp yp 0 300f
Cyn yn 0 300f
Czp zp 0 300f
Czn zn 0 300f
Rgmc ibgmc 0 50k

.control
set wr_singlescale
set wr_vecnames

* quiescent currents, return-to-zero state
op
let core_supply_ua = -1e6 * i(vdd)
let ota1_branch_ua = 1e6 * ( @OTA1_P@ + @OTA1_N@ ) / 2
let ota2_branch_ua = 1e6 * ( @OTA2_P@ + @OTA2_N@ ) / 2
let ota1_supply_ua = 0
foreach device @OTA1_TOP@
  let ota1_supply_ua = ota1_supply_ua + 1e6 * abs(@{$device}[ids])
end
let ota2_supply_ua = 0
foreach device @OTA2_TOP@
  let ota2_supply_ua = ota2_supply_ua + 1e6 * abs(@{$device}[ids])
end
let bias_supply_ua = core_supply_ua - ota1_supply_ua - ota2_supply_ua
let x1_cm_v = (v(x1p) + v(x1n)) / 2
let z_cm_v = (v(zp) + v(zn)) / 2
let s1_cm_v = (v(s1p) + v(s1n)) / 2
let s2_cm_v = (v(s2p) + v(s2n)) / 2
echo "core_supply_ua = $&core_supply_ua"
echo "ota1_supply_ua = $&ota1_supply_ua"
echo "ota2_supply_ua = $&ota2_supply_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "ota1_branch_ua = $&ota1_branch_ua"
echo "ota2_branch_ua = $&ota2_branch_ua"
echo "x1_cm_v = $&x1_cm_v"
echo "z_cm_v = $&z_cm_v"
echo "s1_cm_v = $&s1_cm_v"
echo "s2_cm_v = $&s2_cm_v"
set ota1_branch = "$&ota1_branch_ua"
set ota2_branch = "$&ota2_branch_ua"
.endc

* loop gain of each OTA in its integrator at 100 kHz, by Tian's method
.control
set loops = ( ota1_dm ota2_dm )
set loopxp = ( s1p s2p )
set loopxn = ( s1n s2n )
foreach index 1 2
  set loop = $loops[$index]
  set xp = $loopxp[$index]
  set xn = $loopxn[$index]
  alter v{$loop}p acmag = 1
  alter v{$loop}n acmag = -1
  ac lin 1 100k 100k
  set tianvoltage = $curplot
  let a = (v($xp) - v($xn)) / 2
  alter v{$loop}p acmag = 0
  alter v{$loop}n acmag = 0
  alter i{$loop}p acmag = 1
  alter i{$loop}n acmag = -1
  ac lin 1 100k 100k
  let d = (i(v{$loop}p) - i(v{$loop}n)) / 2
  alter i{$loop}p acmag = 0
  alter i{$loop}n acmag = 0
  let a = {$tianvoltage}.a
  let voltage_ratio = -a / (a - 1)
  let current_ratio = (1 - d) / d
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let t_mag = mag(loop_gain)
  let t_deg = 180 / pi * cph(loop_gain)
  echo "{$loop}_t_100khz = $&t_mag"
  echo "{$loop}_t_phase_deg = $&t_deg"
  destroy all
end
.endc

* pulse transient: -3 dBFS peak as DC after the first period, 28 periods, the last 14 read
.control
save v(x1p) v(x1n) v(zp) v(zn) v(s1p) v(s1n) v(dacp) v(dacn) i(vdd)
save @INPUT_SAVE@
tran 50p 437.5n
let start = 14 * 15.625n
let ota1_out = ( @OTA1_P@ - @OTA1_N@ ) / 2
let ota2_out = ( @OTA2_P@ - @OTA2_N@ ) / 2
let x1 = v(x1p) - v(x1n)
let z = v(zp) - v(zn)
meas tran ota1_out_max max ota1_out from=$&start
meas tran ota1_out_min min ota1_out from=$&start
meas tran ota2_out_max max ota2_out from=$&start
meas tran ota2_out_min min ota2_out from=$&start
meas tran x1_max max x1 from=$&start
meas tran x1_min min x1 from=$&start
meas tran z_max max z from=$&start
meas tran z_min min z from=$&start
let ota1_peak_ua = 1e6 * max(abs(ota1_out_max), abs(ota1_out_min))
let ota2_peak_ua = 1e6 * max(abs(ota2_out_max), abs(ota2_out_min))
let ota1_ratio = $ota1_branch / ota1_peak_ua
let ota2_ratio = $ota2_branch / ota2_peak_ua
echo "ota1_peak_ua = $&ota1_peak_ua"
echo "ota2_peak_ua = $&ota2_peak_ua"
echo "ota1_ratio = $&ota1_ratio"
echo "ota2_ratio = $&ota2_ratio"
echo "x1_max_v = $&x1_max"
echo "x1_min_v = $&x1_min"
echo "z_max_v = $&z_max"
echo "z_min_v = $&z_min"
wrdata pulse_waves.txt ota1_out ota2_out x1 z v(dacp) v(dacn)
set ota1_peak = "$&ota1_peak_ua"
.endc

* supply rejection at 1 MHz between pulses and with the peak output current forced in both signs,
* each with x1 centred by the input: a quasi-static stand-in for the pulse, without mismatch
@STATE_BEGIN@
.control
let forced = @SIGN@ * $ota1_peak * 1e-6
alter ix1 dc = $&forced
set nullindex = ( 1 )
set nullsources = ( vd )
set nullspans = ( 0.4 )
set nullplus = ( x1p )
set nullminus = ( x1n )
set nulltargets = ( 0 )
.endc
@NULL@
.control
if $nulled = 0
  echo "error: x1 could not be centred in the @STATE@ state"
  quit
end
let s1_offset_@STATE@_mv = 1000 * (v(s1p) - v(s1n))
echo "s1_offset_@STATE@_mv = $&s1_offset_@STATE@_mv"
alter vd acmag = 1
ac lin 1 1meg 1meg
set input_plot = $curplot
let x1_input = v(x1p) - v(x1n)
alter vd acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let transfer = (v(x1p) - v(x1n)) / {$input_plot}.x1_input
alter vdd acmag = 0
let psrr_@STATE@_db = -db(transfer)
echo "psrr_@STATE@_db = $&psrr_@STATE@_db"
set transfer_plot = $curplot
setplot const
let supply_@STATE@ = {$transfer_plot}.transfer
.endc
@STATE_END@

.control
setplot const
let mean_transfer = 0.5 * supply_rest + 0.25 * supply_plus + 0.25 * supply_minus
let mixing_transfer = 0.25 * (supply_plus - supply_minus)
let psrr_mean_db = -db(mean_transfer)
let psrr_mixing_db = -db(mixing_transfer)
echo "psrr_mean_db = $&psrr_mean_db"
echo "psrr_mixing_db = $&psrr_mixing_db"
.endc
.end
