Design failures
===============

Each entry is a failure seen in a simulation, with its cause and the fix (or the reason it is still open).
Figures are from schematic runs at the corner named.

Core (``vouqa_core``)
---------------------

Series unit capacitors left floating nodes
   The operating point went singular where two unit MIM capacitors were stacked in series.
   A single fractional unit is used instead, in OTA2's dummy output leg.

Fixed tail carried 1 uA
   The bias port VBN was not wired inside ``vouqa_bias``, so XM9 mirrored almost nothing.
   The OTAs now take IBIAS directly on their tail gates.

Main OTA ran 50 to 130 % above its replica
   PMOS current per micron depends strongly on finger width in this kit (a single 720 um finger barely conducts).
   Every ratioed device now keeps the same finger width.

Outputs at 1.12 V
   VBPC was too high, so the PMOS cascode and source went into triode.
   The VBPC diode was resized (W = 4 um).

No PMOS headroom at ss_cold with a threshold-tracking common mode
   The plan's output common mode followed the input pair's threshold, which left the PMOS side short at 1.14 V.
   VCMREF is now a fixed drop below VDD (0.69 / 0.78 / 0.87 V at ss_cold / tt / ff_hot).
   This moved the problem to ff_hot, where the input pair and PMOS cascode are 21 and 70 mV short (open).

Path sum 0.76 dB and 6.2 degrees with the planned dummy legs
   R_leak makes OTA2's finite-gain error differ from OTA1's.
   Resized dummies (22.5 k inputs, 4 R_LP with C_LP/4 at the output) gave 0.44 dB and 5.4 degrees at tt.
   At 10 MHz the admittance of C1 (about 1.95 mS) is as large as the OTA transconductance, so each integrator's own error is large and the sum rests on OTA2 copying it.
   Five further attempts on the network are recorded in ``runs/path_sum.rst`` (open).

OTA2 common-mode loop gain of 2 to 4 dB
   R_leak and R_fbc load OTA2's output common mode, against the small transconductance of the triode sense devices (open).

