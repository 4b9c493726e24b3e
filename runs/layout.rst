Layout of the core
==================

``layout/core.py`` draws ``vouqa_core`` as one flat cell from the kit's PCells and writes ``build/layout/vouqa_core.gds``.
It is run with ``klayout -zz -r layout/core.py`` and prints the cell's size.
Every size and unit count is in the table at the top of the script, so a new cut of the schematic is followed by typing its numbers in.

The drawing
-----------

The transistors sit in one band at the bottom: OTA1, then OTA2 beside it in the same orientation, then the bias.
Every matched pair (input pair, cascodes, PMOS sources, triode tails, OTA2's feed devices) is cut into pieces of at most 36 um and placed ABBA in one row and BAAB in the next, so each input pair is common-centroid.
Each device has its gate strap below, its drain strap over the channel and its source bar above, all on Metal2, and a tie strip follows every second row.

All resistors of both paths come from one row of unit rppd bars with two dummy bars at each end.
Each resistor's P and N bars are spread evenly over the row and mirrored about its centre, so R_in, R_fb, R_LP, R_fbc, R_leak and the dummy legs share one centroid.
The long bars that are not from the unit (R_g, the reference and common-mode ladders, the leak replica) lie along x in folded chains and are packed on shelves beside the bias and above the transistors.

The capacitor array is on top.
C1, C_LP, C_c, the dummy-leg capacitors, C_in and the VBP bypass are unit MIM capacitors in a grid, each P unit a half turn from its N unit, and the two halves take turns, so every kind has its P and N centroids at the array's centre.
C_in counts as a pair whose N unit is turned over (top plate on MIN), so its 8 units of each orientation share the centroid too and both midpoints see the same bottom-plate load.
The single capacitors of the bias are paired up a half turn apart in the outer slots, any slot left over holds a spare unit with both plates on VSS, and a ring of narrow dummy strips with both plates on VSS surrounds the grid.
Each slot brings both plates out in the gap to its right, and the wires run under the array on Metal3 and Metal4.

Wiring is Metal3 drops onto Metal4 tracks.
Each block's part of a net gets its own track, and the tracks of one net are then joined.
VDD and VSS also reach two spines at the left edge.
Every port is labelled on Metal4 in the top cell.

Runs
----

``signoff extract`` was used for the match while drawing, then ``signoff run`` for DRC, LVS, extraction, the ``core_psrr`` bench and the planted fault.
The configuration ``signoff/core.toml`` includes the core's locked row (first-integrator supply rejection at 1 MHz, input referred, at least 45 dB over 16 mismatch samples).
The schematic was changing while the layout was drawn, so the runs were made on copies of it with the estimated wire loads removed.

First cut of the schematic (C1 12 units a side, OTA2 at a third of OTA1), on the layout as it was drawn then:

============================== ==========================================
DRC (kit deck)                 no error
LVS                            match
area                           0.186 mm2 (402 x 464 um)
wiring capacitance             5.29 pF in all
core_psrr, tt, 16 samples      62.3 to 78.0 dB
core_psrr, ss_cold, 16 samples 63.1 to 78.2 dB
core_psrr, ff_hot, 16 samples  62.2 to 75.2 dB
planted fault                  caught by LVS
============================== ==========================================

Second cut of the schematic as committed (C1 12 units of 38 um a side, 78 capacitors in all, OTA2 at half of OTA1 with its feed devices, new ladders and the leak replica), on the committed script:

============================== ==========================================
DRC (kit deck)                 no error
LVS                            match
area                           0.305 mm2 (439 x 695 um)
wiring capacitance             10.7 pF in all
core_psrr, tt, 16 samples      72.2 to 75.0 dB
core_psrr, ss_cold, 4 samples  71.8 to 74.8 dB
core_psrr, ff_hot, 4 samples   71.5 to 73.1 dB
planted fault                  caught by LVS
============================== ==========================================

These figures are from ``signoff run`` on a copy of the configuration whose schematic is the committed one without its estimated wire loads, and the slow and fast corners from ``signoff sim`` with 4 samples each.

Third cut of the schematic as committed (C_in from 16 units with every second one turned over, OTA2's cascodes on their own tap VBNC2 with its capacitor, XMB2 above two 40 um bars, the VCMREF ladder from 2, 6 and 3 bars, and XML7's gate brought out as VBLR), on the script as it was then:

============================== ==========================================
DRC (kit deck)                 no error
LVS                            match
area                           0.307 mm2 (439.5 x 697.5 um)
wiring capacitance             11.4 pF in all
core_psrr, tt, 16 samples      70.5 to 79.7 dB
planted fault                  caught by LVS
============================== ==========================================

The run was ``signoff run`` with ``-j 2`` on a copy of ``signoff/core.toml`` whose schematic is the committed one without its ``Cw_`` lines, and it ended in SIGNOFF PASS.
DRC took 53 s, LVS 13 s and the 16 bench runs 31 minutes on two cores, about 3.5 minutes each.
The planted fault's LVS reports that ZP lacks one MIM bottom plate and ZN has one too many.
Until the ``Cw_`` lines leave the schematic, LVS on ``signoff/core.toml`` itself fails as it did for the second cut.

Fourth cut of the schematic as committed (the replica half-circuit at an eighth of an OTA1 half, the IBGMC source with its cascode XMB7, the XMB8 to XMB10 bias for it and XMB5 and XMB6 at 16 fingers of 4 um length, and the VBP start-up XMS1 to XMS3), on the script as it stands:

============================== ==========================================
DRC (kit deck)                 no error
LVS                            match, 320 devices and 16 ports
area                           0.307 mm2 (439.6 x 697.5 um)
planted fault                  caught by LVS
============================== ==========================================

These came from ``signoff run`` with ``-j 2 --only drc,lvs`` and ``--only faults`` on the same kind of copy of the configuration, with the committed schematic less its ``Cw_`` lines.
DRC took 34 s and LVS 12 s.
The ``core_psrr`` bench and the wiring extraction were not run on this cut.
The bias block is now 123 um tall instead of 63 um, which still fits beside OTA1 (137 um), so the core grew by 0.1 um in width only.

The array now holds 90 capacitors and no spare unit, in 9 columns and 10 rows (8 or 10 columns come out larger), so its area is what the unit count needs.
The 90 units are 0.130 mm2 of MIM, or 0.143 mm2 with the dummy ring, and the array with its ring and plate wiring takes 0.176 mm2, which is 57 % of the core.
The two OTAs with their long PMOS sources take about 0.04 mm2, and the resistors and the wiring channels the rest.
The core does not fit the 0.2 mm2 budget.

The bench
---------

``benches/core_psrr.sp`` holds the core alone.
The DAC nodes are held at the input common mode through 50 Ohm, R_g returns to the open-loop x2 level, y and z each see 300 fF for the gm-C's gates, and IBGMC sees 50 kOhm for its bias diode.
The input offset is nulled first (``benches/null.ctl``) so that x1 is centred, and the figure is x1's differential response to the input over its response to VDD, both at 1 MHz.

The planted fault
-----------------

``tests/faults/layout_compensating_cap_output.patch`` gives the N half of C_c the wrong output (ZN instead of ZP) in the script's table.
The fault's copy rebuilds the layout before sign-off, and LVS fails on it.

The extracted core in the vouqa configuration
---------------------------------------------

Both configurations now include ``layout/drawn_core.toml``, which gives ``vouqa_core`` its layout and the ``extracted`` netlist ``build/layout/vouqa_core_pex.spice``, so every bench that holds the core simulates the drawn core.
The core's schematic lost its estimated wire loads and is the LVS reference as it stands.

Why the extracted core was slow, from one operating point and a 17-point DC sweep of the psrr bench's circuit at tt (ngspice by hand on the netlist that ``signoff sim`` wrote):

================================================================== ==========
netlist                                                            seconds
================================================================== ==========
schematic                                                          3.7
signoff's extraction as it is                                      574
the same with ``rshunt=1e12``                                      42
the same with ``pivtol=1e-18`` instead                             77
the same with KLU, with and without ``rshunt=1e12``                34 / 59
signoff's extraction with no capacitor and no floating tie         81
fingers merged, no ``rshunt``                                      82
fingers merged and ``rshunt=1e12``                                 5.1
================================================================== ==========

Two things added up.
Magic extracts every gate finger as a device of its own, 1552 transistors against about 60 in the schematic, and each PSP instance is evaluated on its own.
And it leaves a short piece of poly at one end of every rppd bar (185 of them) as a net held only by wiring capacitors and a 1e15 Ohm tie, which at DC leaves the matrix near singular, so that every operating point and sweep point went through gmin stepping.

``make pex`` takes signoff's extraction (``signoff extract layout/extract.toml vouqa_core``) and merges every group of fingers that share their four nets, model, w, l and diffusion areas and perimeters into one instance with m (``layout/reduce_pex.py``): 1552 fingers become 95 transistors.
PSP multiplies a finger's currents, charges and junctions by m, and the kit's mismatch draws one threshold and mobility offset per instance with its sigma divided by sqrt(m), which is what the group's fingers give on average; only the width and length offsets, 4 nm and 2 nm, become common to a group.
Resistor bars, MIM units, the ties and every wiring capacitor of 0.5 fF or more are copied unchanged.
The 3535 couplings between two signal nets under 0.5 fF (260 fF of the 11.8 pF) each become the same capacitance from both of their nets to VSS, so every net keeps its total.
That was added after the first clean-clone CI run on the extracted core took 207 minutes of CPU (49.6 minutes on 8 cores), over the 200 that a 2-core machine allows in 100 minutes: a 1.2 us stretch of the modulator bench at tt took 198 s with every coupling, 132 s with these grounded and 117 s with every coupling grounded.
On the paths bench at tt over 16 samples it moved the gain error by under 0.001 dB and the phase error by 0.01 degree (0.365 to 0.477 dB and 5.46 to 5.71 deg, against 0.365 to 0.478 dB and 5.45 to 5.70 deg), and core_psrr's worst sample from 70.30 to 70.31 dB.
The clean-clone CI run after it took 31 minutes and 139 minutes of CPU.
``rshunt=1e12`` in the configurations' ``[spice]`` options gives each node 1e-12 S to ground, which is 1e7 times the impedance of any signal node in the core.

signoff checks the reduced netlist against the schematic and against the capacitance of its own extraction (the ``pex`` check of ``signoff/core.toml``).
With it, a psrr sample takes 17 s at tt instead of over 8 minutes.
``signoff run signoff/core.toml`` on the committed script and schematic: DRC clean, LVS match, pex 11.8 pF of wiring capacitance, core_psrr 70.3 to 81.3 dB over 16 samples at tt (74 s for the 16), the planted layout fault caught by LVS, SIGNOFF PASS in about 3 minutes.

The benches that looked inside the core now read the flat netlist:

- The stability bench is a command bench (``benches/stability.py``). It cuts the core's own netlist where the schematic bench had put its probes between the subcircuits: the input pairs' gates off S1 and S2, the OTAs' output drains off X1 and Z, and the feed gates off VBL (OTA2's to one port, the replica's to another), and ``benches/stability.sp`` puts Tian's probes across each cut. It finds the headroom classes by how each transistor is connected and hands them to ``benches/headroom.ctl`` as lists. On the schematic it flattens the core first, so ``signoff sim --schematic`` still runs it.
- The noise bench's block shares name each extracted device after the schematic device it matches (``benches/netlist.py``: transistors by gate, bulk and the drain / source pair, resistors and MIM units by the named nets at the ends of their series chain). Shorted dummies and the floating ties go to an own share, ``noise_layout_uv``.
- The model's block runs take the RC network of both paths from the core's schematic for the network's own run, the OTA run's reference copy and the DAC run's load, so the model's R and C values are the drawn units and the extracted wiring stays with the OTAs.
