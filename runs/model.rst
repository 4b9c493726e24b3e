Model runs
==========

Every figure on this page comes from the real-number model with the parameters of its own block runs, made in the same run on the committed schematic.
The bench and corner of each run are named with it.

Third cut, with the DAC pulses' lag
-----------------------------------

The ``model`` bench of the clean-clone CI run of commit 3ab2b78, on the same cells as below, with the model's loop delay and pulse spread from the closed-loop block run (0.75, 1.04 and 0.57 ns, 0.040, 0.110 and 0.026 %).
The STF columns come from the ``model`` bench of commit d1b7146, whose STF records run 262144 cycles, on that CI run's parameter files.

========= ======== =============== ============ ======= ======= ======= =======
corner    SNDR     STF rejection   at 10 MHz    x1 peak y peak  z peak  x2 peak
========= ======== =============== ============ ======= ======= ======= =======
tt        54.9 dB  24.1 dB         -30.4 dBFS   0.234 V 0.164 V 0.174 V 0.434 V
ss_cold   54.5 dB  27.7 dB         -34.0 dBFS   0.220 V 0.156 V 0.167 V 0.385 V
ff_hot    55.7 dB  19.7 dB         -25.9 dBFS   0.249 V 0.172 V 0.188 V 0.500 V
========= ======== =============== ============ ======= ======= ======= =======

Both rows are met at every corner, with 0.5 dB of SNDR to spare at ss_cold.
The loop delay and spread cost 1.9 dB at ss_cold against the same parameters with ideal pulses (``runs/sndr_record.rst``).
The sweeps in ``runs/sweeps`` were not made again with them.

Third cut
---------

