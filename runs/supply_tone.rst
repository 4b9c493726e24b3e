Supply tone beside a signal
===========================

``make supply_tone`` runs the whole transistor modulator at tt with 50 mV at 1 MHz on VDD beside a -6 dBFS input at 296.9 kHz, for 256 settling and 4096 counted cycles, and reads the bitstream's spectrum on coherent bins (input on bin 19, supply on bin 64).
A supply tone that reaches x1 with a fixed sign shows up at 1 MHz, and one whose sign follows the bit mixes with the signal and shows up at 703.1 kHz (bin 45, in the band) and at 1.297 MHz (bin 83).
Each figure is the bin's amplitude referred to the input (full scale 0.4 V), and its rejection is 50 mV over that amplitude.
The loop's own shaped noise lies in the same bins, so the median of the neighbouring bins is given beside each figure; a product near that level is not resolved.
The bitstream reader also checks that the supply carried the 50 mV it was meant to (``applied_ripple_mv``).

The deck runs on the default integration, as the tone bench does at tt, because with gear a first run had spent 70 minutes of CPU on an estimated three hours.
Each record takes about 60 to 80 minutes of CPU on a loaded machine.

====================== ================ ================= ================= =================
cut                    signal           supply, 1 MHz     product, 703 kHz  product, 1.297 MHz
====================== ================ ================= ================= =================
second cut             -6.50 dBFS       114 uV, 52.8 dB   240 uV, 46.4 dB   622 uV, 38.1 dB
(nearby bins)                           86 uV             69 uV             152 uV
third cut               -6.62 dBFS       210 uV, 47.6 dB   82 uV, 55.7 dB    203 uV, 47.8 dB
(nearby bins)                           152 uV            157 uV            311 uV
====================== ================ ================= ================= =================

The second cut's record ran on the second cut's cells and layout (commit 6f914a3) with the benches of this cut.
Its products stand three to four times above the neighbouring bins, which is the mixing that the pulse-state benches predicted: the supply reaches x1 with the sign of the bit during each pulse (psrr_mixing about 36 dB in the quasi-static estimate).

The third cut's record ran on commit 81d9def (the DAC's four-buffer edge included).
Neither product stands above its neighbouring bins any more, so the mixing is below the loop's own floor there, and the supply tone itself reads 1.4 times its neighbours.

The floor is the new problem.
Summed over the in-band bins other than the tones, the third cut's record holds 818 uV rms against 370 uV on the second cut (an SNDR near 44 dB against 51 dB over this rectangular 4096-cycle record), while the model gives 56.1 dB without the supply tone.
The cause was not separated in this cut: candidates are the gm-C's DC gain of 35.6 dB, which puts C_g's leak pole near 350 kHz, inside the band, and the supply tone itself, which the second cut's record also carried.
A record without the supply tone, and one with the second cut's gm-C in the third-cut core, would tell them apart; it stands in the pending list as ``review_supply_tone``.