Input-referred noise about twice the limit
   The 105 C estimate is 73 to 99 uV against 40 uV.
   The density rises towards 1 MHz (87 nV/rtHz at 1 MHz against 33 nV/rtHz at 100 kHz, tt, 27 C), which points at noise after the first integrator (the gm-C's loads and tails), referred to the input by f/fu1 with fu1 only about 0.8 MHz (open).

Common-mode noise on VBP turned differential
   The replica's PMOS source noise reaches x1 and z as common mode, which OTA2's weak common-mode loop hardly holds, and part of it turns differential in the gm-C.
   A larger triode share of each tail and a 10 pF bypass from VBP to VDD bring the noise estimate from 80 to 69 uV at tt and 105 C (open).

RC filter on VBP raised the noise to 1.2 mV
   The 389 k filter resistor's own noise went through the same conversion.
   Dropped.

Shorter triode sense devices
   L = 2.5 um raised x1's common mode to 0.80 V and put the PMOS cascode 8.7 mV into triode.
   L = 5 um is kept.

gm-C (``vouqa_gmc``)
--------------------

DC gain of 32 dB with a plain NMOS cascode
   R_d and the short input devices load the cascode source to about 2.5 kOhm.
   A regulated cascode (auxiliary NMOS with a 5 uA PMOS load) gives 54 dB.

Output common mode 40 to 90 mV off
   Channel-length modulation in L = 1 um mirrors, and a PMOS replica at a larger Vsd than the loads.
   L = 2 um mirrors, a replica input stack on YP/YN and cascoded replicas bring it within -4 / +18 mV of the reference.

Zero-DAC step varied 10 % with x2
   The PMOS cascode went into triode near 0.9 V, pushed there by the DAC's common-mode bump, and its source capacitance joined C_g.
   Wider PMOS devices, VCP at 0.47 V and VCMREF at 0.6 VDD bring the spread to 5 mV at tt.

Wider input devices worsened linearity
   Their drains were already at the edge of triode; 20 um / 0.13 um is kept.

Auxiliary amplifier on the R_s midpoint with no level shift
   The offset was the auxiliary device's Vgs (0.26 / 0.32 V at tt / ss_cold), so the cascode went into triode at swing (-297 mV at tt).
   A PMOS follower now senses the cascode source.

Regulated cascode latched at ground
   With the auxiliary Vgs at zero body bias below the follower's Vsg, the operating point settled with the cascode sources at ground and 1.9 mA of supply current.
   The follower and auxiliary device were resized so the auxiliary Vgs stays above the follower's Vsg, and the hazard is noted in the cell.

Integrating capacitance 4.2 pF at tt
   Wider cascodes (800 um PMOS, 400 um NMOS) added their drain capacitance to C_g.
   The MIM was retuned for 3.12 pF with the parasitics.

Output common mode 0.65 V
   The PMOS cascode was cut to 480 um while its replicas kept the old current density.
   The replicas now match the cascode's density.

Gm-C at 425 uA left the modulator at 1189 uW
   Tails of 90 uA and 65 uA of bias, CMFB and auxiliary current.
   Tails of 70 uA and trimmed side branches bring the block to 325 uA and the modulator to 1060 uW at tt, at the cost of linearity (z compresses 9.4 % at its -2 dBFS peak, which the ``z_pair_range`` row shows).

Common mode rose 36 mV at swing with a stronger auxiliary loop
   The CMFB-controlled part of the load left its balance point.
   The fixed load fingers were trimmed.

A 1:6.4 mirror between L = 0.5 and 1 um devices offset the common mode by 26 mV
   XMD2 and XMLC now have equal lengths.

A faster auxiliary loop lowered C_g from 3.12 to 2.15 pF
   The old, slower loop had added about 1.8 pF of apparent capacitance below 10 MHz, so the integrator ran 46 % above Gm/C at 30 to 100 MHz.
   A larger MIM and a shorter R_d restore 3.12 pF and the 0.175 V zero-DAC step, and the response now follows 0.5 mS / 3.125 pF within 2 % from 250 kHz to 100 MHz.

Regulated cascode can settle at ground
   The auxiliary loop has a second operating point with the cascode sources at ground.
   The operating point is found in every bench, but no start-up run shows that the loop leaves the wrong state at power-up (open, listed).

Output swing at ff_hot
   With the inputs at 0.87 V the stack needs about 0.78 V below OUTN, and OUTN reaches only 0.63 V at swing, so the NMOS cascode is 195 mV short at ff_hot (open).

Quantizer and DAC (``vouqa_latch``, ``vouqa_dac``)
--------------------------------------------------

DACP pulse charge 6 % low on the PMOS side
   The return-to-zero short, driven from CLK, closed while the twin's NMOS switch still conducted, so VREFN pulled both outputs down.
   The short is now driven by a NOR4 of the enables and the NMOS gate drives (break before make).

Pulse charge 2.7 % high after that fix
   The ``nor4_1`` edge was slow (about 0.5 ns), so the node's stored charge drained into the load before the short closed.
   ``nor4_2`` with ``inv_2`` leaves +1.5 %.

Comparator hysteresis of about 5 mV
   The NAND latch inputs loaded the StrongARM outputs with a capacitance that depended on the held state.
   A ``buf_1`` now sits between each StrongARM output and the latch.

Benches
-------

Loop railed for 45 cycles after the operating point
   The DC operating point holds the DAC on in one state, so x1 and x2 start at their rails.
   The modulator bench settles for 64 cycles before it counts.

Whole modulator stopped at ss_cold
   With the second-cut gm-C the transient at ss_cold (-40 C) stopped with "timestep too small" on vdd at 2.9 us.
   The closed-loop benches now run ngspice's gear integration with reltol 1e-4, which runs through (density error 0.0055 at ss_cold) at about 3.5 times the CPU time.

Swing measures failed on saved nodes
   ``meas ... max v(a,b)`` does not work on saved node vectors.
   The differences are formed with ``let`` first.

Loop gain 7.7 dB high on the Tian test loop
   A recalled form of Tian's formula did not hold for the probe orientation used here.
   Middlebrook's general feedback theorem in Tian's form now agrees with the analytic two-pole loop within 0.01 dB and 0.1 degree (``tests/test_tian.py``).

No figures from the AC benches after the null search
   ngspice numbers plots across analysis types, so after the search's operating points the first AC plot is not ``ac1`` and the integrated noise plot is not ``noise2``.
   Each deck keeps the plot's name from ``$curplot``.

Headroom search never reached z = 0.25 V
   The DAC-node knob moves x1 as well, and x1 has no DC feedback, so x1 railed while z was searched.
   z is searched first and x1 second, with a 0.6 V span on both knobs.

Model and logic
---------------

Model SNDR 48 dB
   With the parameters of its block runs the model gives 47.9 to 48.1 dB at -6 dBFS over the corners, against 54 dB.
   The gm-C pairs' compression and the asymmetry of their one-sided cascode regulation cost about 10 dB (57.7 dB with the pairs' slopes alone, ``runs/model.rst``).
   Open: the second cut's gm-C must see y and z symmetrically and stay more linear at their peaks.

