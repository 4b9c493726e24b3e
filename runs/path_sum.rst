Path sum attempts
=================

The rows ``path_sum_gain`` and ``path_sum_phase`` compare the gm-C's output current with gm_a times x1 from 10 kHz to 10 MHz, with the DAC as the only excitation.
Every figure below is from the schematic.

First cut
---------

Run: ``signoff sim signoff/vouqa.toml paths`` at tt with 16 mismatch samples, and the paths bench at nominal for the other corners.

======== ================ ================
corner   gain error (dB)  phase error (deg)
======== ================ ================
tt       0.39 to 0.63     4.6 to 6.5 (16 samples)
ss_cold  0.37             3.15 (nominal)
ff_hot   1.08             10.9 (nominal)
======== ================ ================

The error sits between 3 and 10 MHz.
At 10 MHz the admittance of C1 (about 1.95 mS) is as large as the OTA transconductance, so each integrator's own error is large and the sum rests on OTA2 copying OTA1's error.
R_leak in OTA2's feedback changes that error, and OTA2's transconductance is 3.5 % (tt) to 10 % (ff_hot) below a third of OTA1's.

Attempts on the network
-----------------------

Each was run in a direct ngspice sweep of the core at nominal, with the ratio taken as (y + z)/x1 as voltages.
None was kept.

== ===================================================================== ============= ============= =============
#  change                                                                tt            ss_cold       ff_hot
== ===================================================================== ============= ============= =============
1  R_LP 10 k, C_LP halved, dummies scaled, OTA2 current +5 %             0.47 / 4.7    0.27 / 2.2    1.17 / 11.3
2  R_LP 7.5 k, 30 um dummy input bars, OTA2 current +5 %                 0.37 / 4.8    0.31 / 2.3    1.01 / 11.5
3  first-cut network, 30 um dummy input bars, OTA2 current +5 %          0.40 / 4.9    0.26 / 2.3    1.03 / 11.7
4  OTA2 PMOS source +4 % only                                            0.45 / 5.5    0.38 / 2.8    0.91 / 12.7
5  capacitor between the dummy input midpoints (image of C_in)           phase 7 to 8  not run       not run
== ===================================================================== ============= ============= =============

Figures are gain error in dB / phase error in degrees.
Attempts 1 to 3 scaled OTA2's source and tail with another finger width, which the finger-width rule of the core does not allow, so they tested the idea only.
A throw-away deck with ideal transconductors at the real gm (about 2.5 mS per input device) still left 1.5 to 3.5 degrees, so the network alone cannot reach the limit at ff_hot.
The rows stay open in ``signoff/pending``.

Second cut
----------

The second cut runs at k1 = 0.12 and fp = 1.95 MHz, with OTA2 a half-current copy of OTA1 behind every impedance doubled: R_fbc = 10 kOhm, C_c = 13.0 pF and R_leak = 6.25 kOhm, all from the 1.25 kOhm bar and the 2.17 pF unit of the first path.
R_leak carries 40 uA of DC current from z into S2, so OTA2's feed devices (XM12, XM13) supply it at z and the dummy input legs (10 bars a side) take it to VSS.
With that, z sits within 5.9 mV of x1 at ss_cold and tt and 12.7 mV at ff_hot at the swing extremes of the headroom runs (``runs/stack_table.rst``).

Each attempt below is the whole core with one change to the compensating path's loads.
Figures are the worst and best of 16 mismatch samples from the paths bench at each corner, gain error in dB / phase error in degrees.

== ====================================================== ======================= ======================= =======================
#  change                                                 tt                      ss_cold                 ff_hot
== ====================================================== ======================= ======================= =======================
1  dummy output leg 2 R_LP (6 bars) and C_LP/2 (5 units)  0.48-0.60 / 4.80-5.22   not run                 not run
2  dummy output leg 13 bars and 4 units                   0.36-0.46 / 3.32-3.62   0.36-0.46 / 3.09-3.35   0.42-0.53 / 4.26-4.55
3  dummy output leg 10 bars and 4 units (kept)            0.31-0.39 / 3.48-3.81   0.30-0.39 / 3.13-3.38   0.34-0.40 / 4.53-5.00
== ====================================================== ======================= ======================= =======================

