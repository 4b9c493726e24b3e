Transistor SNDR records
=======================

``make sndr_record CORNER=...`` runs the whole transistor modulator (extracted core, schematics of the gm-C, latch and DAC) at -6 dBFS on bin 7 of a 1536-cycle record (291.7 kHz).
Each record settles for 256 cycles and counts 1536, and the records differ only in the tone's starting phase, spread evenly over a period.
The bench reads each record under a periodic Hann window, pools the spectra bin by bin, and sums the noise over the band's 24 bins of width (bins 1 to 23, half of bin 0 and half of bin 24, whose centre is the band edge), with the DC and tone bins filled with the mean of the other in-band bins.
The tone's three bins are the signal, and the standard error comes from the spread of the records' in-band noise.
The model runs on the same phases, settling and estimator with the parameters of its own block runs at that corner, and again on 64 phases for a figure of its own.
Devices are silent in ngspice's transient, so no thermal noise is in these figures.
Records that stop on a time step with the trapezoidal default run again with gear.

The estimator reads a little lower than the long record of the ``model`` bench.
On the model with the parameters of the earlier latch at ss_cold (loop delay 1.06 ns), 32 records of 1536 cycles after 1024 settling cycles read 53.75 +- 0.33 dB, 32 records after 64 read 53.41 +- 0.26 dB, and one 49152-cycle record of the same tone reads 53.84 dB on the ``model`` bench's estimator.
On the delayed-clock latch at ss_cold the model's 64 records read 55.20 +- 0.22 dB against 55.40 dB for the ``model`` bench's 65536-cycle record.

ss_cold, latch sampling on the clock edge
-----------------------------------------

Four records on the cells of commit 73a9f72 with this cut's benches, model and block runs (``signoff sim benches/long.toml sndr_record --corner ss_cold`` with ``VOUQA_RECORDS=4``).
Every record stopped on a time step with the trapezoidal default and ran through with gear, at 2.3 s of CPU a cycle on a loaded machine.
The block runs put the feedback DAC's pulse centroid 1.10 ns after its ideal place and the StrongARM's sampling instant 0.06 ns after the clock edge, so the model ran with a loop delay of 1.04 ns and a pulse spread of 0.11 %.

=================================== ================ =====================
source                              SNDR             records (phases)
=================================== ================ =====================
transistors                         52.65 +- 0.81 dB 4 (0, 90, 180, 270 deg)
model, same phases                  53.54 +- 0.44 dB 4
model, 64 phases                    53.21 +- 0.28 dB 64
=================================== ================ =====================

The four transistor records read 54.62, 50.86, 52.61 and 53.40 dB, and the model's on the same phases 53.68, 52.68, 53.23 and 54.86 dB.
The transistors miss 54 dB on this estimator, and the model agrees with them within 0.9 dB, inside the records' own spread.
On the ``model`` bench's 65536-cycle record at 299.8 kHz the same parameters give 54.51 dB, 55.06 dB with the spread set to zero and 56.43 dB with the loop delay set to zero as well.
A 49152-cycle model record at this bench's 291.7 kHz gives 53.84 dB, so the two tones' figures differ by about 0.7 dB besides the estimator.

tt, latch sampling on the clock edge
------------------------------------

Four records on the landed cells (commit e602fe2, ``signoff sim benches/long.toml sndr_record --corner tt`` with ``VOUQA_RECORDS=4``), all with the trapezoidal default, at 0.93 s of CPU a cycle.
The model ran with a loop delay of 0.75 ns and a pulse spread of 0.040 %.

=================================== ================ =====================
source                              SNDR             records (phases)
=================================== ================ =====================
transistors                         52.47 +- 0.27 dB 4 (0, 90, 180, 270 deg)
model, same phases                  55.41 +- 0.83 dB 4
model, 64 phases                    54.62 +- 0.27 dB 64
=================================== ================ =====================

The four transistor records read 52.93, 52.14, 51.91 and 52.99 dB, and the model's on the same phases 55.92, 53.48, 56.12 and 56.95 dB.
At tt the transistors miss 54 dB too, and they sit 2.2 dB under the model's 64 records and 2.9 dB under its records of the same phases, so the model still lacks part of what the transistors do there, and the agreement row misses.

ss_cold, StrongARM on a delayed clock
-------------------------------------

The latch of commit 69ab744 clocked the StrongARM through 13 buffers, which put its sampling instant 1.09 ns after the clock edge at ss_cold, 0.02 ns before the pulses' centroid.
The model read 55.20 +- 0.22 dB over 64 records of this bench and 55.40 dB on the ``model`` bench's record.
Every transistor record stopped on a time step with the trapezoidal default, and three of the four with gear as well, 1.3 to 2.3 ns after a rising edge, two of them while the loop left its start-up and one after 1150 cycles. The runs with gear at reltol=1e-4 were stopped before they finished.
The agreement bench's transistor run at ss_cold stopped the same way, so this latch was taken out (``doc/failures.rst``).