Tone phase on a 1 ns grid in Verilator
   The model's testbench took its tone phase from ``$realtime``, which Verilator 5.046 rounds to the time unit inside a real expression, so tones were sampled on a 1 ns grid.
   The phase now comes from a count of grid steps, as in the decimator's bench.

Locked 10 MHz record read as 217 dB of rejection
   With R_fbc from three bars the loop settles into a 12-cycle pattern, and the 10 MHz bin of that record is empty, which read as a huge rejection.
   The model bench now leaves the STF figure out when the tone does not stand 10 dB above the bins around it, so its row reads as not measured, and still prints the SNDR.

Gear integration no longer needed
   The modulator bench carried gear integration (three to four times the CPU time) for a time-step stop at ss_cold on an earlier gm-C.
   The trapezoidal default now runs through at every corner on the current circuit (agreement runs), so the option was dropped, and the agreement bench repeats a run with gear only where it stops on a time step.

Offset null took a minute a bench
   The null search bisected on fresh operating points, about 50 of them at 1.2 s each on the core and gm-C, so the paths and psrr benches spent about 140 of CI's 190 CPU minutes on it over their 96 mismatch samples.
   The search now runs DC sweeps from zero outwards and a fine sweep across the crossing, which continue from their neighbours' solutions, and finds the same null in a few seconds.
   Its failure flag now also holds across the stability bench's second include.

Second cut
----------

First-cut core and gm-C at the lower common mode
   With the references at 0.9 / 0.1 V, R_leak's DC current put z about 0.1 V below y, and the gm-C's one-sided regulation turned that into a railed x2, so no bench found its null.
   OTA2 now has feed devices that carry R_leak's current, set by a replica of the leak path, and the gm-C's regulation is split over both pairs' midpoints.

OTA2's common-mode loop showed no gain at its sense gates
   Most of OTA2's common-mode feedback runs through R_leak into the tail, so the loop opened at the triode sense gates stayed below 0 dB.
   The stability bench now opens both common-mode loops at the OTA outputs, which catches both paths.

Headroom short at ff_hot
   The OTA stack leaves 269 mV of window at ff_hot against the 300 mV that x1's -3 dBFS peak needs at k1 = 0.12, and one VBNC could not suit both OTAs, because R_leak's current unbalances OTA2's pair at the z extremes.
   OTA2's cascodes have their own tap, and VCMREF follows VDD, which raised the least margin at ff_hot from 3.5 to 18.5 mV (open, ``runs/stack_table.rst``).

Offset null missed 4 of 16 samples at ss_cold
   With 60 to 80 dB of open-loop gain one sweep step moves x1 or x2 by tens of millivolts to volts, and one interpolation with one slope step from a railed end landed 20 mV to 0.6 V off.
   The null now closes in on the bracketing sweep points by false position, with the kept end's error halved each step, and every sample nulls.

Model block run divided by zero
   The RC network's block run took the dummy input legs' resistance from the current between S2P and S2N, which is zero now that the legs end on VSS.
   It is now what S2P draws beyond R_leak, R_fbc and S2N.

IBGMC at 13.4 uA instead of 10 uA
   The PMOS mirror that feeds the gm-C has its output at about 0.7 V of Vds against its diode's 0.26 V, and the kit's PMOS output resistance is low even at L = 2 um.
   Every current in the gm-C rose by a third, and the modulator drew 1201.6 uW against 1200 uW.

gm-C noise doubled with linear pairs
   Linear to 5 % at the scaled peaks of y and z, the pairs fell from 0.5 to 0.25 mS, and the loads, tails and regulation are referred to y through Gm, so the gm-C's share went from 33 to 50 uV at tt and 105 C (``runs/gmc.rst``, ``runs/noise.rst``).

Out-of-band interferers mixed into the band by OTA1
   The model's sweep of causes puts the in-band noise rise of a 0 dBFS 4.8 MHz interferer at 6.1 dB with the circuit's curves and 0.7 dB with OTA1's curve made linear (8.6 and 0.1 dB for +6 dBFS at 10 MHz), while linear gm pairs change nothing.
   OTA1's input pair works in weak inversion and compresses from about 30 mV, and the interferer current through R_in reaches its summing node.
   C_in is now three times larger, so the input pole sits near 1.8 MHz instead of 5.9 MHz.

