# Vouqa

Vouqa is a single-bit continuous-time sigma-delta modulator for a 1 MHz low-IF channel, clocked at 64 MHz (OSR 32), on IHP SG13G2 with sg13_lv devices at 1.2 V.
It is meant for a receiver with no channel filter ahead of the converter.
A passive RC low-pass sits behind the first integrator, and a compensating integrator driven by the DAC alone restores the loop, so the signal transfer is low-pass while the noise shaping stays that of a plain second-order loop.
Every block is hand-written SPICE on the kit's devices, and every figure below comes from ngspice.

```
 INP,INN --Rin/2--+--Rin/2--+
                  C_in      |
 DACP,DACN --R_fb ----------+--[OTA1, C1]-- x1 --R_LP--+-- y --[gm_a]--+--[C_g]--+--[StrongARM]--Q
 x2 --R_g ------------------+                          C_LP            |         |
                                                                        |    DZP,DZN --R_d (zero DAC,
 DACP,DACN --R_fbc ---------+--[OTA2, C_c || R_leak]-- z -------[gm_b]--+          into the cascode sources)
 (dummy legs on OTA2's input and output)
 Q --[SR latch]--[retime on CLK fall]-- BIT;   Q,CLK --[RZ switches]-- DACP,DACN and DZP,DZN
```

## Results

