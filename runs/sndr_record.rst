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

StrongARM on the DAC's short
----------------------------

This attempt clocked the StrongARM by a buffered copy of the DAC's short gate (SHORT through a sg13g2_buf_2), so that it sampled x2 only once every pulse switch was open, and it retimed BIT on that copy's falling edge.
The record bench's block runs (``signoff sim benches/long.toml sndr_record`` on that netlist) put the sampling instant 0.87 ns (tt) and 1.20 ns (ss_cold) after the clock edge against pulse centroids 0.80 and 1.12 ns late, so the loop delay fell to -0.07 and -0.08 ns, and the pulse spread to 0.032 and 0.080 %.
On those parameter files the model bench's -6 dBFS record (its 65536 cycles, tone and estimator, run outside the bench) read 56.65 dB at tt and 55.91 dB at ss_cold, and this bench's 64 model records 55.40 and 54.99 dB.

The transistor records did not run through.
At tt all four stopped on a time step with the trapezoidal default (1.9 to 24.0 us in) and two of them with gear as well (2.9 and 8.3 us), and at ss_cold all four stopped with the trapezoidal default and two with gear (0.8 and 5.1 us), 0.95 to 2.1 ns after the bench's source clock edge, within about 1 ns of the StrongARM's start of evaluation, while the short was closing.
The runs with gear at reltol=1e-4 were stopped before they finished, and the latch's block run at tt stopped on a time step in a threshold trial as well.

Faster DAC drivers
------------------

This attempt kept the StrongARM on the clock and moved the pulses instead.
A NAND sized for the 85 um of PMOS switch gate drove it directly, the NMOS drive followed one inverter later, one buffer instead of four held back the falling input, and the short's NMOS half became a series pair gated by the enables and the NMOS drives, so that it closed one gate after the drives fell.
The record bench's block runs put the pulse centroids 0.55 ns (tt) and 0.77 ns (ss_cold) late against 0.80 and 1.12 ns before, so the loop delay fell to 0.51 and 0.71 ns, and the spread to 0.030 and 0.053 %.
The model bench's -6 dBFS record, run the same way, read 55.76 and 55.44 dB on those parameter files, and this bench's 64 model records 54.71 and 54.88 dB.

=================================== ================ =====================
source, tt                          SNDR             records (phases)
=================================== ================ =====================
transistors                         52.14 dB         3 (0, 90, 180 deg)
model, same phases                  55.33 dB         3
model, 64 phases                    54.71 +- 0.26 dB 64
=================================== ================ =====================

The three tt records read 51.06, 51.32 and 55.09 dB, so a third less lag left the transistors where the landed cells put them (52.47 dB).
The fourth tt record stopped on a time step with the trapezoidal default after 19.4 us, and its run with gear was stopped.
At ss_cold three of the four trapezoidal runs stopped on a time step, and so did all three runs with gear that followed (0.46, 2.6 and 2.9 us in), where the landed cells run through with gear.
One of them ran through with gear at reltol=1e-4 and the other two were stopped, so two records stand at ss_cold (90 and 180 degrees).
They read 50.97 and 53.66 dB, 52.11 dB pooled, against 54.03 dB for the model on the same phases, where the landed cells' records of those phases read 50.86 and 52.61 dB.
Every stop fell 0.9 to 1.4 ns after the source clock edge, while the short closed, and in the one that was dumped the SR latch's Q was falling at the same time.
The cells went back to the landed drivers.

What the tt records miss
------------------------