Extracted core too slow for the sign-off benches
   With signoff's extraction of the core, one psrr sample's offset nulls ran over 8 minutes against 8 s on the schematic.
   Magic gives every gate finger its own device (1552 transistors against about 60), and leaves a short poly piece at one end of every resistor bar as a net held only by capacitors, which sent every operating point into gmin stepping.
   ``make pex`` merges parallel fingers into one instance with m, and ``rshunt=1e12`` ties every node to ground through 1 TOhm; a psrr sample now takes 17 s (``runs/layout.rst``).

CI over its CPU budget on the extracted core
   The first clean-clone run with the extracted core in the vouqa configuration took 207 minutes of CPU, over the 200 that keep a 2-core machine within 100 minutes; the transients pay for 4431 wiring capacitors at every step.
   ``make pex`` now grounds the 3535 couplings under 0.5 fF at both of their nets, which took a stretch of the modulator bench from 198 to 132 s and moved the path sum by 0.01 degree.

Stability bench could not reach the extracted core's loops
   The bench rebuilt the core from its subcircuits to put probes between them, and the flat extracted netlist has no subcircuits.
   It is now a command bench that cuts the core's own netlist at the same places, whichever netlist signoff gives.

Third cut
---------

First integrator steered by its own DAC pulse
   On the second cut each RZ pulse drove 80 uA a side into OTA1's summing node against 106 uA a branch, so the input pair was fully steered in every pulse and its loop gain between pulses was only 1.6 to 2.
   The benches read OTA1 between pulses only, so none of them showed it.
   Both paths now run at twice the impedance (R_in = R_fb = 10 kOhm a side), which halves the pulse, and OTA1 carries 141 uA a branch.
   The stability bench reads the ratio of branch current to peak output current (2.64 at tt against 1.39 on the second cut) and OTA1's loop gain (6.4 against 2.75).

Supply reached x1 with the sign of the bit
   With the pulse current forced, a steered pair turns part of any common-mode current at x1 into differential signal.
   That current came through VCMREF, which follows VDD and sets VBP through the replica, and through VBPC, which lagged VDD by 14 % at 1 MHz.
   The replica and the leak amplifier now read VCMREF through a 250 kHz low-pass, and VBPC is bypassed to PCD. Cutting only one of the two paths made the rejection worse.

Start-up at ss_cold slowed to 3.7 us by the VCMREF low-pass
   The low-pass held the replica's target back while the supply ramped.
   A small power-on node now shorts the low-pass's resistor until the supply is up.

gm-C lost its DC gain with the PMOS cascodes
   Without them the outputs see the L = 4 um loads' output resistance times 1 + gm R, and at ff_hot the stack leaves only 25 mV for the source resistors, so gm R is 0.35 to 0.5.
   The DC gain fell from 51.9 to 35.6 dB at tt (33.7 at ff_hot), which puts C_g's leak pole near 350 kHz.
   A bleed into the cascode sources gave 40.2 dB or more at every corner, but left the common-mode loop with 33 degrees of phase margin, so it was taken out (open, ``runs/gmc.rst``).

gm-C cascode sources at ground for 2 us after power-up
   The VBP gates of the new loads hold about 60 pF, which the supply ramp lifts with VDD, and the 15 uA replica alone slewed VBP down too slowly.
   A three-device start-up pulls VBP down until the replica takes over, as in the core.

STF row read 107.8 dB at tt from a locked record
   Alone, the -6 dBFS 10 MHz tone reaches the quantizer some 30 dB down, and at tt the model's loop locked into a pattern that carried no trace of it.
   The floor beside the tone was as low as the tone, so the margin check let the record through.
   The STF record now carries the wanted tone at -30 dBFS beside the 10 MHz tone, and a record whose floor near 10 MHz lies more than 20 dB below the wanted record's reads as not measured.

Supply-tone record too slow with gear integration
   The first run of ``make supply_tone`` used gear, as the modulator bench does, and had spent 70 minutes of CPU on an estimated three hours.
   It now runs on the default integration, as the tone bench does at tt.

Two supply-rejection samples voided at ss_cold
   In samples 12 and 13 of 16 at ss_cold one operating point of a pulse-state null step failed through gmin stepping, source stepping and the transient operating point.
   The null went on and both runs printed their figures, but any ngspice error voids a run, so the psrr rows read as not measured there (open).
   Fewer fresh operating points in the nulls, or a start that converges from the between-pulse solution, would remove both the failures and most of the bench's CPU time (``runs/pulse_state.rst``).

