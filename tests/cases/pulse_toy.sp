* Output current case: a toy core whose output nets are held by sources, one NMOS listed with
* drain and source swapped, one PMOS whose source side is on an output, and a device off the outputs

.subckt vouqa_core VDD VSS X1P X1N ZP ZN
XM1 X1P VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM2 VSS VBN X1N VSS sg13_lv_nmos w=2u l=1u ng=1
XM3 X1P VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XM4 X1N VBP VDD VDD sg13_lv_pmos w=6u l=1u ng=1
XM5 ZP VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM6 ZN VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=1
XM7 VDD VBP ZP VDD sg13_lv_pmos w=4u l=1u ng=1
XM8 ZN VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XM9 SPARE VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1
VBN VBN VSS 0.5
VBP VBP VSS 0.6
RSP VDD SPARE 10k
.ends vouqa_core
