# Logic bench

The decimator is checked against the real-number model, which makes its bitstream from the bench's input voltage.
The bench samples the same bits as the decimator at every rising clock edge, and we compute each word again as a direct FIR over the last 46 bits with the sinc-cubed weights of ratio 16 (bits before reset count as zero).
The word that is valid at edge k was loaded at edge k-1 from the third integrator, which lags the bits by two more edges, so the newest bit in it is the one sampled at edge k-4.
The valid strobe must come exactly on every sixteenth edge after reset.

`bash logic/run.sh` runs everything in `build/logic` (or `$SIGNOFF_DIR`) and prints `failures` and `unknown_outputs`.
It takes about 80 s of CPU, most of it the model in Icarus and the Verilator build.
`VOUQA_MODEL=FILE` points it at another model file with the same ports.

| Case | Input | Words | Level check |
|---|---|---|---|
| dc_0p3 | 0.12 V (0.3 of full scale) | 128 | mean within 82 codes (0.02 of density) of 2662 |
| tone_m6dbfs | 0.2 V at 300.5 kHz | 128 | |
| dc_m0p7 | -0.28 V, with a reset pulse shorter than a clock period after 32 words | 32 + 64 | mean within 82 codes of 614 |
| overload_1p5 | 0.6 V | 32 | every settled word is 4096 |

Level checks skip the first four words after each reset.
Every case starts with an asynchronous reset, which is asserted and released between clock edges.

| Check | Simulator | Counted in |
|---|---|---|
| every word against the FIR, valid strobe timing, unknown bitstream | Icarus and Verilator | failures |
| words checked and signatures of all bits and words equal in both simulators | both | failures |
| outputs zero while reset is asserted, a strobe cleared at once by reset | Icarus | failures |
| output bits that are X or Z from the first reset on, sampled mid-cycle | Icarus | unknown_outputs |
| mapped netlist has flip-flops and only sg13g2_stdcell cells (typical Liberty) | Yosys | failures |

The reset test asserts reset four times: at start-up, mid-run for three cycles, while valid is high, and as a pulse shorter than a clock period.
It needs Icarus because its registers start unknown, while Verilator starts them at zero.

Verilator 5.046 truncates `$realtime` to whole nanoseconds inside a real expression, so the tone's phase comes from a step count.