Tone gain at -0.58 dB after the impedance doubled
   Into 10 kOhm the DAC switches' share of the path halved, and the pulse that one held-back buffer had trimmed to 0.5 % of full-scale charge into 5 kOhm carried 2.6 % too much.
   The pulse's rising edge is held back by four buffers, which leaves 0.1 % at tt and gives -0.37 dB.

Transistor SNDR at ss_cold under 54 dB while the model read 55.6 dB
   The DAC's pulses lag the clock by their enable gates, the four buffers that trim their charge and their drivers, so each pulse's centroid sits 0.81 ns (tt) to 1.12 ns (ss_cold) after its place in a loop that samples x2 on the clock edge, which the StrongARM does within 0.06 ns.
   That excess loop delay raises the floor between 300 kHz and the band edge, and the model, whose pulses filled the clock's low half exactly, did not carry it.
   The ones density at DC, the model's one comparison with the transistors, moves with neither the delay nor the pulses' spread.
   The model now takes the delay and the spread from a closed-loop block run, and reads 54.5 dB at ss_cold, while four transistor records there read 52.65 +- 0.81 dB against the model's 53.54 dB on the same records. At tt the records read 52.47 dB against the model's 55.41 dB, so part of the transistors' noise there is still not in the model (open, the circuit still carries the delay after the three attempts below, ``runs/sndr_record.rst``).

StrongARM on a delayed clock stopped the ss_cold transients
   Clocking the StrongARM through 13 buffers met the pulses' lag at every corner (loop delay -0.01, +0.02 and -0.04 ns, model SNDR 55.4 dB at ss_cold), but its regeneration then fell on the end of the DAC's pulse.
   At ss_cold the closed-loop transient stopped on a time step with gear 1.3 to 2.3 ns after a rising edge, in the agreement bench and in three of four SNDR records (all four with the trapezoidal default), two of them while the loop left its start-up and one after 1150 cycles, and one DC step of the paths bench lost its operating point.
   Rows that hold would have been lost, so the delayed clock was taken out (``runs/sndr_record.rst``).

StrongARM on the DAC's short stopped the closed-loop transients
   Clocking the StrongARM by a buffered copy of the DAC's short gate made it sample after every pulse switch had opened, and the loop delay fell to -0.07 ns (tt) and -0.08 ns (ss_cold), so the model read 56.65 and 55.91 dB.
   Its evaluation then began while the short was still closing, and the transistor records stopped on time steps there at both corners, four of four with the trapezoidal default and two of four with gear, so it was taken out (``runs/sndr_record.rst``).

Faster DAC drivers stopped the ss_cold transients and left tt where it was
   A NAND sized for the switch gates, one held-back buffer and a series short on the enables and the NMOS drives cut the pulses' lag to 0.55 ns (tt) and 0.77 ns (ss_cold), and the model read 55.76 and 55.44 dB.
   Three tt records read 52.14 dB against 52.47 dB on the landed cells, while at ss_cold three of the four records stopped on time steps with both the trapezoidal default and gear where the short closed, so the landed drivers stay.
   At tt the lag is therefore not what holds the transistors under the model. Their third harmonic lies 2 dB above the model's and makes 38 % of their in-band noise, and their second harmonic and the floor near the band edge lie 3 to 5 dB above the model's.
   A linear stand-in for the gm-C brought two tt records from 52.39 to 56.00 dB, and one with the pairs' DC curves to 55.20 dB, so the gm-C's transistors hold tt back beyond the curves the model carries. Injecting the zero DAC's current at the gm-C's outputs instead of through R_d at its cascode sources gave 54.63 dB, so that path is most of it (open, ``runs/sndr_record.rst``).

Lead capacitors on the zero DAC's R_d stopped the gm-C bench at ss_cold
   Runs with ideal elements on that path ruled out the zero DAC's common mode and the cascode sources' swing acting on R_d, and an ideal current at the outputs 0.34 ns late read 55.0 dB on two tt records, so the lag as such is not the cause either.
   A 15 fF capacitor across each R_d lifted four tt records to 54.57 +- 1.08 dB and left ss_cold at 52.97 +- 0.90 dB, but in the clean-clone CI run the ``gmc`` bench's transient operating point failed at ss_cold, so the capacitors were taken out (open).
