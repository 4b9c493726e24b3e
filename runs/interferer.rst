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
