Second cut of the gm-C
======================

The second cut keeps the first cut's topology (two degenerated NMOS pairs with their own tails, regulated NMOS cascodes, cascoded PMOS loads, difference-difference CMFB) and changes four things.

* Each cascode regulator is split in two halves, one on the y pair's R_s midpoint and one on the z pair's, and the load replica has one input device on each of YP, YN, ZP and ZN. A y-against-z common-mode difference therefore stays common mode at x2.
* The pairs are linear to 5 % at the scaled -2 dBFS peaks (0.31 V at y, 0.28 V at z), so R_s grew from 2.0 to 5.7 kOhm and Gm fell from 0.5 to 0.25 mS. C_g and R_d follow the loop scaling for k1 = 0.12 (Gm/C_g = 1.6e7/k1 per second, R_d C_g = 35.6 ns), which keeps the zero-DAC step near 180 mV.
* The input devices are half as wide (15 um), so their Vgs is larger and the stack fits at ff_hot with 50 mV more room than at 30 um.
* The loads are a fixed part biased from a replica (117 uA) and a CMFB part (20 uA, mirrored 1:4). The replica runs at 15 uA so that VBP slews onto the load gates fast enough at power-up.

Attempts
--------

Development runs drive y and z from ideal sources at a common mode of 0.75 or 0.78 V with IBGMC at 10 uA. Noise is the gm-C alone referred to y at 1 MHz, tt, 105 C.

== ========================================================================== ==================================================================
#  change                                                                     figures
== ========================================================================== ==================================================================
0  first cut at the new levels, peaks 0.31 / 0.28 V                           compression y / z 18.0 / 14.0 % tt, 15.0 / 11.7 % ff_hot; DC gain 52.8 / 49.3 dB; 35.7 nV/rtHz; 328 uA tt
1  split regulation, R_s 3.3 k, 100 uA per side bled from VDD into CSP/CSN     y 20 % tt: the cascodes then carry less DC current than the pair's peak signal plus the zero-DAC pulse; dropped
2  rppd-degenerated loads (0.8 k) instead of the PMOS cascodes, R_s 4.2 k      y / z 5.6 / 4.3 % tt, DC gain 32 to 40 dB (leak pole near 250 kHz), 38.8 nV/rtHz with loads at 19; dropped for the gain
3  input devices at L = 0.5 um                                                y 10.1 % tt; dropped
4  cascoded loads entirely under CMFB, R_s 5.7 k                              y 3.96 / 4.43 / 3.01 % (tt / ss_cold / ff_hot), 60 nV/rtHz; CMFB phase margin 16 deg, because the 30 pF of load gates put a pole at VCMFB near 0.5 MHz; dropped
5  attempt 4 with 15 um input devices                                         ff_hot NMOS cascode headroom -61 to -11 mV, ss_cold tail headroom 89 to 60 mV
6  replica-biased fixed loads with a 1:4 CMFB part, 1 um / 2 um sense devices  the figures below
== ========================================================================== ==================================================================

Attempt 6 with ideal y and z at 0.75 V and IBGMC at 10 uA:

====================================== ======= ======= =======
Figure                                 tt      ss_cold ff_hot
====================================== ======= ======= =======
supply current (uA)                    346     305     388
DC gain (dB)                           51.7    53.6    48.4
y / z compression at 0.31 / 0.28 V (%) 3.8/3.0 2.1/1.7 2.9/2.3
headroom, input pairs (mV)             38      56      34
headroom, tails (mV)                   108     59      166
headroom, NMOS cascodes (mV)           49      110     -51
headroom, PMOS cascodes (mV)           32      84      -8
headroom, loads (mV)                   35      30      38
noise at y, 1 MHz, 105 C (nV/rtHz)     61.9    63.3    59.2
====================================== ======= ======= =======

At tt the noise splits into the loads (45 nV/rtHz), the tails of both pairs (29), the input devices (19), R_s (17), the regulation amplifiers and followers (17) and R_d (6).

Figures on the cells
--------------------

