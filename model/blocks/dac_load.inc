* DAC outputs loaded by a copy of the core's RC network, its other ports held at
* their operating levels, so R_fb and R_fbc end on the summing nodes as in the loop
Vlinp linp 0 {input_cm}
Vlinn linn 0 {input_cm}
Vlx2p lx2p 0 {x2_cm}
Vlx2n lx2n 0 {x2_cm}
Vlx1p lx1p 0 {x1_cm}
Vlx1n lx1n 0 {x1_cm}
Vls1p ls1p 0 {s1_cm}
Vls1n ls1n 0 {s1_cm}
Vlyp lyp 0 {y_cm}
Vlyn lyn 0 {y_cm}
Vlzp lzp 0 {z_cm}
Vlzn lzn 0 {z_cm}
Vls2p ls2p 0 {s2_cm}
Vls2n ls2n 0 {s2_cm}
Xload 0 linp linn dacp dacn lx2p lx2n lx1p lx1n ls1p ls1n lyp lyn lzp lzn ls2p ls2n vouqa_rc
