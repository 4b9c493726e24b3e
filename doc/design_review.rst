Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it.
This table keeps each finding, the fix the plan took, and the test or run that covers it now.
"Open" means that the covering test exists and the design does not meet it yet.
Every part that a finding asked for is built; what is still missed stands in ``signoff/pending``.
Figures are from the schematic at tt unless a corner is named.
The transistor benches cover findings 3, 4, 5, 7 and 10 at typical and at both extreme corners.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A loop zero in series with C2 reached the input too, so the loop's own STF rose 5.3 dB at 10 MHz and the rejection fell to 9.7 dB (7.9 dB at ff_hot).
     - serious
     - The zero comes from a second small RZ DAC, and a T-network pole near 6 MHz sits at the input (C_in between the midpoints of the split R_in).
     - ``stf_rejection`` row (``model`` bench): met at every corner since the second cut, 27.9 / 28.7 / 19.6 dB at tt / ss_cold / ff_hot on its extracted core (clean-clone CI run of the second cut). The first cut gave 8.9 dB at ff_hot. The model sweep of the STF (``make sweeps``) is in ``runs/model.rst``.
   * - 2
     - OTA2's plateau during each pulse reached x2 through the zero resistor and was sampled, which cost about 20 dB of SNDR in a loop macromodel.
     - serious
     - No resistor in series with C2, and OTA2 at OTA1's gm/C. The model must give OTA2 its own finite gm, feedthrough and second pole.
     - ``sndr`` row (``model`` bench, where OTA2 has its own curve, output conductance and node capacitances from its block run): 47.9 to 48.1 dB over the corners, so open, because of the gm-C pairs (S3). The model fault (R_fbc from three bars) takes the SNDR to 29.7 dB at tt, but cannot count as caught while the clean design misses the row.
   * - 3
     - OTA2 at a third of the current drove as much capacitance as OTA1, so the path sum was 2.3 dB and 26 degrees off at 10 MHz.
     - serious
     - OTA2 is an impedance-scaled copy at a third of the current, with dummy input and output legs, and gm_a = gm_b.
     - ``paths`` bench, 16 samples at every corner: 0.40 to 0.55 dB and 5.5 to 6.6 degrees at tt, met at ss_cold (0.44 dB, 3.9 degrees), 1.40 dB and 13.5 degrees at ff_hot, so open (``runs/path_sum.rst``). ``stability`` bench at tt: OTA1 97 and 114 degrees, OTA2 91 and 155 degrees (differential and common mode).
   * - 4
     - With k1 = 0.2, x1 swung 0.73 Vpp and y 0.49 Vpp at -6 dBFS, because x1 carries the input times fu1/fp.
     - serious
     - k1 = 0.1 (C1 = 31 pF with R_in = 5 kOhm), swing budgets from the loop equations.
     - ``modulator`` bench prints the peaks at every corner: x1 0.18 V, z 0.16 V, x2 0.25 V differential at tt with a DC input at 0.3 of full scale. The ``model`` bench prints the peaks of its -6 dBFS record: x1 0.21 V, y 0.14 V, z 0.19 V at tt, and 0.25, 0.15 and 0.21 V at ff_hot.
   * - 5
     - A fixed output common mode of 0.65 V put the input pair and cascode into triode at ff_hot.
     - serious
     - The plan made the common mode track the input threshold. On the kit this left the PMOS side short at ss_cold, so the replica now holds it a fixed drop below VDD.
     - ``stability`` bench prints the least Vds - Vdsat of each OTA device class with x1 and z at +-0.25 V: every class has room at ss_cold (7 mV at least), the input pair is 48 mV short at tt, and at ff_hot the input pair and both cascodes are 120, 63 and 58 mV short, so open.
   * - 6
     - A 0 dBFS tone at 5 MHz overloaded x1 before the DAC.
     - serious
     - k1 = 0.1 and the input pole. The design must take 0 dBFS at 5 MHz and +6 dBFS at 10 MHz with under 1 dB SNDR loss.
     - The model sweep of the allowed interferer level (``make sweeps``) allows -3.0 dBFS at 5 MHz and +1.0 dBFS at 10 MHz at tt, so open. The transistor run with a +6 dBFS 10 MHz interferer (``make interferer``) is recorded in ``runs/model.rst``.
   * - 7
     - A paths bench that formed y + 3z by arithmetic could not see an error in gm_b/gm_a.
     - serious
     - The paths bench holds the real gm-C and measures its output current over gm_a times x1, with gm_a measured in the same run by a second excitation on y alone, so the gm-C's output impedance cancels.
     - ``paths`` bench (built as described).
   * - 8
     - A model fault rerunning the transistor modulator at every corner would take ten long runs.
     - minor
     - The model and agreement benches are separate, and faults aim at short benches.
     - The circuit fault aims at ``function_tone``, one tone run at tt. The model fault aims at ``sndr`` (``model`` bench, about a minute of CPU a corner), and the logic fault at ``logic_bench``.
   * - 9
     - The noise budget had about 1 uV of margin at the slow resistor corner.
     - minor
     - Rebudgeted with k1 = 0.1 and R_in = 5 kOhm.
     - ``noise`` bench at 105 C at every corner: open, 58 to 82 uVrms (``runs/noise.rst``).
   * - 10
     - Under mismatch the open-loop gain rails x1, so an AC bench could measure at a wrong operating point.
     - minor
     - A DC search on a bench input offset nulls x1 (and a y offset nulls x2) before each AC run, keeping the sample's mismatch.
     - ``paths``, ``psrr``, ``noise``, ``gmc`` and ``stability`` null x1 and x2 by a search before their AC runs, print the operating points, and give no figures when a search misses by more than 5 mV. Over 16 samples at ff_hot x1 stays within 0.001 mV and x2 within 0.7 mV.
   * - 11
     - The RZ short between DACP and DACN is weak at 0.7 V on 1.14 V, so the pulse charge grows at ss_cold.
     - minor
     - The short is a transmission gate, opened before and closed after the reference switches.
     - DAC block bench: the pulse charge is 1.1 to 1.5 % above ideal at every corner, and the model's DAC block run reads 0.811 to 0.814 V against 0.8 V. The ``function`` row at ss_cold runs in CI. ``agreement`` row: the model's ones density is within 0.004 of the transistors' at every corner.
   * - 12
     - The resonator reaches the loop through the low-pass, so an unclipped 1.5 FS overload diverged.
     - minor
     - R_g feeds OTA1 alone, and the model clips every node at its measured swing.
     - Model overload-recovery run (``make sweeps``): 1.5 of full scale for 300 cycles, then -6 dBFS, leaves the SNDR within 0.03 dB of a clean record at tt.
   * - 13
     - Three settling cycles gave a tone gain that moved with start phase, and a 10 MHz tone on bin 5/32 locked into a pattern.
     - minor
     - One settling period before two measured ones, on a coherent tone (213 cycles a period).
     - ``tone`` bench (built as described). The model's STF tones are coherent on odd bins of a 65536-cycle record at one level (-6 dBFS), and the bench leaves the STF figure out, so that its row reads as not measured, when the 10 MHz tone does not stand 10 dB above the bins around it.
   * - 14
     - MIM area counted as bare plate.
     - minor
     - Area with the unit pitch, core under 0.2 mm2.
     - The core's layout prints its area: 0.307 mm2 on the second cut, over the plan's 0.2 mm2, listed as ``core_area`` in ``signoff/pending``. The MIM array with its dummy ring takes most of it.
   * - 15
     - A small C2 forced a gm-C transconductance too small for the noise budget.
     - minor
     - C_g sized from gm_a of at least 0.5 mS.
     - gm-C block bench: gm_a = gm_b = 0.496 mS. ``noise`` bench: open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The zero DAC's resistor into C2 discharges C2 by about 20 % a pulse, which moves the second integrator's pole to 2.2 MHz and costs about 12 dB of SNDR.
     - serious
     - Held: R_d now returns to the gm-C's regulated cascode sources, a low-impedance node, so its current does not depend on x2. The model must carry the measured leak of C_g.
     - Own row ``zero_dac_spread`` (``gmc`` bench): the step differs by 2.4 % between x2 at -0.15 and +0.15 V at tt and 0.3 % at ss_cold, but by 17 % at ff_hot, where the gm-C's cascode is in triode at swing, so open there. The model carries C_g's leak (1.1 uS at tt) and the zero DAC's step from its own block run.
   * - S2
     - The plan's gm-C budget (120 uA) is about half the signal current its pairs must steer at -2 dBFS.
     - serious
     - Held in part: each side of each pair has its own 70 uA tail, which the 1.2 mW power limit allows, short of the suggested 95 uA.
     - Own rows ``y_pair_range`` and ``z_pair_range`` (``gmc`` bench, each pair's current at its -2 dBFS peak within 5 % of linear): y 5.5 to 8.4 % and z 8.9 to 14.4 % over the corners, so open, and the model must carry these curves (S3). ``modulator`` bench: 1068 uW at tt.
   * - S3
     - With constant gm in the model, the SNDR row cannot see the transconductors' distortion, which this loop hardly suppresses.
     - serious
     - Held: the model must take the large-signal curves of both gm pairs and of OTA1 from block runs at each corner for its SNDR and interferer runs.
     - The model takes both pair curves and both OTA curves from its block runs at each corner. With them its SNDR is 48.0 dB at tt, against 57.7 dB with the pairs' slopes alone (``runs/model.rst``), so open.

Later changes to the plan
-------------------------

Two changes made during the first cut alter the plan's architecture, so their failing cases are kept here too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The gm-C's cascodes are regulated by a local loop (auxiliary NMOS and PMOS follower), which also has an operating point with the cascode sources at ground and 1.9 mA of supply current. A block with such a loop needs a start-up run.
     - serious
     - The auxiliary device's Vgs is kept above the follower's Vsg, which removed the wrong state from the operating points found so far.
     - ``startup`` row at every corner (finding 24).
   * - L2
     - The OTA output common mode is now a fixed drop below VDD (finding 5), so it rises with VDD and moves the gm-C's input common mode from 0.69 V at ss_cold to 0.87 V at ff_hot.
     - serious
     - The gm-C's cascode sources follow its input common mode through the auxiliary loop.
     - ``gmc`` bench at every corner, and the gm-C block bench (Gm within 3 % from 0.65 to 0.90 V). The gm-C's NMOS cascode is still about 200 mV short at ff_hot with x2 at its swing: open.

Review of the second-cut plan
-----------------------------

The first cut was reviewed from its netlists, waveforms, pending list and sign-off run, and the plan was revised for the second cut.
Figures in this table are from the second cut on the schematic, from the benches and runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The gm-C's P-side cascode regulator referenced the y pair's degeneration midpoint and the N side the z pair's, so a y-against-z common-mode difference turned differential at x2. With the references moved down, the first-cut core put z 0.1 V below y and x2 railed.
     - serious
     - Each regulation amplifier is split in two halves, one on each pair's midpoint, and the load replica has one input device on each of YP, YN, ZP and ZN.
     - Own row ``gmc_cm_rejection`` (``gmc`` bench): x2 per volt of y-against-z common mode at 1 MHz is about 135 dB at every corner below the differential gain, against 40 dB. The noise bench's block shares carry no bias term (0.0 uV at every corner).
   * - 17
     - ngspice's inoise_total reads 5.5 % high on a first-order network at 20 points a decade, and 69.3 against 61.5 uV on the first cut.
     - serious
     - The noise bench writes the spectral plot at 50 points a decade and integrates it by the trapezoid rule (``benches/noise_split.py``).
     - ``tests/test_noise.py``: the bench's grid lands within 0.02 % of the analytic 75.43 uV on the test network, with a 0.5 % tolerance that ngspice's own integral at 20 points a decade fails. The first cut read again in ``runs/noise.rst``.
   * - 18
     - With k1 = 0.1 everything after the first integrator reached the input at nearly unity gain, about 46 of 62 uV.
     - serious
     - k1 = 0.12, OTA2 at twice OTA1's impedance, OTA1's PMOS sources at L = 2 um.
     - ``noise`` bench with block shares at every corner (62 / 80 / 48 uV at tt / ss_cold / ff_hot), open; attempts in ``runs/noise.rst``.
   * - 19
     - With the summing nodes at 0.7 V the OTA input pair was 48 mV short at tt and 120 mV at ff_hot.
     - serious
     - Summing-node common mode 0.5 V and references 0.9 / 0.1 V from the stack table (``runs/stack_table.rst``), output common mode a quarter of the way from 0.75 V to VDD.
     - Own headroom rows ``ota_*_headroom`` (``stability`` bench, x1 and z at their -3 dBFS peaks of 0.30 and 0.21 V): met at tt and ss_cold, 19 to 26 mV at ff_hot, so open there.
   * - 20
     - Four devices at Vdsat near 0.13 V at ff_hot leave only about 0.3 V of window at a 0.55 V common mode.
     - serious
     - k1 = 0.12, the least the plan allows. The stack table shows 269 mV of window at ff_hot against the 300 mV that x1's -3 dBFS peak needs, so ff_hot cannot carry it with 30 mV a device.
     - Stack table and headroom rows; open at ff_hot, listed.
   * - 21
     - The gm-C's load, tail and CMFB noise is referred to y through Gm, which falls as y and z grow.
     - serious
     - Pairs linear to 5 % at the scaled peaks (Gm 0.25 mS). This doubled the gm-C's noise at y, so the row's attempts spend the power on the pairs.
     - ``noise`` bench shares, ``runs/noise.rst`` and ``runs/gmc.rst``; open.
   * - 22
     - R_leak's DC current put OTA2's summing node about 80 mV above OTA1's.
     - minor
     - Feed devices in OTA2 carry R_leak's DC current, set by a replica of the leak path in the bias, and the dummy input legs return to VSS.
     - z within 5.9 mV of x1 at ss_cold and tt and 12.7 mV at ff_hot at the swing extremes of the headroom runs, second cut (``runs/stack_table.rst``); the replica loop's phase margin (``leak_pm_deg``, 60 to 70 degrees); path-sum rows.
   * - 23
     - C1 only falls from 31 to 26 pF, so the feedthrough zero moves by the same small factor.
     - minor
     - The path sum is shown by the bench, and OTA2's dummy output leg was retuned in three recorded attempts.
     - ``paths`` bench, 16 samples at every corner: 0.35 to 0.46 dB and 4.2 to 4.8 degrees at tt and ss_cold, 0.54 dB and 5.75 degrees at ff_hot since C_in was tripled, so open there (``runs/path_sum.rst``).
   * - 24
     - The gm-C's regulated cascode loop could settle with its sources at ground and 1.9 mA.
     - serious
     - A start-up bench from a dead supply, which fails on a run that ends in the wrong state.
     - ``startup`` row at every corner: 1.44 / 1.71 / 1.36 us at tt / ss_cold / ff_hot against 2 us. On a patched copy with the trap forced the bench fails with an error line (``runs/gmc.rst``).
   * - 25
     - A 0 dBFS interferer at 4.8 MHz with a +6 dBFS one at 10 MHz raised the in-band noise by about 11 dB on the first cut.
     - serious
     - The model's sweep of causes shows that OTA1's input pair mixes the interferers into the band: with its curve made linear the rise falls from 6.1 to 0.7 dB at 4.8 MHz and from 8.6 to 0.1 dB at 10 MHz, while the pairs' curves change nothing. The input pole moves from 5.9 to about 2 MHz (C_in three times larger), so a third of the interferer reaches the summing node.
     - ``make interferer`` on transistors at tt, first and second cut (``runs/interferer.rst``): in-band noise rise of 1.3 dB (4.8 MHz, 0 dBFS) and 4.5 dB (10 MHz, +6 dBFS) on the first cut, over a floor 5 dB higher, and 2.8, 3.1 and 5.4 dB (both) on the second cut, so open. Model sweep ``causes`` (``make sweeps``).

Review of the landed second cut
-------------------------------

The landed second cut was reviewed from its netlists, benches, runs and documents, with short runs on copies of the schematic core: a DC stand-in for a DAC pulse (the pulse current forced at x1, offset nulled, then operating point, ``.ac`` and ``.noise``), the core with its DAC on a fixed decision pattern for 24 cycles, and single devices at ss and 105 C.
The plan was then revised for the third cut and reviewed once more by reading and hand calculation (findings 35 to 39).
The third cut's figures in this table are from the benches named, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Each RZ pulse drove 80 uA a side into the summing node at tt (73 at ss_cold, 88 at ff_hot), while OTA1's branches carried 106, 87 and 117 uA, so the input pair was fully steered on every pulse. In closed loop on the extracted core the summing nodes sat 42 to 50 mV apart on average during each pulse at tt. This cost the 2.5 dB of SNDR at ss_cold and made OTA1 the interferer mixer. OTA2 was asked for 40 uA plus up to 14 uA through R_leak on 53 uA.
     - serious
     - Both paths at twice the impedance, which halves the pulse, and each OTA's branch current at least 1.8 times its peak output current.
     - Own rows ``ota1_branch_ratio`` and ``ota2_branch_ratio`` (``stability`` bench): 2.64 / 2.39 / 2.67 and 3.00 / 2.71 / 3.02 at tt / ss_cold / ff_hot, against 1.39 / 1.24 / 1.47 and 1.50 / 1.31 / 1.59 on the second cut. ``sndr`` at ss_cold 55.6 dB (model). The model allows +8.75 dBFS at 5 MHz and +11.75 dBFS at 10 MHz; the transistor interferer records on the extracted core were stopped by the bench's time limit, so that item is open (``runs/interferer.rst``).
   * - 27
     - The headroom rows read a balanced OTA. With the pulse current forced and x1 at +-0.30 V the input pair kept 8.1 mV at tt and -17.7 mV at ff_hot.
     - serious
     - Headroom read between pulses and in the pulse state at both swing extremes; the worse counts.
     - ``ota_*_headroom`` rows (``stability`` bench) in both states: 30 mV or more on every device at tt, and at ss_cold in the run before the DAC's edge moved (in the clean-clone run one pulse state's operating point failed there, so ss_cold is not measured), but at ff_hot the pulse state leaves the input pair 6.2 mV, the NMOS cascode 8.1 mV, the PMOS cascode 20.6 mV and the PMOS source 17.9 mV, so open there.
   * - 28
     - Supply rejection was read between pulses only. With the pulse current forced it fell from 151, 130 and 156 dB to 26, 17 and 30 dB, with a sign that follows the bit, so supply ripple mixes with the signal.
     - serious
     - The bench reads both states. The row takes the mean transfer, and the part that changes sign with the bit has a row of its own.
     - ``psrr`` and ``psrr_mixing`` rows, 16 samples at every corner: the mean transfer reads 67.2 dB or more and the part that changes sign with the bit 46.5 dB or more on the third cut, but two samples at ss_cold are voided by a failed operating point in a null step, so both rows stay open there (``runs/pulse_state.rst``); ``make supply_tone`` (``runs/supply_tone.rst``).
   * - 29
     - The noise bench froze the DAC between pulses, the quietest state. At tt the core alone read 29.9 uV between pulses and 95.0 uV in the pulse state.
     - serious
     - ``.noise`` in both states, the duty-weighted mean of their powers, each block's share in each state.
     - ``noise`` row at every corner: 73.5 / 101.8 / 52.7 uV weighted (60.7 / 75.9 / 48.8 between pulses), open (finding 32); the known-answer test of the weighting (``tests/test_noise.py``).
   * - 30
     - OTA1's in-band loop gain T was only 1.6 to 2, so the first integrator gave 0.54 to 0.83 of its nominal gain at 100 kHz and every term after x1 reached the input about twice as strongly as budgeted.
     - serious
     - T at least 3 at every corner from the doubled impedance and OTA1's current.
     - Own row ``ota1_loop_gain`` (``stability`` bench, Tian's method at 100 kHz): 6.36 / 7.76 / 4.65 at tt / ss_cold / ff_hot, against 2.75 / 3.22 / 2.13 on the second cut.
   * - 31
     - The gm-C's noise was 3.9 times the floor of its source resistors at ss and 105 C, because each PMOS load had 7.9 times the signal Gm and each tail 4.8 times. It also took 472 of 1161 uW.
     - serious
     - Degenerated loads in place of the PMOS cascodes, DC gain kept at 40 dB or more, and less current.
     - ``noise`` shares at every corner (gm-C 42.3 uV at tt between pulses, 50.5 on the second cut); own row ``gmc_dc_gain`` (``gmc`` bench): 35.6 / 36.6 / 33.7 dB, open (finding 38).
   * - 32
     - Within 1.2 mW the noise row is out of reach: about 64 uV at ss and 105 C between pulses with every change of the plan, and 40 uV needs about 2.5 mW.
     - serious
     - None within the power row, which stands. The best figure within 1.2 mW is taken, and noise against bias current is recorded.
     - ``noise`` row, pending with its best figure; ``make noise_power`` (``runs/noise.rst``) and its curve in the datasheet.
   * - 33
     - Documents that the runs did not support: the overload cost, the causes sweep, z's level at ff_hot, the model record, stale rows of this table, and ``transistor_gear = 0`` printed for a run that used the modulator deck's own gear option.
     - minor
     - The documents follow the last run; the agreement bench reports the deck's own gear option as gear.
     - The datasheet, ``runs/model.rst``, this table and the agreement bench's ``transistor_gear`` figure, read again with the third cut's runs.
   * - 34
     - The core's own supply-rejection row ran at tt only.
     - minor
     - The row names all three corners.
     - ``core_psrr`` at every corner (``signoff/core.toml``), met in the clean-clone CI run of the third cut.
   * - 35
     - The power table did not close: the bias line was 40 uA where the netlist draws about 59 uA, and R_leak's DC feed was left out. With OTA1 at 400 uA the total came to 1302 uW.
     - serious
     - Both paths at twice the impedance, a bias line from the netlist, the gm-C given what is left, and the measured split after each change.
     - ``power`` row: 1065 uW at tt; the split by block in the README (``make power``).
   * - 36
     - T of 3.5 cannot come from 400 uA at the second cut's impedance, because T grows at most in step with current and the larger devices add to C_x1.
     - serious
     - T at least 3 from the doubled impedance, and C_LP halved with R_LP doubled where needed.
     - Own row ``ota1_loop_gain`` (finding 30). C_LP was halved and R_LP doubled as well.
   * - 37
     - The branch-current rule counted only C1's current at -6 dBFS. At -3 dBFS C1 carries 108, 99 and 119 uA at tt, ss_cold and ff_hot, and the OTA also charges C_x1 and feeds R_LP.
     - serious
     - The peak output current from a short pulse transient at -3 dBFS, forced in the pulse-state benches.
     - Own rows ``ota1_branch_ratio`` and ``ota2_branch_ratio`` (finding 26); the peak is read from the drain currents on each OTA's outputs in a 21-cycle transient at the -3 dBFS peak (``benches/peak.sp``).
   * - 38
     - Dropping the gm-C's PMOS cascodes frees about 170 mV at ff_hot, but its NMOS cascode needs 106.5 mV of it, which leaves about 63 mV for the loads' source resistors, and their noise falls by about 1.4 only.
     - serious
     - 63 mV of degeneration with L = 4 um loads.
     - The stack at ff_hot left only 25 mV for the loads' source resistors, not 63 mV. ``gmc_dc_gain`` misses by 3.4 to 6.3 dB (``runs/gmc.rst``, with a bleed attempt that reached 40 dB but cost the common-mode loop its margin); the gm-C headroom rows are met at every corner.
   * - 39
     - In the pulse state a steered pair turns a fraction I_out/I_branch of any common-mode current into differential current, so supply rejection stays short even at half the pulse current. 1 uF on VCMREF recovered only 7 to 8 dB.
     - serious
     - The common-mode current that VDD drives into x1 cut where it enters.
     - ``psrr`` and ``psrr_mixing`` rows, as finding 28. The replica and the leak amplifier read VCMREF through a 250 kHz low-pass, and VBPC is bypassed to PCD; ``make supply_tone``.

Review of the landed third cut
------------------------------

The landed third cut was reviewed from its records and spectra.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The supply-tone record, read on single DFT terms without a window, was taken for the converter's in-band floor, although the shaped noise above the band leaks into every in-band bin.
     - minor
     - The record gives the products as upper bounds and no in-band floor.
     - ``make supply_tone`` (``runs/supply_tone.rst``).
   * - 41
     - DAC pulses lag the latch's sampling by 0.8 to 1.1 ns, unmodelled, so transistors read 2 dB low.
     - serious
     - The model carries the lag. Three circuit fixes stalled transients, and less lag left tt alone (open).
     - ``make sndr_record``, ``model`` bench.
