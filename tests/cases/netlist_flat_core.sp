* Noise block case: a few devices of a flat vouqa_core in the extracted form, matched against
* the core's schematic: one merged input transistor of OTA1, the two bars of R_in's first half
* joined through a node of the layout's own, a shorted dummy bar and a floating tie
.subckt vouqa_core VDD VSS INP INN DACP DACN X2P X2N YP YN ZP ZN VREFP VREFN IBIAS IBGMC
XF0 xota1_dn s1p xota1_tail VSS sg13_lv_nmos w=4u l=1u ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0 m=4
X1 INP net_110_2_162_2 VSS rppd l=9.4u w=2u b=0
X11 net_110_2_162_2 xrc_mip VSS rppd l=9.4u w=2u b=0
X2 VSS VSS VSS rppd l=9.4u w=2u b=0
Cw0 INP VSS 1f
Rfloat0 net_95_2_152_8 0 1e15
.ends vouqa_core
