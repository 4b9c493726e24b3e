Vouqa modulator, -6 dBFS tone near 300 kHz

* 64 MHz / 213: one period is 213 clock cycles, so the record holds whole periods
.param tone_freq={64e6/213}
Vip inp_src 0 sin({input_cm} 0.1 {tone_freq})
Vin inn_src 0 sin({input_cm} -0.1 {tone_freq})

.include benches/closed_loop.inc

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(inp) v(inn)

* one settling period, two measured periods
tran 0.5n 10.03u

wrdata waves.txt v(clk) v(bit) v(inp) v(inn)
.endc
.end
