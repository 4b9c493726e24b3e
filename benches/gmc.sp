Vouqa gm-C: zero-DAC step against x2, pair linearity, y-against-z common mode, headroom and leak

* core DAC nodes held at their common mode; the DAC pulse below reaches the gm-C alone
Vdp dacp_src 0 {input_cm}
Vdn dacn_src 0 {input_cm}
Rdp dacp_src dacp 50
Rdn dacn_src dacn 50

* zero DAC from a DAC block of its own, clock high (idle) until 5 ns, one pulse after a one
.param period=15.625n
Vck ck_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {5n+period/2} 0 {5.1n+period/2} {vdd})
Rck ck_src ck 50
Vq qd 0 {vdd}
Vqb qbd 0 0
Xzero vdd 0 vrefp vrefn ck qd qbd zdacp zdacn dzp dzn vouqa_dac
Rzlp zdacp dac_cm 3.75k
Rzln zdacn dac_cm 3.75k
Vzcm dac_cm 0 {input_cm}

.include benches/open_loop.inc

* second gm-C with its outputs held, driven at the core's own y and z common mode
Eycm ycm 0 vol='(v(yp) + v(yn)) / 2'
Ezcm zcm 0 vol='(v(zp) + v(zn)) / 2'
Vly vly 0 0
Vlz vlz 0 0
Elyp lyp ycm vly 0 0.5
Elyn lyn ycm vly 0 -0.5
Elzp lzp zcm vlz 0 0.5
Elzn lzn zcm vlz 0 -0.5
Ilin vdd libgmc 10u
Vhold hold 0 {0.625 * vdd}
Vlop hold lop 0
Vlon hold lon 0
Rldz ldzp ldzn 1
Xlinear vdd 0 lyp lyn lzp lzn ldzp ldzn lop lon libgmc vouqa_gmc

* zero-DAC step with x2 held at each end of its swing by the y offset
.control
set nullindex = ( 2 )
set nulltargets = ( 0 -0.15 )
.endc
.include benches/null.ctl
.control
tran 10p 25n
let x2 = v(outp) - v(outn)
meas tran low_before find x2 at=4.9n
meas tran low_after find x2 at=20n
set step_low = "$&low_before"
set step_low_after = "$&low_after"
set nulltargets = ( 0 0.15 )
.endc
.include benches/null.ctl
.control
tran 10p 25n
let x2 = v(outp) - v(outn)
meas tran high_before find x2 at=4.9n
meas tran high_after find x2 at=20n
let zdac_step_low_mv = 1000 * ($step_low - $step_low_after)
let zdac_step_high_mv = 1000 * (high_before - high_after)
let zdac_spread_pct = 200 * abs(zdac_step_high_mv - zdac_step_low_mv) / (zdac_step_high_mv + zdac_step_low_mv)
echo "zdac_step_low_mv = $&zdac_step_low_mv"
echo "zdac_step_high_mv = $&zdac_step_high_mv"
echo "zdac_spread_pct = $&zdac_spread_pct"

* Each pair's output current against its input, outputs held. The peaks (0.31 V at y,
* 0.28 V at z) are the ideal loop's -2 dBFS swings at k1 = 0.1 and fp = 1.8 MHz (0.25 and
* 0.22 V) times 1.25, so they hold for k1 up to 0.125. The sweep steps 10 mV from -0.4 V,
* so point 40 is zero.
dc vly -0.4 0.4 0.01
let current = i(vlop) - i(vlon)
let slope = (current[41] - current[39]) / 0.02
let gm_a_ms = 1000 * abs(slope)
let y_compression_pct = 100 * (1 - (current[71] - current[9]) / (0.62 * slope))
echo "gm_a_ms = $&gm_a_ms"
echo "y_compression_pct = $&y_compression_pct"
set gm_a = "$&gm_a_ms"
dc vlz -0.4 0.4 0.01
let current = i(vlop) - i(vlon)
let slope = (current[41] - current[39]) / 0.02
let gm_b_ms = 1000 * abs(slope)
let z_compression_pct = 100 * (1 - (current[68] - current[12]) / (0.56 * slope))
echo "gm_b_ms = $&gm_b_ms"
echo "z_compression_pct = $&z_compression_pct"
.endc

* least Vds - Vdsat of each device class with x2 at both ends of its swing
* (input pairs, tails, NMOS cascodes, loads with their CMFB parts); the loads' Vds is taken
* from their degenerated sources, so the source resistors' drop is already out of it
.control
setplot const
let headroom = vector(4) * 0 + 1
set nulltargets = ( 0 0.3 )
.endc
.include benches/null.ctl
.control
foreach device xmyp xmyn xmzp xmzn
  let margin = @n.xgmc.x1.{$device}.nsg13_lv_nmos[vds] - @n.xgmc.x1.{$device}.nsg13_lv_nmos[vdss]
  let const.headroom[0] = min(const.headroom[0], margin)