The pooled spectra of the four tt records on the landed cells, read under this bench's window, hold more of the tone's harmonics than the model's.
The third harmonic (bins 20 to 22, 875 kHz) reads -56.7 dBc on transistors against -58.7 dBc over the model's 64 records, the second (bins 13 to 15) -66.4 against -71.1 dBc, and the floor near the band edge (bins 23 and 24) lies about 3 dB above the model's.
The third harmonic alone is 38 % of the transistors' in-band noise.
In the model the gm-C pairs' curves set most of that harmonic: with their curves made linear it falls from -61.7 to -67.5 dBc on the ``model`` bench's record (``model/run.py``'s own linearisation, run on the parameter file of the tt records).
With the curves' departure from their slope scaled by 1.5, 32 model records of this bench put the harmonic's three bins at -65.1 dB against -64.3 dB on transistors and read 54.06 dB against 55.15 dB unscaled, so a gm-C about half again as nonlinear in the loop as its DC sweeps would explain the harmonic, though not the second harmonic or the band edge.

The gm-C sets the tt shortfall
------------------------------

Two tt records on the landed cells were run again with ``vouqa_gmc`` replaced by a linear stand-in that integrates the model's own equation for x2 with the parameters of the tt block runs above.
It keeps the gm-C's bias diode, loads YP, YN, ZP and ZN with 30 fF each and DZP and DZN with R_d (22.8 kOhm) to 0.35 V, and holds its outputs' common mode at x2_cm through 0.1 mS:

.. code-block:: spice

   * values from the tt parameter file of the records above
   Bp VSS OUTP I = 2.08327e-4*(V(YP)-V(YN)) + 2.08341e-4*(V(ZP)-V(ZN))
   + - 4.30056e-5*(V(DZP)-V(DZN)) - 3.4551e-6*(V(OUTP)-V(OUTN))
   + + 1e-4*(0.769359 - (V(OUTP)+V(OUTN))/2)
   Bn VSS OUTN I = -(2.08327e-4*(V(YP)-V(YN)) + 2.08341e-4*(V(ZP)-V(ZN))
   + - 4.30056e-5*(V(DZP)-V(DZN)) - 3.4551e-6*(V(OUTP)-V(OUTN)))
   + + 1e-4*(0.769359 - (V(OUTP)+V(OUTN))/2)
   Cop OUTP VSS 2.93709p
   Con OUTN VSS 2.93709p

Here gm_a and gm_b are the slopes of the pairs' curves at zero, the output capacitance is twice c_g a side, and the zero-DAC term gives the block run's step of -0.183 V for a pulse of 0.8 V across DZP and DZN.

=================================== ================ =====================
source, tt                          SNDR             records (phases)
=================================== ================ =====================
transistors, linear gm-C stand-in   56.00 dB         2 (0, 180 deg)
transistors, stand-in with curves   55.20 dB         2 (0, 180 deg)
transistors, zero DAC at outputs    54.63 dB         2 (0, 180 deg)
transistors, landed gm-C            52.39 dB         2 (0, 180 deg)
model, same phases                  56.02 dB         2 (0, 180 deg)
=================================== ================ =====================

The stand-in's records read 55.82 and 56.19 dB, and their third harmonic -59.5 dBc.
With everything else on transistors (the extracted core, the latch, the DAC with its 0.75 ns of lag), the loop with a linear gm-C reads as the model does, so nearly all of the tt shortfall and of the model's lead comes from the gm-C's transistors.
The band-edge bins 23 and 24 read -73.0 dB with the stand-in, against -64.9 dB over the four records of the landed cells.
A second stand-in took the pairs' DC curves from the same parameter file in place of their slopes (ngspice's ``pwl`` of V(YP)-V(YN) and V(ZP)-V(ZN)).
Its records read 54.16 and 56.57 dB, 0.8 dB under the model within their own spread, with the third harmonic at -58.7 dBc and the band-edge bins at -70.0 dB.
So the pairs' DC curves, which the model carries, cost the loop under 1 dB, and the rest of the gm-C's 3.6 dB comes from what its transistors do in the loop beyond those curves.
Two DC sweeps of the tt gm-C netlist rule out its static parts, one made apart on the block run's deck with y and z swept together, and the block run's own sweep of the output.
With y swept over +-0.4 V at seven z levels from -0.3 to +0.3 V, the output current departs from the sum of the two pairs' curves by at most 0.18 uA, against about 60 uA at full swing, and the output conductance at x2 = +-0.3 V is only 6 % above its slope at zero.
What is left is dynamic.
A third run kept the gm-C's transistors but held its DZP and DZN inputs at 0.5 V, loaded the DAC's DZP and DZN with R_d to 0.35 V as before, and injected the zero DAC's current at the gm-C's outputs instead (half the stand-in's term a side, since the stand-in puts twice c_g on each output; a first run with the whole term read 44.75 dB).
Its records read 55.31 and 54.05 dB, 54.63 dB pooled, with the third harmonic at -58.6 dBc and the band-edge bins at -69.5 dB.
So most of the gm-C's excess, about 2.2 of its 2.8 dB beyond the curves, comes from the zero DAC's 35 uA steps entering through R_d at the regulated cascode sources, and the model, which takes that path as a clean step on C_g, does not carry it.