The benches with the committed core (``gmc``, ``stability``, ``startup`` and ``noise``). This core feeds the gm-C 13.4, 12.0 and 15.0 uA on IBGMC at tt, ss_cold and ff_hot instead of 10 uA, which raises every current in the gm-C by the same factor and takes 15 mV from the PMOS cascodes at tt. Its y and z sit at 0.75, 0.73 and 0.76 V.

=================================== ======= ======= =======
Figure                              tt      ss_cold ff_hot
=================================== ======= ======= =======
zero-DAC step spread (%)            1.5     0.6     10.2
zero-DAC step, x2 at -0.15 V (mV)   180     163     182
y / z compression (%)               3.8/3.0 0.0/0.6 2.9/2.3
common-mode rejection at 1 MHz (dB) 136     135     137
headroom, input pairs (mV)          40      53      35
headroom, tails (mV)                87      33      145
headroom, NMOS cascodes (mV)        54      129     -63
headroom, PMOS cascodes (mV)        17      68      -29
headroom, loads (mV)                47      37      55
DC gain (dB)                        51.3    53.2    48.2
leak pole (kHz)                     62      46      94
Gm (mS)                             0.254   0.249   0.261
CMFB phase margin (deg)             50.1    50.6    51.1
supply current (uA)                 439     347     546
start-up settling (us)              3.8     4.9     3.2
=================================== ======= ======= =======

The start-up time is that of y and z, which reach their levels 3 to 5 us after the ramp. With the first cut's core the same gm-C settles in 1.39, 2.00 and 1.01 us (tt, ss_cold, ff_hot).

The noise bench at tt and 105 C reads 60.6 uV in all, of which the gm-C is 49.9 uV (the input network 20.1, OTA2 19.9, OTA1 17.2, R_LP 7.7, DAC 4.1).

Where the limits are
--------------------

Noise and linearity trade against each other at a fixed current. The pair can only swing its peak current to about 0.6 of its tail current before it compresses by 5 %, so Gm is about 1.2 I_tail / V_peak, and everything after the pair (loads, tails through R_s/2, the regulation through the cascode-source conductance) is referred to y through that Gm. At 300 to 360 uA the gm-C alone reads about 60 nV/rtHz at y, against about 25 nV/rtHz for the 18 uV budget. Raising k1 does not help the gm-C, because its swing rises with k1 as its noise falls with it. Meeting the budget at this linearity takes about six times the current, or a less noisy load than a weak-inversion PMOS (attempt 2 shows that degeneration needs the headroom that the PMOS cascode uses).

The stack fits at tt and ss_cold but not at ff_hot. There the input Vgs is only about 0.4 V, so the pair's sources sit near 0.32 V with 166 mV of tail headroom unused, and the NMOS cascode, the swing and the PMOS side need about 120 mV more than the 1.26 V supply leaves. The gm-C would fit at every corner with y and z near 0.65 V at ff_hot, or with y and z tracking the NMOS threshold downwards with temperature.

The regulation follows the mean of the two pairs' source levels, so a y-against-z common-mode difference takes half of itself from the input headroom of the higher pair. With y at 0.85 V and z at 0.65 V (the first-cut core at the new levels) the y pair runs in triode and compresses by 12 %.

The regulated cascode loop has no second operating point in this cut: from cascode sources forced to ground, from node sets at ground and from a supply ramp, it always settles where the reference operating point is, at every corner. The start-up row therefore measures how fast y and z settle. A copy with the auxiliary amplifiers at L = 0.3 um (24 um wide), whose Vgs falls below the followers' Vsg, sits with its cascode sources at 4 mV and fails the start-up bench with an error.

With IBGMC at 10 uA
-------------------

A copy of the core with a cascode on its IBGMC mirror feeds the gm-C 10.00, 9.92 and 10.06 uA (tt, ss_cold, ff_hot), and a start-up on its VBP brings y and z up within about 1.5 us of the ramp.
At 10 uA the committed cell draws 335 uA at tt, and the modulator 1080 uW.
The freed power went into the pairs (``runs/noise.rst``, second cut): tails, input devices, loads and both cascodes are 1.2 times wider, R_s and R_d are divided by 1.2, and C_g follows the loop scaling, so Gm is 0.31 mS against 2.29 pF.

