The first integrator in the pulse state
=======================================

Each return-to-zero pulse drives the DAC's current into both summing nodes for half a period, and C1 passes it on to OTA1's outputs.
Until now the noise, supply-rejection and stability benches read OTA1 only between pulses, with the DAC nodes at their common mode and no output current.
The three benches now also read the second cut in the pulse state of each bit.
Every pulse-state figure below is a quasi-static estimate, because ngspice cannot linearise a transient.

How the benches build the pulse state
-------------------------------------

Each bench first runs a short transient of its own at the corner it is judging (``benches/peak.sp``, run by ``benches/pulse.py``).
It holds the extracted core and the DAC with the gm-C's input capacitance as a stand-in on y and z.
The input is a DC level at the -3 dBFS peak (0.283 V differential), and the DAC runs a fixed pattern of six ones and a zero for 21 cycles, which balances that input to within 0.4 %.
The largest output current flows in the zero's pulse, where the input current adds to the DAC's.
Each OTA's output current is read as the drain currents of the transistors on its output nets, found in the netlist that signoff gives, and the peak is the largest magnitude after the first seven cycles (``ota1_peak_ua``, ``ota2_peak_ua``).
Note that this is the current the OTA delivers, not what an ideal integrator would ask for.
The steered pair lets the summing nodes move by up to 80 mV in the pulse, and part of the DAC's current then flows back into R_in instead of C1.

The bench then freezes the DAC in the pulse of a one, and afterwards of a zero, and forces the peak current at each OTA's differential output with a bench current source, in the sign that the transient shows for that bit.
At DC, C1 and C_c carry nothing, so the pulse current at the summing nodes must be returned elsewhere.
The input offset (Vd) returns it at S1 and a current source into S2 returns it at OTA2's summing nodes, and both are found by the same null as between pulses, with x1 and z held at zero.
R_leak joins z to S2 at DC, so OTA2 would also feed R_leak the current that its steered inputs draw.
The bench therefore moves OTA2's forced source by secant steps until the drain currents give OTA2 exactly its peak, within 3 %.
OTA1 has no DC path at its outputs but its forced source, and every run checks that its drain currents give back that source's value within 1 %.

The figures combine the three states by duty: half of each period lies between pulses, and a quarter in the pulse of each bit.

========================== ==================================================================================
Figure                     Combination
========================== ==================================================================================
``noise_uvrms``            square root of 0.5 P_between + 0.25 P_one + 0.25 P_zero, each P integrated by us
``psrr_db``                input transfer over supply transfer to x1 at 1 MHz, both as 0.5 H_between + 0.25 H_one + 0.25 H_zero
``psrr_mixing_db``         the same input transfer over 0.25 (H_one - H_zero), the supply term that the bit stream multiplies
headroom rows              worse of the between-pulse and pulse states, at both swing extremes
``ota1_branch_ratio``      input-pair current a side between pulses over ``ota1_peak_ua`` (likewise for OTA2)
``ota1_loop_gain``         gain of Tian's differential OTA1 loop at 100 kHz, between pulses
========================== ==================================================================================

Results on the extracted second-cut core
----------------------------------------

The gm-C, latch and DAC are their schematics.
Noise runs at 105 C at each corner, the other benches at the corner's own temperature.
PSRR figures at tt are the worst of 16 samples; at ss_cold and ff_hot they are single runs without mismatch.

================================================= =========================== =========== =============
Figure                                            tt                          ss_cold     ff_hot
================================================= =========================== =========== =============
Noise, weighted (uVrms, 105 C)                    86.4                        146.0       228.9
Noise between pulses                              63.0                        81.3        48.7
Noise, pulse of a one                             106.9                       192.0       322.8
Noise, pulse of a zero                            102.6                       187.5       317.3
Noise bench: ota1_peak_ua / ota2_peak_ua at 105 C 66.9 / 31.7                 55.9 / 26.9 79.4 / 36.9
psrr_db, mean transfer (dB)                       68.1                        stopped     72.4
psrr_mixing_db (dB)                               35.7                        stopped     38.5
Supply rejection between pulses (dB)              70.3                        71.8        74.6
Supply rejection, pulse of a one / zero (dB)      28.9 / 28.8                 no figure   31.8 / 31.6
psrr bench: ota1_peak_ua / ota2_peak_ua           76.1 to 76.8 / 35.1 to 35.5 70.2 / 32.7 79.4 / 36.9
Stability bench: ota1_peak_ua / ota2_peak_ua      76.5 / 35.4                 70.2 / 32.7 79.4 / 36.9
Branch current a side, OTA1 / OTA2 (uA)           106.5 / 53.1                87.1 / 42.7 117.1 / 58.8
ota1_branch_ratio                                 1.39                        1.24        1.47
ota2_branch_ratio                                 1.50                        1.31        1.59
ota1_loop_gain (100 kHz)                          2.75                        3.22        2.13
Headroom, input pair, between / pulse (mV)        51.8 / 10.6                 no figure   25.5 / -17.6
Headroom, NMOS cascode, between / pulse (mV)      106.3 / 83.7                no figure   19.0 / -12.0
Headroom, PMOS cascode, between / pulse (mV)      30.0 / 29.6                 no figure   19.0 / 22.8
Headroom, PMOS source, between / pulse (mV)       35.2 / 35.2                 no figure   20.1 / 20.2
Headroom, tail, between / pulse (mV)              90.2 / 96.0                 no figure   142.7 / 154.1
================================================= =========================== =========== =============

