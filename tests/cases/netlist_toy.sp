* Netlist matching case: a small core as a schematic (toy_core) and as a flat extraction
* (toy_flat) with its devices numbered anew, a finger split in two, a resistor's bars joined
* through a node of the layout's own, a shorted dummy bar, a wire capacitor and a floating tie

.subckt toy_amp VSS IN OUT
XM1 D IN TAIL VSS sg13_lv_nmos w=8u l=1u ng=2
XM2 OUT VB D VSS sg13_lv_nmos w=8u l=1u ng=2
.ends toy_amp

.subckt toy_net VSS INP S1 S2
XR1 INP R_1 VSS rppd w=2u l=9.4u
XR2 R_1 S1 VSS rppd w=2u l=9.4u
XR3 INP S2 VSS rppd w=2u l=9.4u
XC1 S1 S2 cap_cmim w=38u l=38u
.ends toy_net

.subckt toy_core VSS INP S2
xamp VSS S1 S2 toy_amp
xnet VSS INP S1 S2 toy_net
.ends toy_core

.subckt toy_flat VSS INP S2
X3 xamp_tail s1 xamp_d VSS sg13_lv_nmos w=4u l=1u
X4 xamp_d s1 xamp_tail VSS sg13_lv_nmos w=4u l=1u
X5 S2 xamp_vb xamp_d VSS sg13_lv_nmos w=8u l=1u m=2
X7 INP net_1_2_3 VSS rppd l=9.4u w=2u b=0
X8 net_1_2_3 s1 VSS rppd l=9.4u w=2u b=0
X6 INP S2 VSS rppd l=9.4u w=2u b=0
X9 s1 S2 cap_cmim l=38u w=38u
X10 VSS VSS VSS rppd l=9.4u w=2u b=0
Cw0 s1 VSS 1f
Rfloat0 net_9_9_9 0 1e15
.ends toy_flat
