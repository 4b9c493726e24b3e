Vouqa model block run: latch thresholds after a zero and after a one

.include header.spice
.include cells.spice
.include levels.inc
.include model/blocks/bench.inc

* 64 MHz clock, rising edges at T/2, 3T/2, ...
Vck ck_src 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
Rck ck_src ck 50

* The thresholds are bisected rather than ramped, because a ramp fine enough for
* the hysteresis would take hundreds of clock cycles. A trial is four decisions: a
* zero, the rising test level, a one and the falling test level. The input moves at
* the falling clock edges, in the precharge half.
.param span=0.02 edge=100p
Vrise rise 0 0
Vfall fall 0 0
Vslot1 slot1 0 pwl(0 1 {period} 1 {period + edge} 0)
Vslot2 slot2 0 pwl(0 0 {period} 0 {period + edge} 1 {2 * period} 1 {2 * period + edge} 0)
Vslot3 slot3 0 pwl(0 0 {2 * period} 0 {2 * period + edge} 1 {3 * period} 1 {3 * period + edge} 0)
Vslot4 slot4 0 pwl(0 0 {3 * period} 0 {3 * period + edge} 1)
Bdiff diff 0 v = span * (v(slot3) - v(slot1)) + v(rise) * v(slot2) + v(fall) * v(slot4) + v(aperture)
Vx2cm x2cm 0 {x2_cm}
Edp dp x2cm diff 0 0.5
Edn dn x2cm diff 0 -0.5
Rdp dp inp 50
Rdn dn inn 50

* Sampling instant: after a first decision of one, the input steps from +step to
* -step at a bisected time near the second rising edge. The decision flips where the
* step crosses the instant at which the StrongARM takes its input. Off in the
* threshold trials.
.param step=0.02 ramp=20p
Vat at 0 0
Von on 0 0
Baperture aperture 0 v = v(on) * (2 * span * v(slot1) + step * tanh((v(at) - time) * 2.2 / ramp))

* outputs loaded by the DAC and the decimator's input flop
Xlatch vdd 0 inp inn ck q qb bit vouqa_latch
Xdac vdd 0 vrefp vrefn ck q qb dacp dacn dzp dzn vouqa_dac
Cbit bit 0 8f

.csparam span={span} period={period} vdd={vdd}
.control
option numdgt=10

* bisection of both thresholds, one trial per transient
let rise_low = -span
let rise_high = span
let fall_low = -span
let fall_high = span
let missed = 0
let trial = 0
while trial < 12
  let rise_level = (rise_low + rise_high) / 2
  let fall_level = (fall_low + fall_high) / 2
  alter vrise dc = rise_level
  alter vfall dc = fall_level
  let stop = 4.1 * period
  tran 0.2n $&stop
  let at = period
  meas tran zero find v(q) at = $&at
  let at = 2 * period
  meas tran rising find v(q) at = $&at
  let at = 3 * period
  meas tran one find v(q) at = $&at
  let at = 4 * period
  meas tran falling find v(q) at = $&at
  if zero > vdd / 2
    let missed = missed + 1
  end
  if one < vdd / 2
    let missed = missed + 1
  end
  if rising > vdd / 2
    let rise_high = rise_level
  else
    let rise_low = rise_level
  end
  if falling > vdd / 2
    let fall_high = fall_level
  else
    let fall_low = fall_level
  end
  let trial = trial + 1
end

* sampling instant against the clock's half-level crossing, as the loop bench reads its DAC pulses;
* the search's values go to the const plot, where the transients that follow still see them
setplot const
alter vrise dc = 0
alter vfall dc = 0
alter von dc = 1
let half = vdd / 2
let edge_at = 1.5 * period
let early = edge_at - 1n
let late = edge_at + 1.5n
let trial = 0
let stop = 1.9 * period
while trial < 11
  let middle = (early + late) / 2
  alter vat dc = middle
  tran 0.02n $&stop 0 0.02n
  meas tran clock_edge when v(ck) = $&half rise = 2
  let at = 1.9 * period - 0.2n
  meas tran second find v(q) at = $&at
  if second > vdd / 2
    let late = middle
  else
    let early = middle
  end
  let trial = trial + 1
end
let sampling_delay = (early + late) / 2 - clock_edge
echo "sampling_delay = $&sampling_delay"

let rising_threshold = (rise_low + rise_high) / 2
let falling_threshold = (fall_low + fall_high) / 2
let resolution = rise_high - rise_low
echo "rising_threshold = $&rising_threshold"
echo "falling_threshold = $&falling_threshold"
echo "resolution = $&resolution"
echo "span = $&span"
echo "missed_preconditions = $&missed"
.endc
.end