Attempt 1 missed both rows at tt, so it was not run at the other corners.
At ss_cold, attempt 2 lost one sample (its operating point failed) and attempt 3 lost four (the offset null left x1 21 mV off zero, or the gm-C's null railed x2), so both rows read "not measured" there even though every measured sample passes.

The dummy output leg of attempts 2 and 3 came from a small admittance model of both integrators (ideal transconductors with a second pole, the real network), searched over the leg's resistor and capacitor for transconductances of 1.8 to 2.6 mS.
With gm limited to what 100 uA a side gives, the model could not get below about 0.35 dB and 3 degrees by any passive load on S2 or z.
The reason is R_leak: in OTA2 it adds a conductance across the OTA that C1 does not have, and its share of the error goes as R_leak's conductance over gm, about 13 % of OTA2's own error, at every frequency where z matters.
A dummy on S2 can match the error at low frequency (the 10-bar legs do nearly that, which is why they also set S2's level) and the output leg can trade the error between 1 and 10 MHz, but neither removes the part that scales with 1/gm.
The remaining lever is more transconductance in both OTAs, which the power budget does not leave.

On the extracted core
---------------------

With the drawn core in the vouqa configuration (``signoff run signoff/vouqa.toml``, extracted core with its fingers merged), the rows read, over 16 samples at each corner:

======== ================== ==================
corner   gain error (dB)    phase error (deg)
======== ================== ==================
tt       0.37 to 0.48       5.45 to 5.70
ss_cold  0.36 to 0.48       5.25 to 5.53
ff_hot   0.46 to 0.57       6.53 to 6.75
======== ================== ==================

The phase error is about 0.7 to 1 degree larger than on the schematic with its estimated wire loads, and now misses at every corner.
Which wiring does it: the paths bench of sample 1 at tt run by hand on the same netlist with the wiring capacitors of one pair of nets taken out (0.370 dB / 5.57 deg with all of them):

=================================== ==================
wiring taken out                    gain / phase
=================================== ==================
all of the core's                   0.352 / 4.51
on z                                0.387 / 4.17
on S2                               0.373 / 4.52
on y                                0.375 / 5.67
on S1                               0.360 / 6.07
on x1                               0.342 / 6.38
=================================== ==================

The sum rests on OTA2 copying OTA1's error at twice its impedance, so each of OTA2's nodes should carry half the capacitance of OTA1's.
The extraction gives x1 787 fF and z 500 fF (0.64 of x1), S1 500 fF and S2 337 fF (0.68 of S1), each net's wiring and plate capacitance to every other net.
So z and S2 carry about 110 fF and 90 fF more than the scaling allows; where along their tracks that capacitance sits was not split out.
Bringing them to half of x1 and S1 (shorter z and S2 tracks, or the same extra on x1 and S1) is the layout's next step for these rows; it was not tried, because the rows' three attempts are spent.

Third cut
---------

The third cut doubled the impedance of both paths and raised OTA1 to 141 uA a branch, so each integrator's own error shrank with its larger loop gain (OTA1's T from 2.75 to 6.4 at tt).
The layout now puts OTA2's resistor ends on the bars nearest the centre of the row, which brought z and S2 from 0.71 and 0.74 to 0.62 and 0.59 of the wiring capacitance of x1 and S1 in the redrawn array.
Half is still not reached, because the vertical run from the OTAs up to the MIM array is the same for both paths, and getting there needs a floorplan change.

The rows on the extracted third-cut core, over 16 samples at each corner (``signoff sim signoff/vouqa.toml paths --corner C``, commit 25481e7):

======== ================== ==================
corner   gain error (dB)    phase error (deg)
======== ================== ==================
tt       0.091 to 0.156     2.30 to 2.45
ss_cold  0.094 to 0.168     2.33 to 2.48
ff_hot   0.125 to 0.189     2.54 to 2.70
======== ================== ==================

Both rows are met at every corner with about half of their limit to spare.
