Supply tone beside a signal
===========================

``make supply_tone`` runs the whole transistor modulator at tt with 50 mV at 1 MHz on VDD beside a -6 dBFS input at 296.9 kHz, for 256 settling and 4096 counted cycles, and reads the bitstream's spectrum on coherent bins (input on bin 19, supply on bin 64).
A supply tone that reaches x1 with a fixed sign shows up at 1 MHz, and one whose sign follows the bit mixes with the signal and shows up at 703.1 kHz (bin 45, in the band) and at 1.297 MHz (bin 83).
Each figure is the bin's amplitude referred to the input (full scale 0.4 V), and its rejection is 50 mV over that amplitude.
The record has no window, so the loop's shaped noise above the band leaks into every in-band bin. The median of the neighbouring bins is given beside each figure as that leakage, and a product near its level is not resolved.
The bitstream reader also checks that the supply carried the 50 mV it was meant to (``applied_ripple_mv``).

The deck runs on the default integration, as the tone bench does at tt, because with gear a first run had spent 70 minutes of CPU on an estimated three hours.
Each record takes about 60 to 80 minutes of CPU on a loaded machine.

====================== ================ ================= ================= =================
cut                    signal           supply, 1 MHz     product, 703 kHz  product, 1.297 MHz
====================== ================ ================= ================= =================
second cut             -6.50 dBFS       114 uV, 52.8 dB   240 uV, 46.4 dB   622 uV, 38.1 dB
(leakage, nearby bins)                  86 uV             69 uV             152 uV
third cut               -6.62 dBFS       210 uV, 47.6 dB   82 uV, 55.7 dB    203 uV, 47.8 dB
(leakage, nearby bins)                  152 uV            157 uV            311 uV
====================== ================ ================= ================= =================

The second cut's record ran on the second cut's cells and layout (commit 6f914a3) with the benches of this cut.
Its products stand three to four times above the neighbouring bins, which is the mixing that the pulse-state benches predicted: the supply reaches x1 with the sign of the bit during each pulse (psrr_mixing about 36 dB in the quasi-static estimate).

The third cut's record ran on commit 81d9def (the DAC's four-buffer edge included).
Neither product stands above the leakage in its neighbouring bins any more, so both figures are upper bounds, and the supply tone itself reads 1.4 times its neighbours.

The in-band floors that this record gave for the two cuts are withdrawn, because a rectangular window's sidelobes fall by 6 dB an octave while the shaped noise rises by 12 dB an octave, so the in-band bins hold noise from above the band and not the loop's in-band floor.
