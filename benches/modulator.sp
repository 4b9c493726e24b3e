Vouqa modulator, DC input at 0.3 of full scale

* 0.3 of full scale is 0.12 V differential around the input common mode
Vip inp_src 0 {input_cm + 0.06}
Vin inn_src 0 {input_cm - 0.06}

.include benches/closed_loop.inc

* The trapezoidal default stopped on a time step at ss_cold after the VBP start-up was added.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(inp) v(inn) v(vdd_src) v(vrp_src) v(vrn_src) i(vdd) i(vrp) i(vrn)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.yp) v(xdut.yn) v(xdut.zp) v(xdut.zn) v(xdut.x2p) v(xdut.x2n)

* 64 settling and 256 counted cycles
tran 0.5n 5.05u

* counted window: rising edges 64 to 320
let start = 64.5 * 15.625n
let stop = 320.5 * 15.625n
meas tran supply avg v(vdd_src) from=$&start to=$&stop
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran irefp avg i(vrp) from=$&start to=$&stop
meas tran irefn avg i(vrn) from=$&start to=$&stop
meas tran vrefp avg v(vrp_src) from=$&start to=$&stop
meas tran vrefn avg v(vrn_src) from=$&start to=$&stop

* a reference that sinks current still costs its buffer that power
let power = -supply * idd + abs(vrefp * irefp) + abs(vrefn * irefn)
let power_uw = power * 1e6
echo "power_uw = $&power_uw"
let supply_ua = -idd * 1e6
echo "supply_ua = $&supply_ua"

* differential swing of each loop node
let x1 = v(xdut.xcore.x1p) - v(xdut.xcore.x1n)
let y = v(xdut.yp) - v(xdut.yn)
let z = v(xdut.zp) - v(xdut.zn)
let x2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_high max x1 from=$&start to=$&stop
meas tran x1_low min x1 from=$&start to=$&stop
meas tran y_high max y from=$&start to=$&stop
meas tran y_low min y from=$&start to=$&stop
meas tran z_high max z from=$&start to=$&stop
meas tran z_low min z from=$&start to=$&stop
meas tran x2_high max x2 from=$&start to=$&stop
meas tran x2_low min x2 from=$&start to=$&stop
let x1_peak_v = (abs(x1_high) + abs(x1_low) + abs(abs(x1_high) - abs(x1_low))) / 2
let y_peak_v = (abs(y_high) + abs(y_low) + abs(abs(y_high) - abs(y_low))) / 2
let z_peak_v = (abs(z_high) + abs(z_low) + abs(abs(z_high) - abs(z_low))) / 2
let x2_peak_v = (abs(x2_high) + abs(x2_low) + abs(abs(x2_high) - abs(x2_low))) / 2
echo "x1_peak_v = $&x1_peak_v"
echo "y_peak_v = $&y_peak_v"
echo "z_peak_v = $&z_peak_v"
echo "x2_peak_v = $&x2_peak_v"

wrdata waves.txt v(clk) v(bit) v(inp) v(inn)
.endc
.end
