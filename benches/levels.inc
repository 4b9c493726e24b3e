* Bench levels: input and summing-node common mode, references, and the level R_g returns to
* when the resonator loop is open
.param input_cm=0.5 vrefp_level=0.9 vrefn_level=0.1 x2_level=0.75 bias_current=10u
