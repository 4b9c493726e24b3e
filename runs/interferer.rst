Interferer runs on transistors
==============================

``make interferer`` runs the whole transistor modulator at tt with trapezoidal integration over 256 settling and 4096 counted cycles.
A -20 dBFS wanted tone near 700 kHz (bin 45 of the counted record) runs alone, beside a 0 dBFS interferer at 4.80 MHz (bin 307), beside a +6 dBFS interferer at 10.0 MHz (bin 641), and beside both.
The bench prints the in-band noise of the record alone (10 kHz to 1 MHz, the wanted tone's bins left out), the rise of that noise with each interferer, and each interferer's level in the bitstream.
The model then runs the same stimulus with its parameters from its block runs at tt, except the record with both interferers, which its testbench cannot take.

First cut
---------

Schematic at commit 7aa0354, at that cut's bench levels (0.7 V common mode), run with this bench's code on the records alone and beside the 4.8 MHz interferer.
The 10 MHz case was run in the previous form of the bench on the same commit.

========================== ============= ===================== =====================
record                     source        in-band noise rise    interferer in BIT
========================== ============= ===================== =====================
alone                      transistors   -63.2 dBFS (floor)
alone                      model         -67.2 dBFS (floor)
4.8 MHz at 0 dBFS          transistors   1.3 dB                -6.9 dBFS
4.8 MHz at 0 dBFS          model         3.9 dB                -7.6 dBFS
10 MHz at +6 dBFS          transistors   4.5 dB                -8.5 dBFS
10 MHz at +6 dBFS          model         4.6 dB                -8.7 dBFS
========================== ============= ===================== =====================

The 4.8 MHz interferer reaches the bitstream at -6.9 dBFS, about 3 dB above an ideal loop with the same coefficients (-9.6 dBFS), and both interferers exceed the 1 dB of noise rise that the plan allows.
On transistors the floor of the record alone is 4 dB above the model's, so the transistor rise at 4.8 MHz is measured against a higher floor.

Second cut
----------

Schematic at commit 43fde0d (k1 = 0.12, fp = 1.95 MHz, input pole near 1.8 MHz from 16 C_in units), ``make interferer`` as described above, all four records.

============================== ============= ===================== =====================
record                         source        in-band noise rise    interferer in BIT
============================== ============= ===================== =====================
alone                          transistors   -68.0 dBFS (floor)
alone                          model         -67.4 dBFS (floor)
4.8 MHz at 0 dBFS              transistors   2.8 dB                -15.4 dBFS
4.8 MHz at 0 dBFS              model         3.2 dB                -15.1 dBFS
10 MHz at +6 dBFS              transistors   3.1 dB                -15.3 dBFS
10 MHz at +6 dBFS              model         1.7 dB                -19.4 dBFS
both                           transistors   5.4 dB                -15.3 and -15.6 dBFS
============================== ============= ===================== =====================

Both interferers now reach the bitstream about 7 to 9 dB lower than in the first cut, and the floor of the record alone is 5 dB lower.
In absolute terms the in-band noise beside the 4.8 MHz interferer is -65.2 dBFS against -61.9 dBFS in the first cut.
The rise is still above the 1 dB that the plan allows.

What mixes the interferers into the band
----------------------------------------

The model sweep ``causes`` (``make sweeps``) runs the -20 dBFS tone alone and beside each interferer with the circuit's curves, and again with one block's curve replaced by its slope at zero.
The same variants were first run on the parameters of commit e7068aa at tt, before C_in was enlarged (input pole at 5.9 MHz), over 65536 cycles:

================================ ============================ ============================
variant                          rise, 4.8 MHz at 0 dBFS      rise, 10 MHz at +6 dBFS
================================ ============================ ============================
circuit                          6.1 dB                       8.6 dB
OTA1's curve linear              0.7 dB                       0.1 dB
OTA2's curve linear              6.1 dB                       8.8 dB
gm pairs' curves linear          6.4 dB                       9.7 dB
================================ ============================ ============================

OTA1's input pair is the mixer.
It runs in weak inversion, compresses from about 30 mV of differential input, and the interferer's current through R_in reaches its summing node, because C1's admittance at 5 to 10 MHz (0.8 to 1.6 mS) is close to OTA1's transconductance (2.2 mS).
The gm pairs and OTA2 play no part.

With C_in three times larger (input pole near 1.8 MHz) the recorded sweep on the final parameters (``runs/sweeps/tt_causes.txt``) gives a rise of 0.7 and 1.3 dB with the circuit's curves, and the model's allowed interferer for a 1 dB rise is +0.75 dBFS at 5 MHz and +5.75 dBFS at 10 MHz (``runs/sweeps/tt_interferer.txt``), against 0 and +6 dBFS in the plan.
The transistor records above show 2.8 and 3.1 dB over their 4096 cycles.
The larger C_in changes OTA1's summing-node admittance above a few MHz, which OTA2's dummy input legs (plain resistors to VSS) do not copy, so the path sum at ff_hot grew from 0.39 dB and 5.0 degrees to 0.54 dB and 5.7 degrees.
The next change is to make OTA2's dummy input legs a copy of the input T-network at twice its impedance (two halves with a capacitor between their midpoints), or to degenerate OTA1's input pair.

On the extracted core
---------------------

``make sweeps`` at tt once the vouqa configuration simulated the drawn core (fingers merged) gives a rise of 1.1 dB at 4.8 MHz and 0.3 dB at 10 MHz with the circuit's curves, -0.4 and -0.6 dB with OTA1's curve made linear, and allows +1.75 dBFS at 5 MHz and +3.75 dBFS at 10 MHz for a 1 dB rise (``runs/sweeps/tt_causes.txt``, ``runs/sweeps/tt_interferer.txt``).
The transistor runs above (``make interferer``) were not repeated on the extracted core.

Third cut
---------

``make sweeps`` at tt on the extracted third-cut core gives a rise of 0.23 dB at 4.8 MHz and 0.14 dB at 10 MHz with the circuit's curves.
OTA1's curve made linear gives 0.72 and -0.07 dB, OTA2's 0.23 and 0.52 dB, and the gm pairs' -0.21 and -0.79 dB, so no block stands out as a mixer any more, and the changes are within the spread of the record (``runs/sweeps/tt_causes.txt``).
The model allows +8.75 dBFS at 5 MHz and +11.75 dBFS at 10 MHz for a 1 dB rise (``runs/sweeps/tt_interferer.txt``), against 0 and +6 dBFS in the plan.

``make interferer`` was started on the extracted third-cut core at commit c68583e (third-cut core and gm-C) while the machine ran the other benches of the cut.
Its four records had taken about 70 minutes of CPU each when the bench's limit of 90 minutes of wall time stopped them, so no transistor figure came of it.
The limit is now 300 minutes; the records have not been run again, and ``review_interferer`` stays in the pending list with the second cut's transistor figures.
