* Pulse-state stand-ins, all off between pulses. Iota1 and Iota2 carry each OTA's peak output
* current in a pulse (benches/pulse.py sets them from its transient), and Is2 and Ix2 are the
* knobs that centre z and x2 once the frozen DAC drives its pulse current into both summing nodes.
* ngspice names the core's inner nets xcore.NET when it flattens the deck, so these elements reach
* x1 and OTA2's summing nodes. A misspelt net would be a new node that only rshunt holds, so the
* knobs' nulls would fail and OTA1's current check in pulse_force.inc would miss its forced value.
Iota1 xcore.x1p xcore.x1n dc 0
Iota2 zp zn dc 0
Is2 xcore.s2n xcore.s2p dc 0
Ix2 outn outp dc 0
.csparam supply={vdd}
.csparam refp={vrefp_level}
.csparam refn={vrefn_level}

* null lists of the pulse states, once the between-pulse null of open_loop.inc has run. At DC C1
* and C_c carry nothing, so the input offset (Vd) takes back the pulse current at S1 and Is2 the
* one at S2, while the OTAs carry the forced current.
.control
set nullindex = ( 1 2 3 )
set nullsources = ( vd is2 ix2 )
set nullspans = ( 1.2 200e-6 100e-6 )
set nullplus = ( xcore.x1p zp outp )
set nullminus = ( xcore.x1n zn outn )
set nulltargets = ( 0 0 0 )
set zknob = is2
set zspan = 200e-6
set zplus = zp
set zminus = zn
set ztarget = 0
set nullfine
.endc
