Noise analysis of the first cut
===============================

The ``noise`` bench freezes the core, the gm-C and the DAC between pulses and runs ``.noise`` from 10 kHz to 1 MHz, input referred, with noiseless source impedances.
It is an estimate of a clocked circuit, because ngspice has no periodic noise analysis.

Results on the schematic, first cut: 62.5 uVrms at tt and 27 C, and 73 / 83 / 99 uVrms at ff_hot / tt / ss_cold at 105 C, against the limit of 40 uVrms.

Where it comes from (tt, 27 C)
------------------------------

The input-referred density is 73 nV/rtHz at 10 kHz, 33 nV/rtHz at 100 kHz and 87 nV/rtHz at 1 MHz.

* The flat part near 100 kHz is R_in and R_fb (18 nV/rtHz), OTA1's thermal noise times its noise gain of about 2 (7 nV/rtHz) and the tail of OTA1's flicker noise.
* The rise below 100 kHz is OTA1's flicker noise, about 14 uVrms over the band.
* The rise towards 1 MHz is noise that enters after the first integrator and is referred to the input by f/fu1 and the low-pass.
  The gm-C alone shows 38 nV/rtHz at y at 1 MHz (run: a ``.noise`` deck of the gm-C with its inputs behind 5 kOhm and 200 Ohm), which is worth about 32 uVrms at the input.
  The compensating path (R_fbc, R_leak, the dummy legs and OTA2) adds about 20 nV/rtHz at z.
  The first integrator reaches unity at only about 0.8 MHz instead of 1.03 MHz, which raises both by about 2 dB.

Lowering the estimate below 40 uVrms needs a quieter gm-C (loads and tails with less transconductance for their current), longer OTA1 devices for flicker noise, and more OTA1 gain near 1 MHz.
The row stays open in ``signoff/pending``.

Attempts on the core
--------------------

All figures are tt at 105 C, from the ``noise`` bench with the per-device spectra of a development copy of the bench, since removed.
The gm-C was being reworked at the same time, so attempts 1 to 9 were compared on frozen copies of it.

== ============================================================================ ========== ==========================================
#  change                                                                       noise (uV) other figures
== ============================================================================ ========== ==========================================
0  first cut                                                                    80.1       path 0.44 dB / 5.44 deg, core 441.8 uA
1  ideal 1 uF from VBP to VDD (diagnosis only)                                  69.9
2  ideal VBP isolation for one OTA at a time (diagnosis only)                   82.2, 82.5 the two OTAs' paths partly cancel
3  a fifth of each tail fixed, the rest triode (L 5 um)                         74.8       path 0.44 dB / 5.92 deg, OTA2 CM gain 5.8 dB
4  the same in OTA2 only                                                        78.0       path 6.22 deg
5  attempt 3 with L 2.5 um triode devices                                       75.2       path 6.69 deg, PMOS cascode -8.7 mV
6  first cut plus a 10 pF VBP bypass                                            78.4
7  attempt 3 plus the VBP bypass (kept)                                         69.3       ss_cold 87.3, ff_hot 61.5
8  attempt 7 plus an RC filter on VBP (389 k, 10 pF)                            1243       the resistor's noise converts too; dropped
9  attempt 7 with a smaller fixed tail                                          68.6
== ============================================================================ ========== ==========================================