end
foreach device xmtyp xmtyn xmtzp xmtzn
  let margin = @n.xgmc.x1.{$device}.nsg13_lv_nmos[vds] - @n.xgmc.x1.{$device}.nsg13_lv_nmos[vdss]
  let const.headroom[1] = min(const.headroom[1], margin)
end
foreach device xmcp xmcn
  let margin = @n.xgmc.x1.{$device}.nsg13_lv_nmos[vds] - @n.xgmc.x1.{$device}.nsg13_lv_nmos[vdss]
  let const.headroom[2] = min(const.headroom[2], margin)
end
foreach device xmlp xmln xmlcp xmlcn
  let margin = abs(@n.xgmc.x1.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xgmc.x1.{$device}.nsg13_lv_pmos[vdss])
  let const.headroom[3] = min(const.headroom[3], margin)
end
.endc
.control
set nulltargets = ( 0 -0.3 )
.endc
.include benches/null.ctl
.control
foreach device xmyp xmyn xmzp xmzn
  let margin = @n.xgmc.x1.{$device}.nsg13_lv_nmos[vds] - @n.xgmc.x1.{$device}.nsg13_lv_nmos[vdss]
  let const.headroom[0] = min(const.headroom[0], margin)
end
foreach device xmtyp xmtyn xmtzp xmtzn
  let margin = @n.xgmc.x1.{$device}.nsg13_lv_nmos[vds] - @n.xgmc.x1.{$device}.nsg13_lv_nmos[vdss]
  let const.headroom[1] = min(const.headroom[1], margin)
end
foreach device xmcp xmcn
  let margin = @n.xgmc.x1.{$device}.nsg13_lv_nmos[vds] - @n.xgmc.x1.{$device}.nsg13_lv_nmos[vdss]
  let const.headroom[2] = min(const.headroom[2], margin)
end
foreach device xmlp xmln xmlcp xmlcn
  let margin = abs(@n.xgmc.x1.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xgmc.x1.{$device}.nsg13_lv_pmos[vdss])
  let const.headroom[3] = min(const.headroom[3], margin)
end
.endc
.control
if $nulled = 0
  echo "error: x2 swing extremes not reached, no headroom figures"
  quit
end
let gmc_input_headroom_mv = 1000 * const.headroom[0]
let gmc_tail_headroom_mv = 1000 * const.headroom[1]
let gmc_ncascode_headroom_mv = 1000 * const.headroom[2]
let gmc_load_headroom_mv = 1000 * const.headroom[3]
echo "gmc_input_headroom_mv = $&gmc_input_headroom_mv"
echo "gmc_tail_headroom_mv = $&gmc_tail_headroom_mv"
echo "gmc_ncascode_headroom_mv = $&gmc_ncascode_headroom_mv"
echo "gmc_load_headroom_mv = $&gmc_load_headroom_mv"
set nulltargets = ( 0 0 )
.endc
.include benches/null.ctl

* DC gain and leak pole from y, then x2 per volt of y common mode at 1 MHz. z stays at the
* core's level, so the y common-mode drive is a y-against-z difference of the same size.
.control
if $nulled = 0
  echo "error: x2 not centred, no small-signal figures"
  quit
end
alter vyp acmag = 0.5
alter vyn acmag = 0.5
alter vyn acphase = 180
ac dec 20 10 100meg
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_db find gain_db at = 10
meas ac gain_1meg_db find gain_db at = 1meg
let gain_mag = mag(v(outp) - v(outn))
meas ac gain_1meg find gain_mag at = 1meg
let corner_db = dc_gain_db - 3
meas ac leak_pole when gain_db = corner_db cross = 1
let leak_pole_khz = leak_pole / 1000
let cg_pf = 1e-3 * $gm_a / (2 * pi * 1e6 * gain_1meg) * 1e12
echo "gmc_dc_gain_db = $&dc_gain_db"
echo "leak_pole_khz = $&leak_pole_khz"
echo "cg_pf = $&cg_pf"
set gain_1meg_db = "$&gain_1meg_db"

alter vyp acmag = 1
alter vyn acmag = 1
alter vyn acphase = 0
ac dec 20 10 100meg
let cm_db = db(v(outp) - v(outn))
meas ac cm_1meg_db find cm_db at = 1meg
let cm_rejection_db = $gain_1meg_db - cm_1meg_db
echo "cm_rejection_db = $&cm_rejection_db"
.endc
.end
