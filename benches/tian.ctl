* Tian's double injection for each loop in tianloops
* Each loop has series probes v<loop>p and v<loop>n (n+ on the driven side, the node in tianxp / tianxn) and
* currents i<loop>p, i<loop>n into that node. tiansigns gives the n side's sign: -1 differential, 1 common mode.
.control
set tianindex = 0
foreach loop $tianloops
  let tiannext = $tianindex + 1
  set tianindex = "$&tiannext"
  set sign = $tiansigns[$tianindex]
  set xp = $tianxp[$tianindex]
  set xn = $tianxn[$tianindex]

  * voltage injection
  alter v{$loop}p acmag = 1
  alter v{$loop}n acmag = $sign
  ac dec 20 1k 10g
  set tianvoltage = $curplot
  let a = (v($xp) + $sign * v($xn)) / 2
  alter v{$loop}p acmag = 0
  alter v{$loop}n acmag = 0

  * current injection
  alter i{$loop}p acmag = 1
  alter i{$loop}n acmag = $sign
  ac dec 20 1k 10g
  let d = (i(v{$loop}p) + $sign * i(v{$loop}n)) / 2
  alter i{$loop}p acmag = 0
  alter i{$loop}n acmag = 0

  * Middlebrook's general feedback theorem in Tian's form
  let a = {$tianvoltage}.a
  let voltage_ratio = -a / (a - 1)
  let current_ratio = (1 - d) / d
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let gain_db = db(loop_gain)
  let phase = 180 / pi * cph(loop_gain)

  * a negative-feedback loop starts near 0 degrees; take out whole turns
  let turns = floor((phase[0] + 180) / 360)
  let phase = phase - 360 * turns
  meas ac crossover when gain_db = 0 cross = last
  meas ac phase_at_crossover find phase at = crossover
  meas ac gain_1khz_db find gain_db at = 1k
  meas ac gain_100khz_db find gain_db at = 100k
  let margin = 180 + phase_at_crossover
  let crossover_mhz = crossover / 1e6
  echo "{$loop}_pm_deg = $&margin"
  echo "{$loop}_crossover_mhz = $&crossover_mhz"
  echo "{$loop}_gain_1khz_db = $&gain_1khz_db"
  echo "{$loop}_gain_100khz_db = $&gain_100khz_db"
  destroy all
end
.endc