=================================== ======= ======= =======
Figure                              tt      ss_cold ff_hot
=================================== ======= ======= =======
zero-DAC step spread (%)            0.86    0.45    7.63
zero-DAC step, x2 at -0.15 V (mV)   180     163     185
y / z compression (%)               3.9/3.1 0.3/1.0 3.0/2.3
common-mode rejection at 1 MHz (dB) 135.0   134.2   136.6
headroom, input pairs (mV)          35      50      31
headroom, tails (mV)                109     47      178
headroom, NMOS cascodes (mV)        56      128     -60
headroom, PMOS cascodes (mV)        31      77      -9
headroom, loads (mV)                35      29.7    37
DC gain (dB)                        51.9    53.9    48.5
leak pole (kHz)                     54      41      83
Gm (mS)                             0.305   0.299   0.313
supply current (uA)                 395     341     450
start-up settling (us)              1.41    1.75    1.25
=================================== ======= ======= =======

The load headroom at ss_cold is 0.3 mV short of the 30 mV row.
VCP comes from a diode on a quarter of IBGMC, so it rose when IBGMC fell from 12 to 10 uA at that corner.
Moving VCP down shifts LP by about 0.8 times as much at ss_cold as at tt, so the 0.3 mV the loads need there would leave the PMOS cascodes at tt with about 0.5 mV above their row.
A VCP that tracks the loads' Vdsat over temperature, or an output common mode a few millivolts lower, would give both some margin.

Third cut of the gm-C
=====================

The PMOS cascodes are gone. Each load is a fixed part on VBP and a CMFB part on VCMFB, at L = 4 um, and both share one rppd source resistor to VDD.
Every other PMOS on VBP (replica, followers' and regulators' sources, CMFB dummies, start-up) is built from the same 10 um x 4 um fingers at 0.75 uA with its own resistor for the same drop, so the replica sets them all.
The tails run at 57 uA instead of 89 uA, and the inputs, R_s, the NMOS cascodes, C_g and R_d follow the loop scaling (Gm/C_g = 1.6e7/k1 per second at k1 = 0.12, R_d C_g = 35.6 ns).
Two more changes came out of the corners:

* VCMREF is a divider from VDD to the cascode sources (0.45 of the way up) instead of a fixed fraction of VDD. The cascode sources rise by about 0.25 V from ss_cold to ff_hot, and the output common mode has to follow them to keep the NMOS cascode out of triode at ff_hot.
* A three-device start-up pulls VBP down after the supply ramp, as in the core. The VBP gates hold about 60 pF, and without it the cascode sources sat at ground for 2 us at tt while the replica alone slewed VBP down (1.95 us settling).

Figures on the cells
--------------------

Each figure is from ``signoff sim signoff/vouqa.toml BENCH --corner X`` with the extracted second-cut core (``make pex``) and the gm-C schematic, at commit 95b8fc4.
Noise is the ``noise`` bench at 105 C, between pulses, a ``.noise`` estimate.

=================================== ======= ======= ======= ============
Figure                              tt      ss_cold ff_hot  bench
=================================== ======= ======= ======= ============
supply current (uA)                 271     226     324     startup
DC gain (dB)                        35.6    36.6    33.7    gmc
zero-DAC step spread (%)            1.31    1.27    3.33    gmc
y / z compression (%)               4.1/3.2 0.6/1.0 3.1/2.3 gmc
common-mode rejection at 1 MHz (dB) 139.7   140.1   141.1   gmc
headroom, input pairs (mV)          36.2    49.5    31.5    gmc
headroom, tails (mV)                107.1   32.6    189.3   gmc
headroom, NMOS cascodes (mV)        92.7    120.1   34.7    gmc
headroom, loads (mV)                117.7   193.1   34.5    gmc
Gm (mS)                             0.208   0.202   0.216   gmc
C_g, effective (pF)                 1.565   1.557   1.620   gmc
CMFB phase margin (deg)             65.8    61.2    72.4    stability
start-up settling (us)              1.51    1.73    1.43    startup
noise, gm-C share (uV)              53.1    71.2    38.7    noise
noise, total (uV)                   65.1    84.2    50.2    noise
=================================== ======= ======= ======= ============

