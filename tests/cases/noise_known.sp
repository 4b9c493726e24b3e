Noise integration case: a resistor's noise behind a first-order low-pass at 100 kHz

* input-referred density 4kT R2 (1 + (f/100k)^2), so 75.43 uVrms from 10 kHz to 1 MHz at 27 C
V1 in 0 dc 0 ac 1
R1 in a 1k noisy=0
C1 a 0 1.5915494n
E1 b 0 a 0 1
R2 b out 10k

.control
set filetype=ascii
noise v(out) v1 dec {points} 10k 1meg 1
let ngspice_total = inoise_total
echo "ngspice_total = $&ngspice_total"
setplot previous
write noise_spectra.raw
.endc
.end
