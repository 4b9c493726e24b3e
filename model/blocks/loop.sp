Vouqa model block run: DAC pulse timing and pulse-to-pulse spread in the closed loop

.include header.spice
.include cells.spice
.include levels.inc

* -6 dBFS at bin 7 of 1536 cycles, as the transistor SNDR record
.param tone_freq={64e6 * 7 / 1536}
Vip inp_src 0 sin({input_cm} 0.1 {tone_freq})
Vin inn_src 0 sin({input_cm} -0.1 {tone_freq})

.include benches/closed_loop.inc

* as the modulator bench: the trapezoidal default stops on a time step now and then
.option method=gear

.csparam period={period}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(xdut.dacp) v(xdut.dacn) v(xdut.dzp) v(xdut.dzn)

* 96 settling and 64 read cycles. The loop leaves its operating point with BIT stuck for about
* 40 cycles, and the pulses' areas drift for about as long again: at ss_cold the spread read from
* cycle 32 on was more than twice that read from cycle 80 on. The simulator's own time points are
* written, so the pulse edges keep their fine steps; a 50 ps step read the delay within 10 ps.
let stop = 161 * period
tran 0.5n $&stop
wrdata loop_tran.txt v(clk) v(xdut.dacp) v(xdut.dacn) v(xdut.dzp) v(xdut.dzn)
echo "period = $&period"
.endc
.end