Against the second cut on the same core the gm-C draws 271 instead of 395 uA at tt, and its noise share rises from 50.5 to 53.1 uV at tt and from 67.7 to 71.2 uV at ss_cold.
The ``modulator`` bench at tt reads 1007 uW in all (1161 uW in the second cut) and a ones-density error of 0.0055.
A copy with the regulators' input devices at 24 um x 0.3 um sits with its cascode sources at 5 mV and fails the start-up bench with an error.

Attempts
--------

Attempts 1 to 3 are from a development deck of the gm-C alone (ideal y and z at the core's levels, IBGMC 10 uA, latch load), the others from the benches as above.

== ================================================================================== ==================================================================
#  change                                                                             figures
== ================================================================================== ==================================================================
1  loads at L = 4 um, 1.5 uA a finger, 63 mV across R, tails at 57 uA                  DC gain 34.9 dB at tt, loads -44 mV of headroom at ff_hot
2  attempt 1 with loads at L = 8 um, same current density                              38.3 dB at tt, 33.9 dB at ff_hot; dropped for four times the gate area
3  loads at 0.75 uA a finger, 57 mV                                                    ff_hot: NMOS cascode 21.8 mV, loads 20.3 mV, spread 4.8 %
4  40 mV                                                                               ff_hot: NMOS cascode 21.9 mV, loads 38.8 mV
5  35 mV, output common mode moved down                                                ss_cold tail 22.2 mV; the common mode went the wrong way at ff_hot
6  25 mV, tails at 0.625 uA a finger, inputs 12 um, VCMREF recentred (kept)             every headroom class 32.5 mV or more at every corner
7  R_s a tenth lower, C_g and R_d trimmed (kept)                                       Gm 0.195 to 0.208 mS, y compression 3.7 to 4.1 % at tt
8  attempt 7 again, on the third-cut core                                             35.6 / 36.6 / 33.7 dB; headroom and pair figures within 0.5 mV and 0.1 % of the table above
9  bleed of 50 uA a side into the cascode sources, loads at 48 fingers                40.5 dB at tt, 38.5 dB at ff_hot
10 attempt 9 with the NMOS cascodes at L = 1.5 um                                     38.9 dB at ff_hot with loads at 23.9 mV; 41.8 dB at ss_cold
11 attempt 10 with every PMOS on VBP at L = 8 um                                      40.6 dB at ff_hot, but the loads' Vdsat rises from 0.160 to 0.184 V; dropped
12 attempt 10 with the aux amplifiers at L = 0.26 um                                  cascode sources 30 to 85 mV lower at ff_hot, input pair below Vdsat; dropped
13 bleed of 67 uA (0.63 of the input current), loads at 34 fingers, C_g trimmed       42.8 / 44.1 / 40.9 dB, but the cascodes carry 30 uA at ss_cold and y compresses 8.9 %
14 bleed of 61 uA, loads at 37 fingers                                                y compression 0.8 % at ss_cold; 39.7 dB at ff_hot, every headroom class 35.8 mV or more
15 attempt 14, 28 mV across R, cascodes at L = 2.25 um, loads at 41 fingers (46d6754) 41.9 / 43.1 / 40.2 dB, every other gmc row met; CMFB phase margin 32.7 / 32.6 / 34.5 deg
16 attempt 15 with the CMFB mirror diode doubled                                      CMFB phase margin 60.8 deg at tt, but the output common mode moves about 25 mV a load finger
== ================================================================================== ==================================================================

Attempts 8, 13 and 15 are from ``signoff sim signoff/vouqa.toml gmc --corner X`` (and ``stability`` for the phase margins) with the extracted third-cut core.
The others are from a development deck made of the open-loop part, the headroom search and the pair sweeps of the ``gmc`` bench, run by ngspice on the same extracted core, and attempt 16 from a copy of the ``stability`` deck with the gm-C cell edited.
Figures with three values are at tt / ss_cold / ff_hot.
On the third-cut core the kept cell draws 270.9 uA at tt and settles in 1.11 us (``startup``).

Where the limits are
--------------------

The stack at ff_hot sets everything. There the core puts y and z at 0.78 and 0.77 V, the inputs' Vgs is small, and the cascode sources sit at 0.55 V, while the tails keep 190 mV they cannot use.
Above the cascode sources the NMOS cascode, the 0.3 V of output swing and the loads each need their Vdsat plus 30 mV, and the L = 4 um loads in weak inversion need about 0.16 V.
That leaves 25 mV for the source resistors, not the 63 mV that dropping the PMOS cascodes was expected to free.
At ss_cold the tails are the tight class instead (32.6 mV), and any change of the inputs' Vgs moves ff_hot's stack by about 1.3 times as much the other way.

With 25 mV across R, gm R is 0.35 to 0.5, so the loads' noise current falls by only about a tenth, and their output resistance rises by about 1.4.
The pair's Gm per load current is fixed by the 5 % linearity at 0.31 V, so the DC gain is about 2 per volt times the loads' Early voltage times 1 + gm R, and at L = 4 um that is 34 to 37 dB.
40 dB at ff_hot needs about 2.2 times the output resistance, which longer loads give only at several times the gate area and drain capacitance (most of C_g is already device capacitance, 1.2 of 1.56 pF).
The noise follows the current: every term is referred to y through Gm, which fell with the tails from 0.305 to 0.208 mS, while the loads' and tails' noise currents fell only with the square root of their current.

Bleed at the cascode sources
----------------------------

The DC gain is Gm times the output resistance, and with the pairs' Gm fixed by their linearity the output resistance is set by the current the loads carry.
Attempts 9 to 16 therefore feed part of the input current from VDD straight into the cascode sources, through PMOS bleed sources with 0.25 V of degeneration, where the stack has room to spare.
The loads then carry only the rest, so their output resistance rises in proportion, and their noise current falls while the degenerated bleed adds little.
With 0.57 of the input current in the bleed (attempt 15) the gain is 41.9 / 43.1 / 40.2 dB, and the supply current is 276.7 uA at tt (``startup``, settling in 1.03 us), because the bleed's own reference takes 5 uA.
The zero-DAC step at tt is 172.5 mV against 186.1 mV for the third cut, with C_g at 1.59 pF, so R_d would need a trim as well.
The noise, modulator and start-up benches at ss_cold and ff_hot were not run on it.

Two limits came out of the corners.
The cascodes carry what the bleed leaves, which is 35 uA at ss_cold, where IBGMC and the tails are lowest, while the y peak moves each side's input current by 31 uA.
At 30 uA (attempt 13) the cascode cuts off near the y peak and the pair compresses by 8.9 %, so the bleed cannot go further.
The CMFB loop then loses its phase margin, 32.7 deg at tt against 65.8 deg for the third cut in the same deck, at nearly the same crossover (2.6 against 2.3 MHz).
Moving the cascodes back to L = 1.5 um or 0.75 um leaves it at 33 deg, so the cascodes are not the cause.
Halving the CMFB loop gain (attempt 16) brings the margin back to 61 deg, but it also halves the CMFB part's reach, and the output common mode at ff_hot then moves about 25 mV a load finger.
At 47 and 52 fingers the outputs and cascode sources settle near 0.29 V at the centre or at the -0.3 V extreme, a second state that the start-up bench would also have to rule out.

The branch therefore keeps the third-cut gm-C, and ``gmc_dc_gain`` stays pending.
The bleed is the way on, once the CMFB loop has been compensated for the higher output resistance and its second state has been ruled out at every corner.
