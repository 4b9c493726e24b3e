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

All figures are tt at 105 C, from the ``noise`` bench with the per-device spectra of a development copy (``benches/dev/core_noise.sp``).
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

Input-referred noise of the gm-C alone at y at 1 MHz, tt, 27 C (``benches/dev/gmc_noise.sp``).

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
