Vouqa start-up: core and gm-C from a dead supply, settling of the gm-C's current and cascode sources

.include benches/levels.inc
.param ramp=1u

* The supply ramps from 0 in 1 us. Its DC value is the corner's VDD, so the reference
* operating point below is taken at full supply.
Vdd vdd_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rdd vdd_src vdd 0.2

* the gm-C on its own supply branch, so its current is seen apart from the core's
Vddg vdd gmc_vdd 0

* references from the bench, bias current applied from the start
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
Ibias vdd ibias 10u

* input and DAC nodes at the summing-node common mode, R_g to a fixed level
Vcm cm 0 {input_cm}
Rip cm inp 50
Rin cm inn 50
Rdp cm dacp 50
Rdn cm dacn 50
Vx2 x2ref 0 {x2_level}

Xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core

* zero DAC idle (DZP shorted to DZN), latch in precharge as the load
Rdz dzp dzn 1
Xgmc gmc_vdd 0 yp yn zp zn dzp dzn outp outn ibgmc vouqa_gmc
Xlatch vdd 0 outp outn 0 q qb bit vouqa_latch

* keeps the reference operating point off the state with the cascode sources at ground
.nodeset v(xgmc.x1.csp)=0.4 v(xgmc.x1.csn)=0.4

.control
set failed = 0

* reference: full supply, the cascode sources started well above ground
op
let cs_low = 0.15
let ref_current = i(vddg)
let ref_csp = v(xgmc.x1.csp)
let ref_csn = v(xgmc.x1.csn)
set ref_current = "$&ref_current"
set ref_csp = "$&ref_csp"
set ref_csn = "$&ref_csn"
let gmc_supply_ua = 1e6 * ref_current
echo "gmc_supply_ua = $&gmc_supply_ua"
if ref_csp < cs_low
  echo "error: reference operating point has CSP at $ref_csp V, below 0.15 V"
  set failed = 1
end
if ref_csn < cs_low
  echo "error: reference operating point has CSN at $ref_csn V, below 0.15 V"
  set failed = 1
end

* power-up from 0 V; the time-zero solution is the dead circuit
tran 2n 6u uic
let current_error = abs(i(vddg) / $ref_current - 1)
let csp_error = abs(v(xgmc.x1.csp) - $ref_csp)
let csn_error = abs(v(xgmc.x1.csn) - $ref_csn)
let outside = (current_error gt 0.05) + (csp_error gt 0.01) + (csn_error gt 0.01)
let last = length(time) - 1
if outside[last] gt 0
  let end_current_ua = 1e6 * i(vddg)[last]
  let end_csp = v(xgmc.x1.csp)[last]
  let end_csn = v(xgmc.x1.csn)[last]
  echo "error: the gm-C ends in the wrong state: $&end_current_ua uA, CSP $&end_csp V, CSN $&end_csn V"
  set failed = 1
end

* settle time: the last sample outside the window, measured from the end of the ramp
if $failed = 0
  let flagged = time * (outside gt 0)
  let settle_us = 1e6 * (vecmax(flagged) - 1e-6)
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
.endc
.end
