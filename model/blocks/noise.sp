Vouqa model block run: input-referred noise of core, gm-C and DAC frozen between pulses

.include header.spice
.include cells.spice
.include model/blocks/bench.inc

* The circuit is that of the noise bench (core, gm-C and latch load with the loop
* open at x2). Its offsets are nulled on DC sweeps here, because a search by
* single operating points costs about a second each on this circuit.

* DAC frozen with the clock high (pulse off) after a one
Vck ck 0 {vdd}
Vq qd 0 {vdd}
Vqb qbd 0 0
Xdac vdd 0 vrefp vrefn ck qd qbd dacp dacn dzp dzn vouqa_dac

* differential input around the input common mode; Vd carries the x1 null
Vcm cm 0 {input_cm}
Vd vd 0 dc 0 ac 0
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
Rip inp_src inp 50 noisy=0
Rin inn_src inn 50 noisy=0

* R_g returns to a fixed level, so the resonator loop is open
Vx2 x2ref 0 {x2_level}
Xcore vdd 0 inp inn dacp dacn x2ref x2ref yp yn zp zn vrefp vrefn ibias ibgmc vouqa_core

* y source carries the x2 null
Vyp ytp yp dc 0 ac 0
Vyn ytn yn dc 0 ac 0
Xgmc vdd 0 ytp ytn zp zn dzp dzn outp outn ibgmc vouqa_gmc
Xlatch vdd 0 outp outn 0 q qb bit vouqa_latch

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* x1 null, then x2 null on a coarse and a fine sweep
dc vd -0.005 0.005 100u
let x1 = v(xcore.x1p) - v(xcore.x1n)
meas dc x1_null when x1 = 0
set x1_null = "$&x1_null"
alter vd dc = $x1_null
dc vyp -0.04 0.04 500u
let x2 = v(outp) - v(outn)
meas dc coarse when x2 = 0
let low = coarse - 0.0005
let high = coarse + 0.0005
dc vyp $&low $&high 10u
let x2 = v(outp) - v(outn)
meas dc x2_null when x2 = 0
set x2_null = "$&x2_null"
alter vyp dc = $x2_null
op
let x1_op = v(xcore.x1p) - v(xcore.x1n)
let x2_op = v(outp) - v(outn)
echo "x1_op = $&x1_op"
echo "x2_op = $&x2_op"
if abs(x1_op) > 0.005
  echo "error: x1 stays $&x1_op V off zero after its null"
  quit 1
end
if abs(x2_op) > 0.005
  echo "error: x2 stays $&x2_op V off zero after its null"
  quit 1
end

* ngspice's own integral reads high on a rising spectrum, so only the density is
* kept. The density is in the plot before the integrated one.
noise v(outp,outn) vd dec 200 10k 1meg
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