Noise shares at 105 C, in uVrms, input referred, between pulses / pulse of a one / pulse of a zero / weighted:

=============== ========================= ============================ ============================
Block           tt                        ss_cold                      ff_hot
=============== ========================= ============================ ============================
input resistors 21.6 / 22.4 / 22.4 / 22.0 22.8 / 24.2 / 24.2 / 23.5    20.2 / 20.8 / 20.8 / 20.5
OTA1            19.0 / 30.6 / 30.6 / 25.5 21.1 / 38.3 / 38.3 / 30.9    17.2 / 27.0 / 26.8 / 22.6
OTA2 path       22.3 / 31.1 / 31.1 / 27.0 30.0 / 46.8 / 46.2 / 39.1    16.4 / 22.9 / 23.1 / 20.0
R_LP            8.6 / 10.1 / 10.1 / 9.4   11.4 / 13.9 / 13.8 / 12.7    6.4 / 7.8 / 7.7 / 7.1
gm-C            50.5 / 77.0 / 73.0 / 63.9 67.7 / 150.9 / 149.4 / 116.5 36.7 / 255.0 / 250.3 / 180.5
bias            0.0 / 54.6 / 51.9 / 37.7  0.0 / 98.3 / 92.0 / 67.3     0.0 / 193.5 / 190.4 / 135.8
DAC             4.3 / 2.2 / 2.2 / 3.4     5.9 / 2.6 / 2.6 / 4.6        3.3 / 2.1 / 2.1 / 2.8
=============== ========================= ============================ ============================

What the pulse state shows
--------------------------

OTA1 delivers 70 to 79 uA at its peak on 87 to 117 uA a side, and OTA2 33 to 37 uA on 43 to 59 uA, so both branch ratios stay near 1.2 to 1.6 against 1.8.
In the pulse the summing nodes stand about 100 mV apart, and the OTA1 input pair keeps 10.6 mV of headroom at tt (51.8 mV between pulses) and -17.6 mV at ff_hot, which agrees with the review's stand-in (8.1 and -17.7 mV).
OTA1's loop gain at 100 kHz is 2.75 at tt, 3.22 at ss_cold (-40 C) and 2.13 at ff_hot (105 C).

Supply rejection falls from about 70 dB between pulses to about 29 dB in each pulse state at tt.
The two pulse states nearly cancel in the mean, so ``psrr_db`` stays near 70 dB, but their difference, which the bit stream multiplies, is only about 36 dB below the input transfer.

The noise estimate grows from 63 to 86 uV at tt once the pulse states are counted.
The input resistors hardly change, and OTA1 and OTA2 grow by about 1.5 in the pulse.
Most of the rise comes from the gm-C and the bias block, which is common mode between pulses.
In the pulse state the gain from the input to x2 at 100 kHz falls from about 1300 to 14 at tt (1036 to 13 at ss_cold, 1705 to 23 at ff_hot), while the gain to y holds, so the loss is in the gm-C, and every noise source inside it or on its bias is referred up by the same factor.
We have not yet found why.
A run with the zero DAC held idle in the pulse state shows the same collapse, so the zero DAC's pulse current is not the cause.
The gm-C's output is held at zero in the pulse states by a current knob at its outputs, which the between-pulse state does not need, and that stand-in is the first suspect.
Until that is settled, the pulse-state shares of the gm-C and the bias block should be read as an upper bound.
Without those two shares the weighted estimate at tt is 44 uV against 38 uV between pulses.

Where the benches stop
----------------------

