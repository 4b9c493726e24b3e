Vouqa modulator with a 1 MHz tone on the supply beside a -6 dBFS input

* Both tones sit on bins of the 4096-cycle record: the input on bin 19 (296.875 kHz),
* the supply on bin 64 (1 MHz), so their products fall on bins 45 and 83.
.param tone_freq={64e6*19/4096} ripple_freq={64e6*64/4096} ripple=50m
Vip inp_src 0 sin({input_cm} 0.1 {tone_freq})
Vin inn_src 0 sin({input_cm} -0.1 {tone_freq})

.include benches/closed_loop.inc

.csparam supply={vdd}
.csparam ripple_amplitude={ripple}
.csparam ripple_frequency={ripple_freq}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(inp) v(inn) v(vdd_src)
alter @vdd[sin] = [ $&supply $&ripple_amplitude $&ripple_frequency ]

* 256 settling and 4096 counted cycles
tran 0.5n 68.05u

wrdata waves.txt v(clk) v(bit) v(inp) v(inn) v(vdd_src)
.endc
.end
