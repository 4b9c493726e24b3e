* vouqa_latch: StrongARM quantizer with SR latch and falling-edge retiming
.subckt vouqa_latch VDD VSS INP INN CLK Q QB BIT

* StrongARM
XMT TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2            $ low Vds at evaluation, fast start
XM1 DP INP TAIL VSS sg13_lv_nmos w=6u l=0.3u ng=3              $ matched pair, offset sigma about 3 mV
XM2 DN INN TAIL VSS sg13_lv_nmos w=6u l=0.3u ng=3              $ matched pair, offset sigma about 3 mV
XM3 SETB RSTB DP VSS sg13_lv_nmos w=1u l=0.13u ng=1            $ regeneration, small node cap
XM4 RSTB SETB DN VSS sg13_lv_nmos w=1u l=0.13u ng=1            $ regeneration, small node cap
XM5 SETB RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1           $ regeneration, small node cap
XM6 RSTB SETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1           $ regeneration, small node cap
XM7 SETB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1          $ precharge in T/2, minimum load
XM8 RSTB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1          $ precharge in T/2, minimum load
XM9 DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1            $ precharge in T/2, clears memory
XM10 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1           $ precharge in T/2, clears memory

* SR latch
* Buffers isolate SETB and RSTB from the NAND inputs, whose capacitance follows
* the held state and gave about 5 mV of hysteresis when loaded directly.
xsetbuf SETD SETB VDD VSS sg13g2_buf_1
xrstbuf RSTD RSTB VDD VSS sg13g2_buf_1
xsetq Q SETD QB VDD VSS sg13g2_nand2_1
xresetq QB RSTD Q VDD VSS sg13g2_nand2_1

* Retiming on the falling edge
xclockb CLKB CLK VDD VSS sg13g2_inv_1
xtie HIGH VDD VSS sg13g2_tiehi
xretime BIT BITB CLKB Q HIGH VDD VSS sg13g2_dfrbp_1

.ends vouqa_latch
