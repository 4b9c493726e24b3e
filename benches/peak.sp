Vouqa peak output current of each OTA during a DAC pulse, DC input at its -3 dBFS peak

* The core and the DAC alone, with the gm-C stand-ins of the core's own bench on y and z. The DAC
* runs a fixed pattern of six ones and a zero (ones density 0.857 against 0.854 for this input), so
* the loop stays open and x1 drifts by a few millivolts in the run. The largest current flows in
* the zero's pulse, where the input current adds to the DAC's.
* benches/pulse.py runs this deck and writes pulse_devices.inc and pulse_sums.inc from the netlist.

.include benches/levels.inc

* A fresh operating point of the extracted core never converges from a plain Newton start, so the
* deck goes straight to gmin stepping. Source stepping first was about twice as fast but failed on
* pulse states at ss_cold, and KLU made both methods fail on railed states of the null searches.
.option noopiter

.param period=15.625n cycles=21
* -3 dBFS of the 0.8 V differential full scale that the references give with R_in = R_fb
.param input_peak={0.5 * (vrefp_level - vrefn_level) * 0.70795}
.csparam period={period}
.csparam cycles={cycles}

* supply, references and bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Vrp vrp_src 0 {vrefp_level}
Rrp vrp_src vrefp 5
Vrn vrn_src 0 {vrefn_level}
Rrn vrn_src vrefn 5
Ibias vdd ibias 10u

* input: Vd holds the offset found below, Vstep adds the -3 dBFS level once the run starts
Vcm cm 0 {input_cm}
Vd vd 0 dc 0
Vstep vs vd dc 0 pwl(0 0 100p {input_peak})
Ep inp_src cm vs 0 0.5
En inn_src cm vs 0 -0.5
Rip inp_src inp 50
Rin inn_src inn 50

* clock high (no pulse) at the operating point; Q falls for one cycle in seven, inside the high phase
Vck ck 0 dc {vdd} pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
Vq qd 0 dc {vdd} pulse({vdd} 0 {6.25*period} 50p 50p {period-50p} {7*period})
Vqb qbd 0 dc 0 pulse(0 {vdd} {6.25*period} 50p 50p {period-50p} {7*period})
Xdac vdd 0 vrefp vrefn ck qd qbd dacp dacn dzp dzn vouqa_dac

* zero DAC load: about R_d (15.5 kOhm) into the gm-C's cascode sources
Rdzp dzp cm 15.5k
Rdzn dzn cm 15.5k

* R_g returns to a fixed level, so the resonator loop is open
Vx2 x2ref 0 {x2_level}

Xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core

* gm-C stand-ins: its pairs' gate capacitance on y and z, and about its bias diode on IBGMC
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
if $nulled = 0
  echo "error: x1 could not be centred, no peak current"
  quit
end
save $pulse_saves
let stop = cycles * period
* A 0.5 ns step limit reads both peaks within 0.05 % of a 0.1 ns one, in half the time.
tran 0.5n $&stop
.endc

.include pulse_sums.inc

* the first pattern settles; the figures are the largest magnitude after it, and the current in
* the last one's and the last zero's pulse, whose signs tell the pulse state of each bit
.control
let start = 7 * period
let stop = cycles * period
let one_time = (cycles - 1.25) * period
let zero_time = (cycles - 0.25) * period
foreach ota ota1 ota2
  meas tran {$ota}_high max {$ota}_out from=$&start to=$&stop
  meas tran {$ota}_low min {$ota}_out from=$&start to=$&stop
  meas tran {$ota}_one find {$ota}_out at=$&one_time
  meas tran {$ota}_zero find {$ota}_out at=$&zero_time
  let peak_ua = -1e6 * {$ota}_low
  let high = {$ota}_high
  let low = {$ota}_low
  if high > -low
    let peak_ua = 1e6 * {$ota}_high
  end
  let one_ua = 1e6 * {$ota}_one
  let zero_ua = 1e6 * {$ota}_zero
  echo "{$ota}_peak_ua = $&peak_ua"
  echo "{$ota}_one_ua = $&one_ua"
  echo "{$ota}_zero_ua = $&zero_ua"
end
.endc
.end