At ss_cold (-40 C) the quasi-static stand-in cannot always bring OTA2 to its peak current.
In the stability bench two of the four pulse states at the swing extremes stop at 24.4 and 8.6 of OTA2's 32.7 uA, so that bench prints no headroom figures at ss_cold, and the headroom rows fail there.
In the psrr bench an operating point of the z null fails in the pulse state of a one (gmin and source stepping), so there is no supply-rejection figure at ss_cold.
At DC, R_leak joins z to S2, and OTA2 must also feed R_leak the current that its steered inputs draw.
The noise bench at ss_cold (105 C) reaches both pulse states.

Commands
--------

Every figure above was made on the committed benches by these commands, from the worktree's root after ``make pex``, one corner at a time (``build/sim.*`` holds each run's decks and logs)::

    signoff sim signoff/vouqa.toml noise --corner tt --out build/sim.noise_tt
    signoff sim signoff/vouqa.toml noise --corner ss_cold --out build/sim.noise_ss
    signoff sim signoff/vouqa.toml noise --corner ff_hot --out build/sim.noise_ff
    signoff sim signoff/vouqa.toml psrr --corner tt -j 1 --out build/sim.psrr_tt
    signoff sim signoff/vouqa.toml psrr --corner ss_cold --samples 0 --out build/sim.psrr_ss
    signoff sim signoff/vouqa.toml psrr --corner ff_hot --samples 0 --out build/sim.psrr_ff
    signoff sim signoff/vouqa.toml stability --corner tt --out build/sim.stab_tt
    signoff sim signoff/vouqa.toml stability --corner ss_cold --out build/sim.stab_ss2
    signoff sim signoff/vouqa.toml stability --corner ff_hot --out build/sim.stab_ff

The pulse states are slow, because every fresh operating point in them needs gmin stepping.
On one core a noise run takes about 5 to 6 minutes, a stability run 9 to 12 and a psrr sample 3.2, so the psrr rows' 16 samples at three corners cost about 150 CPU minutes, which the CI budget of 200 cannot carry beside the rest.
The psrr runs at ss_cold and ff_hot were made without mismatch for that reason.

The third cut
-------------

The same benches on the extracted third-cut core (both paths at twice the impedance, OTA1 at 141 uA a branch, VCMREF's low-pass), after the nulls were trimmed to fewer operating points (the figures moved by under 0.05 % in the before-and-after runs at tt).
Stability and noise come from ``signoff sim signoff/vouqa.toml BENCH --corner C`` at commit 25481e7, the psrr samples from the clean-clone CI run on commit 81d9def.

===================================================== ================== ==================== ===================
Figure                                                tt                 ss_cold              ff_hot
===================================================== ================== ==================== ===================
OTA1 / OTA2 branch ratio                              2.64 / 3.00        2.39 / 2.71          2.67 / 3.02
OTA1 loop gain T at 100 kHz                           6.36               7.76                 4.65
psrr_db, worst sample                                 68.4 (16 samples)  67.2 (14 samples)    69.8 (10 samples)
psrr_mixing_db, worst sample                          48.4 (16 samples)  46.5 (14 samples)    48.1 (10 samples)
OTA headroom, worse state, input / NMOS cascode (mV)  32.9 / 99.5        53.3 / 175.3         6.2 / 8.1
OTA headroom, PMOS cascode / PMOS source / tail (mV)  30.3 / 33.2 / 90.3 37.0 / 49.4 / 36.7   20.6 / 17.9 / 142.6
noise, weighted (between pulses / pulse of a one), uV 73.5 (60.7 / 84.6) 101.8 (75.9 / 122.7) 52.7 (48.8 / 56.4)
===================================================== ================== ==================== ===================

In the runs at 25481e7 the third cut reached every pulse state at every corner in the stability and noise benches.
Supply rejection in each pulse state rose from about 29 to 41 to 43 dB, and the part that changes sign with the bit from 35.7 to 46.5 dB or more, because the pulse is half as large, the pair keeps 2.4 times its peak current, and VCMREF no longer carries the supply into the replica at 1 MHz.
Two psrr samples at ss_cold (12 and 13) are voided by an ngspice error from one failed operating point in a null step, although both runs went on to print 68.3 and 46.7 dB; they are listed in the pending list.
In the clean-clone CI run on 81d9def, after the DAC's rising edge moved, one pulse state at a swing extreme failed to converge at ss_cold, so the stability bench printed no headroom there; the table's ss_cold headroom is from the run before.
At ff_hot the pulse state leaves the input pair and NMOS cascode under 10 mV, the stack-window cause of the second cut made worse by the steered pair.
The gm-C's and the bias block's pulse-state noise shares turned out real: they are the IBGMC chain's current noise, which the gm-C turns differential while the zero DAC unbalances its halves (``runs/noise.rst``).

A psrr sample still costs about 3 minutes of CPU on the third cut, so the CI run spends well over 100 CPU minutes on the psrr rows.