Transistor figures are from the schematic with estimated wire loads, except the core's own configuration, which simulates the extracted core.
Model figures are from the real-number model, whose every circuit value comes from block runs made in the same bench run at that corner.
Every figure in the table was made by the CI run below (`make test` on a clean clone), on the committed cells and code.
A full run leaves the whole table in `build/signoff/vouqa/spec/table.md` and `build/signoff/core/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS at 300 kHz, 1 MHz band | 56.6 dB | 53.8 dB | 57.4 dB | at least 54 dB | model | model |
| STF at 10 MHz below 300 kHz | 25.2 dB | 26.6 dB | 17.3 dB | at least 10 dB | model | model |
| Ones density, model against transistors, DC at 0.3 of full scale, 256 cycles | 0 | 0.007812 | 0.003906 | at most 0.02 | model and schematic | agreement |
| Tone gain, -6 dBFS at 300.5 kHz | -0.49 dB | | | within 0.5 dB | schematic | tone |
| Ones density error, DC at 0.3 of full scale, 256 cycles | 0.0055 | 0.0094 | 0.0016 | at most 0.02 | schematic | modulator |
| Power, supply and reference | 1159 uW | | | at most 1200 uW | schematic | modulator |
| Supply rejection at 1 MHz, input referred, worst of 16 samples | 73.8 dB | 72.3 dB | 75.3 dB | at least 45 dB | schematic | psrr |
| Supply rejection of the drawn core alone, worst of 16 samples | 68.0 dB | | | at least 45 dB | extracted layout | core_psrr |
| Path sum gain error, worst of 16 samples | 0.46 dB | 0.47 dB | 0.54 dB | at most 0.5 dB | schematic | paths |
| Path sum phase error, worst of 16 samples | 4.77 deg | 4.61 deg | 5.75 deg | at most 5 deg | schematic | paths |
| Input-referred noise at 105 C, 10 kHz to 1 MHz (.noise estimate) | 62.2 uV | 80.3 uV | 48.2 uV | at most 40 uV | schematic | noise |
| Start-up from a dead supply | 1.44 us | 1.71 us | 1.35 us | at most 2 us | schematic | startup |
| Phase margin, OTA1 differential / common mode | 104 / 124 deg | 100 / 135 deg | 113 / 114 deg | at least 45 deg | schematic | stability |
| Phase margin, OTA2 differential / common mode | 94 / 155 deg | 92 / 163 deg | 98 / 155 deg | at least 45 deg | schematic | stability |
| Phase margin, gm-C common mode / leak replica | 52 / 65 deg | 52 / 60 deg | 53 / 70 deg | at least 45 deg (leak: own row) | schematic | stability |
| OTA headroom, input pair / NMOS cascode / PMOS cascode / PMOS source / tail | 51.8 / 106.3 / 30.0 / 35.2 / 90.2 mV | 69.9 / 179.6 / 36.4 / 51.2 / 37.0 mV | 25.6 / 18.9 / 19.1 / 20.1 / 142.7 mV | at least 30 mV each (own rows) | schematic | stability |
| gm-C headroom, input / tail / NMOS cascode / PMOS cascode / load | 35.0 / 108.2 / 56.8 / 30.3 / 35.4 mV | 47.2 / 34.0 / 145.5 / 72.2 / 30.4 mV | 29.8 / 186.9 / -76.5 / -6.3 / 37.8 mV | at least 30 mV each (own rows) | schematic | gmc |
| gm-C output per volt of y-against-z common mode, below its gain | 135 dB | 135 dB | 137 dB | at least 40 dB (own row) | schematic | gmc |
| Zero-DAC step spread, x2 at -0.15 V against +0.15 V | 0.9 % | 0.5 % | 10.7 % | at most 5 % (own row) | schematic | gmc |
| y / z pair compression at their -2 dBFS peaks | 3.9 / 3.1 % | -1.7 / -0.4 % | 3.0 / 2.2 % | at most 5 % (own rows) | schematic | gmc |
| Decimator words against the bench's FIR, Icarus and Verilator | 0 failures, 0 unknown outputs | | | 0 | RTL | logic |
| Decimator setup / hold slack, slow / fast Liberty, 5 % derate | 3.26 / 0.10 ns | | | at least 0 | routed layout | flow |
| Decimator route violations | 0 | | | 0 | routed layout | flow |
| Drawn core: DRC errors, LVS, area | 0, match, 0.307 mm2 | | | 0, match | layout | core |

The missed rows and the open items are listed with their reasons in `signoff/pending`.
The noise row is an estimate from `.noise` on the frozen circuit, because ngspice has no periodic noise analysis, and it is the furthest from its limit: the gm-C alone gives about 50 uV at tt, and the other blocks add up to 39 uV at ss_cold (`runs/noise.rst`).
At ff_hot the OTA stack is 10 % short of the window that x1's -3 dBFS peak needs at k1 = 0.12 (`runs/stack_table.rst`), which is why the headroom rows miss there.
The own rows keep cases of the design reviews (`doc/design_review.rst`).

The drawn core (`signoff/core.toml`, kind analog) is DRC clean and matches its schematic, and its supply rejection on the extracted netlist is met.
The vouqa configuration still simulates the core's schematic, because the extracted core made the offset nulls sixty times slower (`signoff/pending`, `runs/layout.rst`).

Power at tt from a 128-cycle transient (`make power`, schematic):

| Core | gm-C | Latch | DAC drivers | Reference | Total |
|---|---|---|---|---|---|
| 563 uW | 471 uW | 9 uW | 31 uW | 85 uW | 1160 uW |

The last CI run on a clean clone (`bash .ci/run`, 8 cores) ended in SIGNOFF PASS for the core and SIGNOFF FAIL for vouqa on one item, the model fault, which signoff cannot show caught while the clean SNDR misses at ss_cold and which is now listed in `signoff/pending`; the run was not repeated after that. It took about 36 minutes and about 170 minutes of CPU: 59 for the core's configuration, whose 16 core_psrr samples on the extracted core take 5 to 7 minutes each, and about 110 for the vouqa configuration, of which its spec phase took 16 minutes of wall time.
A 2-core machine therefore needs about 90 minutes.
The longest single run is the `tone` bench at tt, 640 cycles of the whole transistor modulator: 8 minutes on the loaded machine.
The modulator bench now runs with gear integration at every corner, because the trapezoidal default stopped on a time step at ss_cold.

![Model spectrum](doc/spectrum.png)

![SNDR against level](doc/sndr_level.png)

![Signal transfer](doc/stf.png)

The datasheet (`doc/datasheet.rst`) has the other curves, all made by `make plots` (`doc/plots.py`) from the tone run, a paths run without mismatch at tt and the model sweeps recorded in `runs/sweeps/`.

## Blocks

| Cell | Contents |
|---|---|
| `vouqa_core` | OTA1 and OTA2 (telescopic cascode, triode-degenerated tail for common-mode control, replica bias), bias, and the RC network of both paths from one resistor unit and one capacitor unit |
| `vouqa_gmc` | two matched degenerated NMOS pairs on y and z, regulated cascodes, C_g, the zero DAC's R_d, common-mode feedback |
| `vouqa_latch` | StrongARM comparator, NAND SR latch, retiming flip-flop on the falling clock edge |
| `vouqa_dac` | return-to-zero switch sets for DACP/DACN and DZP/DZN, their drivers and reference decoupling |
| `vouqa_modulator` | the top level, which wires the four blocks |
| `vouqa_decimator` | sinc-cubed decimator by 16 in SystemVerilog (`rtl/`), closed in the kit's stock OpenROAD flow (`flow/`) |
| `vouqa_model` | real-number SystemVerilog model of the modulator (`model/`), with its block runs (`model/blocks/`, `model/extract.py`) |

| Top port | Level |
|---|---|
| VDD, VSS | 1.14 to 1.26 V |
| INP, INN | common mode 0.5 V, full scale 0.8 Vpp differential, 10 kOhm differential input resistance |
| VREFP, VREFN | 0.9 V and 0.1 V from the reference |
| IBIAS | 10 uA into the IP |
| CLK | 64 MHz, 50 % duty, 0 to VDD |
| BIT | decision of the cycle that began at the last rising edge, valid from the falling edge for one period |

Q = 1 means x2 > 0.
Both DAC pulses of decision n occupy the second half of its period, and the switches short DACP to DACN (and DZP to DZN) during the first half.

## Running it

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, python3 with NumPy, and `signoff`, the sign-off command of this machine.
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

The whole modulator converting a -6 dBFS tone at the typical corner, with its gain printed:

    make main

The tests (the measurement code's own tests, then the sign-off run of every configuration in `signoff/` at every corner):

    make test

One bench at one corner, while designing: `make paths CORNER=ss_cold` (benches: modulator, tone, paths, psrr, noise, stability, gmc, model, agreement, logic, flow).
The model sweeps of SNDR against level, STF against frequency, the allowed interferer and overload recovery: `make sweeps` (about 4 minutes of CPU), which copies its tables to `runs/sweeps/`.
The transistor modulator with a -20 dBFS tone alone and beside a 0 dBFS 4.8 MHz interferer, a +6 dBFS 10 MHz one and both, against the model on the same records: `make interferer` (four runs of about 45 minutes of CPU at tt, recorded in `runs/interferer.rst`).
The power split by block: `make power`. Each block's shortest bench at the crossed corners (slow at 105 C and 1.14 V, fast at -40 C and 1.14 V, typical with the passives at both extremes): `make crossed`.
The core's layout (klayout.db and the kit's PCells): `make layout`, which `make test` runs first.
The model's cost per cycle against the transistor modulator's: `make speed`.
The datasheet curves: `make plots`, which installs matplotlib if it is missing.

## Documents

- `doc/datasheet.rst` describes operation, the decimator and the model, the curves, and what changed from the published 1.8 V design.
- `doc/design_review.rst` is the table of review findings and the test or run that covers each.
- `doc/failures.rst` keeps every design failure with its cause and fix.
- `runs/` holds the recorded attempts on rows that are still missed, the model's runs (`runs/model.rst`) and its sweep tables.
- `logic/README.md` describes the decimator's testbench.
