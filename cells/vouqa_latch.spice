* vouqa_latch: StrongARM quantizer with SR latch and falling-edge retiming
.subckt vouqa_latch VDD VSS INP INN CLK Q QB BIT

* Sampling clock
* The DAC's pulses lag CLK by their enable gates and drivers, about 0.8 ns at tt and 1.1 ns at
* ss_cold. The StrongARM samples on CLK held back by about as much through standard cells,
* which track the drivers over the corners, so each pulse still ends where x2 is sampled.
xsample1 CKD1 CLK VDD VSS sg13g2_buf_1
xsample2 CKD2 CKD1 VDD VSS sg13g2_buf_1
xsample3 CKD3 CKD2 VDD VSS sg13g2_buf_1
xsample4 CKD4 CKD3 VDD VSS sg13g2_buf_1
xsample5 CKD5 CKD4 VDD VSS sg13g2_buf_1
xsample6 CKD6 CKD5 VDD VSS sg13g2_buf_1
xsample7 CKD7 CKD6 VDD VSS sg13g2_buf_1
xsample8 CKD8 CKD7 VDD VSS sg13g2_buf_1
xsample9 CKD9 CKD8 VDD VSS sg13g2_buf_1
xsample10 CKD10 CKD9 VDD VSS sg13g2_buf_1
xsample11 CKD11 CKD10 VDD VSS sg13g2_buf_1
xsample12 CKD12 CKD11 VDD VSS sg13g2_buf_1
xsample13 CKS CKD12 VDD VSS sg13g2_buf_1
Cw_cks CKS VSS 5f                                              $ estimated wire load

* StrongARM
XMT TAIL CKS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2            $ low Vds at evaluation, fast start
XM1 DP INP TAIL VSS sg13_lv_nmos w=6u l=0.3u ng=3              $ matched pair, offset sigma about 3 mV
XM2 DN INN TAIL VSS sg13_lv_nmos w=6u l=0.3u ng=3              $ matched pair, offset sigma about 3 mV
XM3 SETB RSTB DP VSS sg13_lv_nmos w=1u l=0.13u ng=1            $ regeneration, small node cap
XM4 RSTB SETB DN VSS sg13_lv_nmos w=1u l=0.13u ng=1            $ regeneration, small node cap
XM5 SETB RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1           $ regeneration, small node cap
XM6 RSTB SETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1           $ regeneration, small node cap
XM7 SETB CKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1          $ precharge in T/2, minimum load
XM8 RSTB CKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1          $ precharge in T/2, minimum load
XM9 DP CKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1            $ precharge in T/2, clears memory
XM10 DN CKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1           $ precharge in T/2, clears memory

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
