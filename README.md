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

Transistor figures hold the drawn core as extracted from its layout (signoff's extraction, wiring capacitance only, with its parallel fingers merged and its couplings under 0.5 fF grounded by `make pex`) and the schematics of the gm-C, the latch and the DAC, which are not drawn.
signoff's table calls such rows "on the schematic", because some of their blocks are schematics.
Model figures are from the real-number model, whose every circuit value comes from block runs made in the same bench run at that corner, on the same netlists.
Every figure in the table was made by the clean-clone CI run below, on the committed cells and code.
A full run leaves the whole table in `build/signoff/vouqa/spec/table.md` and `build/signoff/core/spec/table.md`.

| Figure | tt | ss_cold | ff_hot | Limit | Source | Bench |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS at 300 kHz, 1 MHz band | 54.9 dB | 54.5 dB | 55.7 dB | at least 54 dB | model | model |
| STF at 10 MHz below 300 kHz | 24.1 dB | 27.7 dB | 19.7 dB | at least 10 dB | model | model |
| Ones density, model against transistors, DC at 0.3 of full scale, 256 cycles | 0.0078 | 0.0039 | 0.0039 | at most 0.02 | model and extracted core | agreement |
| Tone gain, -6 dBFS at 300.5 kHz | -0.37 dB | | | within 0.5 dB | extracted core | tone |
| Ones density error, DC at 0.3 of full scale, 256 cycles | 0.0055 | 0.0055 | 0.0055 | at most 0.02 | extracted core | modulator |
| Power, supply and reference | 1067 uW | | | at most 1200 uW | extracted core | modulator |
| Supply rejection at 1 MHz, input referred, mean over a period, worst of 16 samples | 68.4 dB | 67.2 dB in 14 samples, 2 voided | 69.2 dB | at least 45 dB | extracted core | psrr |
| Supply transfer that changes sign with the bit, worst of 16 samples | 48.4 dB | 46.5 dB in 14 samples, 2 voided | 48.1 dB | at least 45 dB (own row) | extracted core | psrr |
| Supply rejection of the drawn core alone, worst of 16 samples | 68.6 dB | 67.4 dB | 69.6 dB | at least 45 dB | extracted core | core_psrr |
| Path sum gain error, worst of 16 samples | 0.16 dB | 0.17 dB | 0.19 dB | at most 0.5 dB | extracted core | paths |
| Path sum phase error, worst of 16 samples | 2.45 deg | 2.48 deg | 2.70 deg | at most 5 deg | extracted core | paths |
| Input-referred noise at 105 C, 10 kHz to 1 MHz, weighted over both DAC states (.noise estimate) | 73.4 uV | 101.6 uV | 52.7 uV | at most 40 uV | extracted core | noise |
| Start-up from a dead supply | 1.54 us | 1.84 us | 1.43 us | at most 2 us | extracted core | startup |
| Phase margin, OTA1 differential / common mode | 90 / 125 deg | 88 / 115 deg | 94 / 146 deg | at least 45 deg | extracted core | stability |
| Phase margin, OTA2 differential / common mode | 88 / 113 deg | 87 / 106 deg | 89 / 126 deg | at least 45 deg | extracted core | stability |
| Phase margin, gm-C common mode / leak replica | 66 / 52 deg | 61 / 47 deg | 72 / 58 deg | at least 45 deg (leak: own row) | extracted core | stability |
| Branch current over peak output current, OTA1 / OTA2 | 2.63 / 3.00 | 2.37 / 2.71 | 2.66 / 3.03 | at least 1.8 (own rows) | extracted core | stability |
| OTA1's in-band loop gain T at 100 kHz | 6.36 | 7.76 | 4.65 | at least 3 (own row) | extracted core | stability |
| OTA headroom, worse DAC state: input pair / NMOS cascode / PMOS cascode / PMOS source / tail | 32.8 / 99.3 / 30.4 / 33.3 / 90.3 mV | not measured, a pulse state's operating point failed | 6.1 / 8.0 / 20.6 / 17.9 / 142.6 mV | at least 30 mV each (own rows) | extracted core | stability |
| gm-C headroom, input / tail / NMOS cascode / load | 36.4 / 107.1 / 92.5 / 117.6 mV | 48.4 / 32.7 / 119.3 / 192.7 mV | 31.1 / 188.4 / 35.3 / 34.7 mV | at least 30 mV each (own rows) | extracted core | gmc |
| gm-C DC gain | 35.6 dB | 36.6 dB | 33.7 dB | at least 40 dB (own row) | extracted core | gmc |
| gm-C output per volt of y-against-z common mode, below its gain | 132 dB | 132 dB | 132 dB | at least 40 dB (own row) | extracted core | gmc |
| Zero-DAC step spread, x2 at -0.15 V against +0.15 V | 1.3 % | 1.2 % | 3.2 % | at most 5 % (own row) | extracted core | gmc |
| y / z pair compression at their -2 dBFS peaks | 4.1 / 3.2 % | 0.6 / 1.3 % | 3.1 / 2.3 % | at most 5 % (own rows) | extracted core | gmc |
| Decimator words against the bench's FIR, Icarus and Verilator | 0 failures, 0 unknown outputs | | | 0 | RTL | logic |
| Decimator setup / hold slack, slow / fast Liberty, 5 % derate | 3.26 / 0.10 ns | | | at least 0 | routed layout | flow |
| Decimator route violations | 0 | | | 0 | routed layout | flow |
| Drawn core: DRC errors, LVS, area | 0, match, 0.319 mm2 | | | 0, match | layout | core |

The missed rows and the open items are listed with their reasons in `signoff/pending`.
The model's SNDR carries the DAC pulses' lag behind the StrongARM's sampling instant (0.75, 1.04 and 0.57 ns at tt, ss_cold and ff_hot) and their pulse-to-pulse spread, both from a closed-loop block run, and they cost it about 1.9 dB at ss_cold.
On transistors the modulator reads 52.47 +- 0.27 dB at tt and 52.65 +- 0.81 dB at ss_cold over four records each, pooled over the tone's phase, against 55.41 and 53.54 dB for the model on the same records (`make sndr_record`, `runs/sndr_record.rst`), so the specification's SNDR is not met on transistors, the model still reads 2 to 3 dB high at tt, and both rows stand in the pending list.
Three circuit changes aimed at the lag stopped closed-loop transients on time steps and were taken out, and the one that cut the lag by a third left the tt records where they were, so at tt the lag is not what holds the transistors back. Their spectra there carry more of the tone's second and third harmonics than the model's, and with the gm-C replaced by a linear stand-in two tt records read 56.0 dB, and 55.2 dB with the pairs' DC curves in the stand-in, against 52.4 dB with the gm-C's transistors, so at tt the gm-C does more in the loop than the model carries, most of it through the zero DAC's path into its cascode sources (`runs/sndr_record.rst`).
The pulse-state figures (noise, supply rejection, headroom) are quasi-static estimates: the bench freezes the DAC in its pulse and forces each OTA's peak output current, taken from a 21-cycle transient at the -3 dBFS peak, at its outputs (`runs/pulse_state.rst`).
The noise row is an estimate from `.noise` on the frozen circuit, because ngspice has no periodic noise analysis, and it is the furthest from its limit: at ss_cold the input resistors and OTA1 alone give 37.5 uV, the gm-C 67.4 uV, and in the pulse state the IBGMC chain's current noise another 55.0 uV (`runs/noise.rst`).
At ff_hot the OTA stack is about 10 % short of the window that x1's -3 dBFS peak needs at k1 = 0.12 (`runs/stack_table.rst`), and the forced peak current takes the rest, which is why the headroom rows miss there.
The gm-C lost its PMOS cascodes to free that stack, and its DC gain fell to 34 to 37 dB (`runs/gmc.rst`).
The own rows keep cases of the design reviews (`doc/design_review.rst`).

The drawn core (`signoff/core.toml`, kind analog) is DRC clean and matches its schematic, and its supply rejection on the extracted netlist is met at every corner.
Both configurations simulate the same extracted netlist (`layout/drawn_core.toml`).
Magic gives every gate finger a device of its own, which made the sign-off benches about seven times as slow, so `make pex` merges parallel fingers into one instance each and grounds the couplings under 0.5 fF; how that was found, and how the stability and noise benches reach the flat core's loops and devices, is in `runs/layout.rst`.

Power at tt from a 128-cycle transient (`make power`, extracted core):

| Core | gm-C | Latch | DAC drivers | Reference | Total |
|---|---|---|---|---|---|
| 648 uW | 324 uW | 10 uW | 36 uW | 55 uW | 1073 uW |

The second cut drew 1162 uW (core 563, gm-C 472, reference 85): the core grew with OTA1's branches, and the gm-C without its PMOS cascodes and the halved reference current paid for it.

The last CI run on a clean clone (`bash .ci/run` with an empty HOME, 8 cores) ran on commit 0a37dbc, whose cells, benches and code are those of commit 7e10530.
The unit tests passed (145), `signoff run signoff/core.toml` ended in SIGNOFF PASS, and `signoff run signoff/vouqa.toml` ended in SIGNOFF OPEN: 31 of its 40 spec items passed, every failure is on the pending list, and all three faults were caught.
The vouqa spec phase took 28 minutes and its faults 12 minutes, and the whole run 44 minutes of wall time. The 30-minute target is missed, and a 2-core machine would need well over an hour: most of it is the 48 pulse-state psrr runs at about 3 minutes of CPU each, and each model and agreement bench adds about 10 minutes of CPU of block runs, most of it the closed-loop timing run with gear.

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
| INP, INN | common mode 0.5 V, full scale 0.8 Vpp differential, 20 kOhm differential input resistance |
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
The core's own design deck (branch and peak currents, loop gain, pulse-state supply rejection): `signoff sim benches/core_design/design.toml core --corner tt`.
The model sweeps of SNDR against level, STF against frequency, the allowed interferer and overload recovery: `make sweeps` (about 4 minutes of CPU), which copies its tables to `runs/sweeps/`.
The transistor modulator with a -20 dBFS tone alone and beside a 0 dBFS 4.8 MHz interferer, a +6 dBFS 10 MHz one and both, against the model on the same records: `make interferer` (four runs at tt, recorded in `runs/interferer.rst`; on the extracted third-cut core each took over 70 minutes of CPU).
The whole modulator at tt with 50 mV at 1 MHz on VDD beside a -6 dBFS 297 kHz input, the supply tone and its products in the bitstream over 4096 cycles, input referred: `make supply_tone` (`runs/supply_tone.rst`).
The noise estimate at ss_cold and 105 C against the power at tt, IBIAS from 0.6 to 2.5 times with the devices as drawn: `make noise_power` (`runs/noise.rst`).
The power split by block: `make power`. Each block's shortest bench at the crossed corners (slow at 105 C and 1.14 V, fast at -40 C and 1.14 V, typical with the passives at both extremes): `make crossed`.
The core's layout (klayout.db and the kit's PCells): `make layout`; its extraction with the fingers merged, the netlist that every bench holding the core simulates: `make pex`, which `make test` and every bench target run first.
The transistor modulator's own SNDR at -6 dBFS near 300 kHz, from records that differ in the tone's phase pooled under a Hann window, beside the model on the same records: `make sndr_record CORNER=ss_cold` (`runs/sndr_record.rst`; each record takes about 30 minutes of CPU at tt with the trapezoidal default and over an hour at ss_cold, where the records need gear, and they run in parallel).
The model's cost per cycle against the transistor modulator's: `make speed`.
The datasheet curves: `make plots`, which installs matplotlib if it is missing.

## Documents

- `doc/datasheet.rst` describes operation, the decimator and the model, the curves, and what changed from the published 1.8 V design.
- `doc/design_review.rst` is the table of review findings and the test or run that covers each.
- `doc/failures.rst` keeps every design failure with its cause and fix.
- `runs/` holds the recorded attempts on rows that are still missed, the model's runs (`runs/model.rst`) and its sweep tables.
- `logic/README.md` describes the decimator's testbench.