The largest removable term was common-mode noise on VBP (the replica's PMOS source) turning differential, not OTA1's flicker noise, which is about 5 % of the total.
After attempt 7 the split is: gm-C 33 uV, resistor network 29, OTA2 26, OTA1 25 (mostly its PMOS sources' thermal noise), bias 24.

Attempts on the gm-C
--------------------

Input-referred noise of the gm-C alone at y at 1 MHz, tt, 27 C (a development deck, since removed).

== ============================================================================ ===========
#  change                                                                       nV/rtHz
== ============================================================================ ===========
1  second cut                                                                   37.7
2  60 um input devices (dropped: cascode margin -28 mV, 331 uA)                 35.8
3  auxiliary amplifier and follower at three times the current                  32.8
4  CMFB part of the load at 16 uA                                               32.4
5  loads and mirrors at L = 2 um                                                31.9
6  45 um inputs (dropped: ff_hot DC gain 45 dB)                                 30.6
7  auxiliary amplifier at six times the current                                 29.7
8  tails at 55 fingers, divider and cascode bias halved                         29.6
9  C_g and R_d rescaled (dropped: ff_hot DC gain 45 dB)                         30.1
10 inputs back to 30 um, tails at 56 fingers                                    31.4
11 final C_g, R_d and R_s trims (kept)                                          31.1
== ============================================================================ ===========

The gm-C's core alone (inputs, tails, R_s) is about 19 nV/rtHz, and the loads add 20 nV/rtHz.
Reaching the 22 nV/rtHz that the noise row needs from this block takes about 0.1 V more headroom at the top (degenerated loads) or much more current.

First cut, integrated to 1 %
----------------------------

The ``noise`` bench now writes ngspice's spectral plot at 50 points a decade, and ``benches/noise_split.py`` integrates it by the trapezoid rule and splits it by device.
ngspice's own inoise_total reads several percent high where the spectrum rises, and on this circuit it read 69.3 uV where the fine integral gives 61.5 uV.
The test network in ``tests/test_noise.py`` has an analytic answer (75.43 uVrms), and the bench's integration lands within 0.02 % of it.
The shares are the root-sum-square of each block's devices, and their squares add up to the total's.

First cut at 105 C, schematic, commit 7aa0354 with the bench levels of that cut (0.7 V common mode), run with this bench.
"ota2" holds OTA2 and its resistors (R_fbc, R_leak and the dummy legs), and "input" holds R_in, R_fb and R_g.

======== ===== ===== ===== ===== ===== ===== ===== =====
corner   total input ota1  ota2  gmc   bias  rlp   dac
======== ===== ===== ===== ===== ===== ===== ===== =====
tt       61.5  20.1  25.2  30.9  32.6  24.3  10.7  5.3
ss_cold  72.2  20.9  26.2  37.8  41.1  27.2  13.6  6.5
ff_hot   52.0  19.3  24.1  25.0  25.0  20.4  8.3   4.1
======== ===== ===== ===== ===== ===== ===== ===== =====

All values are uVrms, input-referred, 10 kHz to 1 MHz. The latch adds less than 0.01 uV.

Second cut
----------

The second cut's core and gm-C, with two changes to the core's bias that the gm-C needed.
The core fed the gm-C 13.4, 12.0 and 15.0 uA on IBGMC instead of 10 uA.
The error was in the NMOS mirror XMB4, not in the PMOS pair, because its drain sat 0.4 V above the diode's and this kit's NMOS gains about a third of its current over that at L = 2 um.
A cascode on XMB4 now holds its drain at the IBIAS level, and IBGMC reads 10.00, 9.92 and 10.06 uA (tt, ss_cold, ff_hot).
The replica now runs at 1/8 of an OTA1 half, and a three-device start-up pulls VBP down after the supply ramp, so the start-up bench reads 1.41, 1.75 and 1.25 us instead of 3.8, 4.9 and 3.2 us.
What is left of the start-up time is OTA1's common-mode loop, which settles x1 and y with a time constant of about 0.4 us once VBP is in place, and the gm-C's cascode sources follow y.

Every figure below is from the benches on the schematic, with the core at commit e7068aa plus the two bias changes.
Noise is the ``noise`` bench at 105 C, and the gm-C's own rows are the ``gmc`` bench.

== ======================================================================== ==========
#  change                                                                   gm-C (uA)
== ======================================================================== ==========
1  committed second cut, IBGMC at 10 uA                                     335
2  tails, input pairs, loads and cascodes 1.2 times wider, R_s and R_d      395
   divided by 1.2, C_g 1.03 pF (kept)
3  the same scaled by 1.28                                                  420
== ======================================================================== ==========

Noise in uVrms, input-referred, 10 kHz to 1 MHz:

========= ===== ===== ===== ===== ===== ===== =====
attempt   total input ota1  ota2  gmc   rlp   dac
========= ===== ===== ===== ===== ===== ===== =====
1 tt      59.3  20.1  17.2  19.9  48.5  7.7   4.1
1 ss_cold 73.4  20.6  18.1  25.4  62.2  9.9   5.6
1 ff_hot  47.3  19.3  16.1  15.2  36.5  5.9   3.2
2 tt      56.3  20.1  17.2  19.9  44.8  7.7   4.1
2 ss_cold 69.4  20.6  18.1  25.4  57.4  9.9   5.6
2 ff_hot  45.2  19.3  16.1  15.2  33.7  5.9   3.2
3 tt      55.3  20.1  17.2  19.9  43.5  7.7   4.1
3 ss_cold 68.0  20.6  18.1  25.4  55.7  9.9   5.6
3 ff_hot  44.5  19.3  16.1  15.2  32.8  5.9   3.2
========= ===== ===== ===== ===== ===== ===== =====

The bias block reads 0.0 uV in every run, and the latch less than 0.01 uV.

The other rows are below. Headroom is the least Vds - Vdsat in mV of each device class, and power is from the ``modulator`` bench at tt.

========= ========= ======== ========== ========= ========== ============ ===== ===== ========== ========== =====
attempt   SNDR (dB) STF (dB) power (uW) y / z (%) spread (%) CM rej. (dB) input tail  NMOS casc. PMOS casc. load
========= ========= ======== ========== ========= ========== ============ ===== ===== ========== ========== =====
1 tt      57.1      15.1     1080       3.8 / 3.0 0.81       134.7        37.9  105.9 53.7       33.5       35.4
1 ss_cold none      none                0.0 / 0.6 0.44       134.3        52.3  44.1  128.1      77.9       29.97
1 ff_hot  58.0      11.8                2.9 / 2.3 8.38       136.6        33.3  175.4 -65.2      -3.7       37.8
2 tt      57.3      16.5     1154       3.9 / 3.1 0.86       135.0        35.2  108.8 56.2       30.9       35.0
2 ss_cold 56.0      18.4                0.3 / 1.0 0.45       134.2        49.8  47.2  128.0      77.2       29.7
2 ff_hot  57.8      10.7                3.0 / 2.3 7.63       136.6        30.6  178.1 -60.2      -8.5       37.4
3 tt      57.3      15.2     1184       3.9 / 3.1 0.85       135.0        34.3  109.8 55.4       31.6       34.9
3 ss_cold 55.7      18.5                0.5 / 1.2 0.44       134.2        48.8  48.2  127.0      77.9       29.6
3 ff_hot  58.1      10.9                3.0 / 2.3 7.60       136.6        29.6  178.9 -60.7      -8.0       37.2
========= ========= ======== ========== ========= ========== ============ ===== ===== ========== ========== =====

The model gave no figure for attempt 1 at ss_cold, because its latch block run stopped on a time step too small at that run's x2 common mode (0.692 V), and it runs at 0.6925 V.

Attempt 2 is kept. Attempt 3 is quieter by 1.4 uV at ss_cold, but its wider input devices take the input pairs' headroom at ff_hot to 29.6 mV, below the 30 mV row, which attempt 2 keeps.
The rows at ff_hot that miss in all three (zero-DAC spread, NMOS and PMOS cascode headroom) and the load headroom at ss_cold, 0.3 mV short, miss before the scaling too.
The load headroom at ss_cold fell from 37 to 30 mV when IBGMC came down to 10 uA, because VCP is set by a diode on a quarter of IBGMC.

What limits the noise row
~~~~~~~~~~~~~~~~~~~~~~~~~

The row is missed by 29 uV at ss_cold. Without the gm-C, the other blocks add up to 39.1 uV there (input 20.6, OTA2 25.4, OTA1 18.1, R_LP 9.9, DAC 5.6), so even a noiseless gm-C would leave under 1 uV of room at ss_cold.
At tt the others add up to 34.1 uV, which leaves 20.9 uV for the gm-C against the 44.8 uV of attempt 2.

Inside the gm-C (attempt 2, tt) the loads give 32.0 uV, the tails 20.1, the input devices 15.3, R_s 11.9, the cascode regulation 13.4 and R_d 4.1.
Scaling by 1.2 lowered the loads, tails, inputs and R_s by 8 to 9 %, which is the 1 / sqrt(1.2) that the rule predicts, while the regulation stayed at 13.4 uV because its currents did not change.
The loads and tails are weak-inversion current sources, whose noise current per unit of current cannot fall without more Vdsat, and the loads keep only 30 to 37 mV of headroom and the tails 47 mV at ss_cold.
Reaching 21 uV at tt this way takes about seven times the pairs' current, near 2.5 mA, against the 46 uW left under the power limit.

On the extracted core
---------------------

``signoff run signoff/vouqa.toml`` with the drawn core (extracted, fingers merged), 105 C, uVrms input referred:

======== ======= ======= ======= ======= ======= ======= ======= ======= ========
corner   total   input   R_LP    OTA1    OTA2    gm-C    bias    DAC     layout
======== ======= ======= ======= ======= ======= ======= ======= ======= ========
tt       63.0    21.6    8.6     19.0    22.3    50.5    0.01    4.3     0.000
ss_cold  81.3    22.8    11.4    21.1    30.0    67.7    0.02    5.9     0.000
ff_hot   48.7    20.2    6.4     17.2    16.4    36.7    0.01    3.3     0.000
======== ======= ======= ======= ======= ======= ======= ======= ======= ========

Each extracted device is counted in the block of the schematic device it matches (``benches/netlist.py``); "layout" holds the shorted dummies and the extractor's ties of floating poly pieces.
Against the schematic (62.2 / 80.3 / 48.2 uV) the extraction adds under 1 uV.

Third cut: both DAC states
--------------------------

The ``noise`` bench now reads the frozen circuit between pulses and in the pulse state of each bit, with each OTA's peak output current forced at its outputs, and takes the duty-weighted mean of the powers (half between pulses, a quarter in each pulse).
Every figure here is a ``.noise`` estimate of a clocked circuit, and the pulse states are quasi-static.
The second cut read with this bench gave 86.4 / 146.0 / 228.9 uV at tt / ss_cold / ff_hot (``runs/pulse_state.rst``), against 63.0 / 81.3 / 48.7 uV between pulses alone, so the row's old figure described the quiet half of each period.

Third cut on the extracted core, 105 C, uVrms input referred, from ``signoff sim signoff/vouqa.toml noise --corner C`` at commit 25481e7 (each block's share as between pulses / in the pulse of a one / weighted; the pulse of a zero reads within 0.5 % of the one):

======= ==================== ================== ================== ================== ================== ================== =================
corner  total                input              OTA1               OTA2 path          R_LP               gm-C               bias
======= ==================== ================== ================== ================== ================== ================== =================
tt      60.7 / 84.6 / 73.5   30.9 / 31.4 / 31.1 16.8 / 18.9 / 17.9 22.9 / 24.0 / 23.5 10.6 / 10.8 / 10.7 42.3 / 53.1 / 48.0 0.0 / 47.9 / 33.7
ss_cold 75.9 / 122.7 / 101.8 33.0 / 33.9 / 33.4 18.8 / 22.0 / 20.5 30.4 / 32.6 / 31.5 14.0 / 14.3 / 14.1 56.3 / 77.2 / 67.5 0.0 / 78.6 / 55.3
ff_hot  48.8 / 56.4 / 52.7   28.8 / 29.1 / 28.9 15.0 / 16.7 / 15.9 17.0 / 17.6 / 17.3 7.9 / 8.0 / 7.9    31.1 / 34.1 / 32.7 0.0 / 22.7 / 16.0
======= ==================== ================== ================== ================== ================== ================== =================

The DAC gives 1.9 to 6.4 uV and the latch and the layout's own devices nothing measurable.

What changed between pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Between pulses the total fell from 63.0 / 81.3 / 48.7 to 60.7 / 75.9 / 48.8 uV, less than the plan's estimate.
The input resistors rose from 21.6 to 30.9 uV at tt, as doubling R_in must (sqrt(2) in voltage), and every term after x1 fell with OTA1's larger loop gain (T from 2.75 to 6.4 at tt): the gm-C from 50.5 to 42.3 uV although its current fell from 395 to 271 uA.
The gm-C's Gm fell with its current, from 0.305 to 0.208 mS, and its 25 mV of load degeneration cut the loads' noise current by only a tenth (``runs/gmc.rst``), so it stays the largest term.

The pulse state
~~~~~~~~~~~~~~~

In the pulse state the largest new term is the bias block, 47.9 uV at tt and 78.6 uV at ss_cold, where it was 0.04 uV between pulses.
A device split of the pulse of a one at ss_cold puts it on the IBGMC chain: the gm-C's diode XMB0 (39.4 uV), the core's XMB6, XMB5, XMB4 and XMB0 (31 to 33 uV each), then the gm-C's loads and tails.
That chain sets every tail current of the gm-C, a common-mode quantity that stays common mode while the gm-C is balanced.
In the pulse state the zero DAC drives its current into the cascode sources, so the two halves run at different currents and part of the tail-current noise turns differential at x2.
The cure would be a low-pass on the gm-C's tail gates (a resistor from IBGMC and a MIM capacitor), with its time constant kept well under the 2 us start-up row; it was not tried in this cut.

What limits the noise row
~~~~~~~~~~~~~~~~~~~~~~~~~

The row asks for 40 uV at every corner. At ss_cold the input resistors (33.4 uV) and OTA1 (20.5 uV) alone give 37.5 uV, so every other block together would have to stay under 14 uV.
The plan's analysis (a budget of 2.5 mW for 40 uV between pulses) stands, and the pulse state adds the bias term above.
``make noise_power`` records the estimate at ss_cold and 105 C against the power at tt with IBIAS scaled from 0.6 to 2.5 times, the devices as drawn.
Its noise half ran on the third cut with the DAC's four-buffer edge and gave, in uV (``runs/noise_bias.txt``, plotted in the datasheet):

============ ========= ============== ============ ======= ============
IBIAS        weighted  between pulses in a pulse   gm-C    bias
============ ========= ============== ============ ======= ============
0.6 times    114.4     76.8           142.9        72.2    70.7
0.8 times    108.1     76.3           132.8        70.0    63.1
1.0 times    101.6     75.9           122.3        67.4    55.0
1.25 times   94.4      75.4           110.4        64.3    45.6
1.6 times    88.4      74.8           100.4        60.6    39.2
2.0 times    79.5      74.5           84.1         56.8    23.7
============ ========= ============== ============ ======= ============

The 2.5 times point and the power half (``power_bias``, seven modulator runs at tt) were stopped unfinished, to leave the machine to the CI run, so the curve is against IBIAS, not yet against power.
Between pulses the estimate hardly moves with bias (76.8 to 74.5 uV), because the input resistors (33.4 uV) do not scale and the gm-C's Gm is set by its source resistors, not its current.
What falls is the pulse-state term of the IBGMC chain, whose noise current per unit of current falls with more current.
A 40 uV row at ss_cold therefore needs more than current: lower R_in, which the third cut doubled for the pulse's sake, and a gm-C whose noise does not grow with its linear range.
The row stays pending with its best figure, 73.5 / 101.8 / 52.7 uV (third cut, weighted).

Attempts in the third cut, at 105 C, weighted over both states where the bench had them:

== ======================================================================================== ======================
#  change                                                                                   noise tt / ss / ff (uV)
== ======================================================================================== ======================
1  second cut, read in both states                                                          86.4 / 146.0 / 228.9
2  third-cut core (paths at twice the impedance, OTA1 at 141 uA a branch, VCMREF low-pass)   not read alone
3  attempt 2 with the third-cut gm-C (degenerated loads, 271 uA)                            73.5 / 101.8 / 52.7
== ======================================================================================== ======================