The ``model`` bench on the extracted third-cut core (``signoff sim signoff/vouqa.toml model --corner C`` at the commit that held the DAC's four-buffer edge, each corner with its own block runs), -6 dBFS at 299.8 kHz over 65536 counted cycles after 2048 settling cycles.
The STF record carries the 10 MHz tone at -6 dBFS beside the wanted tone at -30 dBFS.

========= ======== =============== ============ ======= ======= ======= =======
corner    SNDR     STF rejection   at 10 MHz    x1 peak y peak  z peak  x2 peak
========= ======== =============== ============ ======= ======= ======= =======
tt        56.1 dB  24.3 dB         -30.6 dBFS   0.227 V 0.161 V 0.174 V 0.382 V
ss_cold   55.6 dB  27.3 dB         -33.6 dBFS   0.207 V 0.153 V 0.161 V 0.311 V
ff_hot    56.6 dB  18.6 dB         -24.8 dBFS   0.244 V 0.169 V 0.179 V 0.457 V
========= ======== =============== ============ ======= ======= ======= =======

Both rows are met at every corner.
The level sweep at tt peaks at 56.1 dB at -6 dBFS (``runs/sweeps/tt_level.txt``), an overload of 1.5 times full scale for 300 cycles costs 0.17 dB (``runs/sweeps/tt_overload.txt``), and the model allows +8.75 dBFS at 5 MHz and +11.75 dBFS at 10 MHz for a 1 dB rise of the in-band noise (``runs/sweeps/tt_interferer.txt``).
The sections below record the first cut's model runs, which led to the second cut's changes.

First cut
---------

The ``model`` bench of the first cut's CI run (``signoff run signoff/vouqa.toml``), -6 dBFS at 299.8 kHz and at 10.001 MHz, 65536 counted cycles each after 2048 settling cycles, on the model's grid of 20 points a period.

========= ======== =============== ============ ======= ======= ======= =======
corner    SNDR     STF rejection   at 10 MHz    x1 peak y peak  z peak  x2 peak
========= ======== =============== ============ ======= ======= ======= =======
tt        47.9 dB  12.9 dB         -19.3 dBFS   0.214 V 0.138 V 0.187 V 0.306 V
ss_cold   48.1 dB  16.1 dB         -22.5 dBFS   0.195 V 0.127 V 0.176 V 0.259 V
ff_hot    48.1 dB  8.9 dB          -15.3 dBFS   0.251 V 0.153 V 0.209 V 0.357 V
========= ======== =============== ============ ======= ======= ======= =======

Both rows miss: SNDR at every corner against 54 dB, and the STF rejection at ff_hot against 10 dB.

Where the SNDR goes
-------------------

The tt parameter file of the CI run's model bench was copied and edited by a short script, and the model was run on each copy with the same -6 dBFS record (Verilator, 65536 cycles, 20-point grid).

===================================================== ========
parameters                                            SNDR
===================================================== ========
as measured                                           48.0 dB
without the input noise                               48.0 dB
OTA curves replaced by their slope at zero            47.6 dB
gm-C pair curves made odd (mean of both halves)       50.7 dB
gm-C pair curves replaced by their slope at zero      57.7 dB
===================================================== ========

The copy as measured reads 48.0 dB against the bench's 47.9 dB, because its tone level was written with fewer digits and the record is chaotic in its details.
The gm-C's pairs cost about 10 dB.
Their curves compress by 3 to 5 % at the y and z peaks of a -6 dBFS tone (0.14 V and 0.19 V), which costs about 7 dB, and they are asymmetric (at 0.2 V the y pair gives 90.4 uA one way and 94.8 uA the other, and the z pair the mirror image), which costs the rest.
The asymmetry is the one-sided cascode regulation of the second design review's finding 16: the P side's regulator references the y pair's degeneration midpoint and the N side's the z pair's.
The loop hardly suppresses either, because the first integrator's gain at the second and third harmonics of a 300 kHz tone is only about 2.
The first cut's own ``gmc`` bench shows the same compression (``y_pair_range`` and ``z_pair_range``).
This is for the second cut's gm-C, which sees y and z symmetrically.

The STF rejection at ff_hot was split the same way, on copies of the ff_hot parameter file with one group of values taken from tt (on the 50-point grid, with a 0.2 V tone, so the clean copy reads 9.3 dB here against 8.3 dB in the bench at 0.2005 V on that grid: the figure moves by about 1 dB with the tone's exact level, because the loop's pattern at 10 MHz does).

============================================================ ==============
ff_hot parameters, with these from tt                        STF rejection
============================================================ ==============
none                                                         9.3 dB
the RC network (R 9 % and C 10 % low at ff_hot)              12.2 dB
the gm-C (curves, C_g, leak, zero-DAC step, x2 swing)        11.3 dB
OTA1                                                         9.1 dB
OTA2                                                         9.0 dB
============================================================ ==============

The fast RC corner moves the input pole and the low-pass up by about a fifth, which is worth about 3 dB, and the gm-C's larger zero-DAC step at ff_hot (-0.198 V against -0.180 V) about 2 dB more.

Model sweeps
------------

``make sweeps`` (``signoff sim benches/long.toml sweeps --corner tt``) writes the tables in ``runs/sweeps/``, which the datasheet's plots are made from.
The run took 4.3 minutes of CPU on the model's 20-point grid.

* SNDR against level (-60 to 0 dBFS, 300 kHz): the peak is 52.5 dB at -12 dBFS. The SNDR is 47.9 dB at -6 dBFS and 31.3 dB at 0 dBFS.
* STF against frequency (100 kHz to 30 MHz, -6 dBFS): -1.1 dB at 1.08 MHz, -12.6 dB at 9.1 MHz, -17.5 dB at 11.6 MHz.
* Allowed interferer (the level at which the in-band noise beside a -20 dBFS tone at 700 kHz rises by 1 dB, by bisection to 0.25 dB): -5.5 dBFS at 2 MHz, -4.0 at 3 MHz, -3.0 at 5 MHz, -2.3 at 7 MHz, +1.0 at 10 MHz, +3.5 at 15 MHz and +7.0 at 20 MHz. The plan wants 0 dBFS at 5 MHz and +6 dBFS at 10 MHz, so both points miss.
* Overload recovery: 1.5 of full scale for 300 cycles, then -6 dBFS. The record that follows reads 47.88 dB against 47.86 dB for a clean one, within 1 dB.

A 65536-cycle record is chaotic in its details: the same parameters on the 50-point grid that the model first had gave 48.1 dB, 13.8 dB of STF rejection and the same densities, and a level change of 0.2 % moves the 10 MHz figure by about 1 dB.

Agreement
---------

The ``agreement`` bench of the last CI run, DC at 0.3 of full scale, 64 settling and 256 counted cycles of the model and of the transistor modulator (the ``modulator`` bench's deck).

========= ============== ===================== ============
corner    model density  transistor density    difference
========= ============== ===================== ============
tt        0.6445         0.6445                0
ss_cold   0.6445         0.6445                0
ff_hot    0.6445         0.6406                0.0039
========= ============== ===================== ============

The transistor run took 9 minutes of CPU at tt with gear integration in a first trial, and 2.5 to 4.3 minutes with the trapezoidal default, which ran through at every corner.

Interferer on transistors
-------------------------

``make interferer`` (``signoff sim benches/long.toml interferer --corner tt``) runs the whole transistor modulator at tt with trapezoidal integration, 256 settling and 4096 counted cycles, with a -20 dBFS tone at 703 kHz alone and beside a +6 dBFS interferer at 10.016 MHz, and then the model on the same two records.
The two transistor runs took 43 minutes of CPU each, and the model ran on its first grid of 50 points a period.

================================================ ============ ===========
figure                                           transistors  model
================================================ ============ ===========
in-band noise beside the tone alone              -66.2 dBFS   -67.8 dBFS
in-band noise rise with the interferer           4.5 dB       4.6 dB
interferer in the bitstream                      -8.5 dBFS    -8.7 dBFS
================================================ ============ ===========

The model follows the transistors within 0.2 dB on the interferer and within 1.6 dB on the noise floor.
Both miss the plan's 1 dB of noise rise at +6 dBFS and 10 MHz.

Speed
-----

``make speed`` (``signoff sim benches/long.toml speed --corner tt``) runs the agreement bench and then the model over 65600 cycles, with the CPU time of each run counted in the same process.
On an otherwise idle machine the model took 26 us of CPU a clock cycle (Verilator, 20-point grid, with its testbench) and the transistor modulator 0.57 s (trapezoidal integration), so the model is about 22000 times faster.
The same check on the 50-point grid read 100 us a cycle, or about 5400 times faster, which is why the grid was coarsened.
