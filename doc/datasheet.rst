Vouqa datasheet
===============

Vouqa converts a 1 MHz low-IF channel with a single-bit continuous-time sigma-delta loop clocked at 64 MHz (OSR 32).
Its signal transfer is low-pass, so interferers above the channel reach the DAC attenuated, while its noise shaping is that of a plain second-order loop.
It is built on IHP SG13G2 with sg13_lv devices at 1.2 V, and comes with a real-number SystemVerilog model for chip simulation and a sinc-cubed decimator by 16.

Operation
---------

The first integrator (OTA1 with C1) sums the input current through R_in, the DAC current through R_fb and a small resonator current from x2 through R_g.
A passive RC low-pass (R_LP, C_LP, about 1.95 MHz) follows it and gives y.
The compensating integrator (OTA2 with C_c and R_leak) sees only the DAC and gives z, which is the first integrator's DAC response times the complementary high-pass.
The gm-C second integrator adds y and z as currents in two matched degenerated pairs, so from the DAC's side the loop is unchanged, while the input sees only the low-pass.
A second, small return-to-zero DAC injects the loop's zero into the gm-C through R_d.
The StrongARM latch decides on the rising clock edge, both DACs pulse in the second half of the period, and BIT is retimed on the falling edge.
The DACs' enable gates and drivers make each pulse lag the clock, so its centroid sits about 0.8 ns (tt) to 1.1 ns (ss_cold) after its place in a loop that samples x2 on the edge, while the StrongARM samples within 0.06 ns of it.
The model carries that excess loop delay and the pulses' spread from its block runs, and at ss_cold they cost it 1.9 dB of SNDR against the same parameters with ideal pulses (``runs/sndr_record.rst``).

The input resistor R_in is split in two halves with C_in between their midpoints, which puts an input pole near 1.8 MHz.
We put it that low because OTA1's input pair mixes out-of-band interferers into the band once their current reaches its summing node (see "Interferers" below).
The first integrator runs at k1 = T / (R_in C1) = 0.12 (R_in = 10 kOhm a side, C1 = 13 pF) and the low-pass corner sits at 1.96 MHz (R_LP = 7.5 kOhm, C_LP = 10.9 pF).
Every resistor of both paths is made of one 2.5 kOhm rppd bar and every loop capacitor of one 2.17 pF MIM unit, so the ratios that the path sum rests on come from unit counts.
OTA2 is OTA1 at half the current, and its resistors and capacitors are OTA1's at twice the impedance (R_fbc = 20 kOhm, C_c = 6.5 pF).
R_leak carries DC current from z into OTA2's summing node, so OTA2 has two feed devices that supply that current at z, set by a scaled replica of the leak path in the bias, and its dummy input legs take it to VSS.

Each return-to-zero DAC pulse drives about 40 uA a side into the summing node for half a period, on top of the signal current.
OTA1's output must deliver that current into C1 and its own load while the pulse lasts, so each OTA's branch current is sized to at least 1.8 times its peak output current (141 uA a branch in OTA1 against a peak of about 54 uA at tt).
The second cut ran both paths at half this impedance, so each pulse asked for 80 uA on 106 uA branches and steered OTA1's input pair fully, which is the main change of the third cut.

Full scale is 0.8 Vpp differential around 0.5 V, with 20 kOhm of differential input resistance.
For a DC input at 0.3 of full scale the ones density of BIT is 0.65, and the decimator reads 2662.

.. list-table:: Modulator ports
   :header-rows: 1

   * - Port
     - Level
   * - VDD, VSS
     - 1.14 to 1.26 V
   * - INP, INN
     - common mode 0.5 V, full scale 0.8 Vpp differential, 20 kOhm differential input resistance
   * - VREFP, VREFN
     - 0.9 V and 0.1 V from the reference
   * - IBIAS
     - 10 uA into the IP
   * - CLK
     - 64 MHz, 50 % duty, 0 to VDD
   * - BIT
     - decision of the cycle that began at the last rising edge, valid from the falling edge for one period (Q = 1 means x2 > 0)

Operating levels
----------------

The summing nodes and the input sit at 0.5 V and the references at 0.9 and 0.1 V, chosen from the stack table below.
The OTA output common mode (x1, y and z) follows VCMREF, which is VDD/2 + VREFP/6 (0.72, 0.75 and 0.78 V at ss_cold, tt and ff_hot), because the bottom of the telescopic stack rises at the fast hot corner.
The gm-C's regulated cascodes follow the mean of the y and z pairs' source levels, so a common-mode difference between y and z stays common mode at x2.

The stack table is measured from operating points of the core (PSP's vdss plus 30 mV for each device), in mV.

======== ====== ====== ========== ============ ============ =========== ===============
corner   VDD    source input pair NMOS cascode PMOS cascode PMOS source window left
======== ====== ====== ========== ============ ============ =========== ===============
ss_cold  1.14 V 135    126        119          121          120         519
tt       1.20 V 206    153        145          147          144         405
ff_hot   1.26 V 289    183        174          175          171         269
======== ====== ====== ========== ============ ============ =========== ===============

x1's -3 dBFS peak at k1 = 0.12 needs 0.30 V of window, so ff_hot is 31 mV short of a 30 mV margin on every device.
A lower common mode would help ff_hot one for one, but the tail at ss_cold has only 13 mV to give.
``runs/stack_table.rst`` holds the OTA2 figures and the attempts at balancing the window.
The table is the second cut's. In the third cut the stability bench reads every device in both DAC states, and at ff_hot the pulse state, where each OTA carries its peak output current, leaves the input pair 6.2 mV and the NMOS cascode 8.1 mV (extracted core, ``signoff sim signoff/vouqa.toml stability --corner ff_hot``), while tt keeps 30 mV or more on every device, and so did ss_cold in the run before the DAC's edge moved; in the clean-clone run one pulse state's operating point failed at ss_cold, so that corner is not measured there.

Power
-----

The modulator draws about 1.06 mW at tt from the supply and the reference (``modulator`` bench, extracted core).
The split by block is in the README's table (``make power``).
Both paths at twice the impedance halve the reference's share, and the gm-C without its PMOS cascodes runs at 271 instead of 395 uA, which pays for OTA1's larger branches.

Decimator
---------

``vouqa_decimator`` takes BIT on the rising edge of the same clock.
Three 13-bit integrators run at 64 MHz, and on every sixteenth edge three combs form the word, so the output is the sinc-cubed weighted count of ones over the last 46 bits, from 0 to 4096.
The registers wrap, which the combs undo exactly.
A new word is out at 4 MHz, three words after reset the filter is full, and each word lags the newest bit in it by four clock edges.

.. list-table:: Decimator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the modulator's clock, 64 MHz
   * - rst_n
     - in
     - reset, active low, asserted asynchronously; its release must be synchronous to clk (the chip's reset synchroniser), and the flow times it so
   * - bitstream
     - in
     - BIT from the modulator, valid from the falling edge
   * - word[12:0]
     - out
     - sinc-cubed sum of the last 46 bits, 0 to 4096
   * - valid
     - out
     - high for one clock when a new word is out

The flow closes it at 64 MHz in 0.041 mm2 (743 cells before fill).
The flow's power report, with its default switching activity, puts it at about 1.5 mW at the slow corner, which is not part of the modulator's 1.2 mW.

Real-number model
-----------------

``model/vouqa_model.sv`` has the modulator's ports, with a real differential input voltage in place of INP and INN.
It writes the loop filter as node equations in differential voltages and integrates them by fourth-order Runge-Kutta on a grid of 20 points a clock period, fine enough for the OTAs' fast poles (about 1.4 Grad/s against a 0.78 ns step).
Each integrator is an OTA with its own summing-node and output capacitance, transconductance curve and output conductance, so the finite gain, the feedthrough zero and the second pole of each path come from the same two equations.
The input T-network, the low-pass, the compensating path with its leak and dummy legs, the gm-C with both pair curves, C_g and its leak, the zero DAC's step and the resonator are written out as in the circuit.
Each node is clipped at its measured swing, the latch has its offset and hysteresis, the DAC its pulse charge, and a seeded white input noise carries the ``.noise`` estimate of the frozen circuit.
The DAC pulses keep to the clock's low half, and the latch samples x2 earlier than the clock edge by the pulses' lag behind the circuit's sampling instant (``loop_delay``), read between the grid points.
Each pulse carries a seeded random area error of the measured pulse-to-pulse spread (``dac_spread``).

Every circuit value comes from block runs (``model/extract.py``) at the corner being judged, made in the same bench run: an admittance run of the RC network, the OTAs in the core with their summing nodes and outputs forced, DC sweeps of the gm-C pairs, a bisection of the latch thresholds and of its sampling instant, a transient of the DAC into its loads, the noise run, and a transient of the whole modulator at -6 dBFS that times each DAC pulse's centroid against the clock and reads the spread of its area.
Nothing measured is typed in.
The model runs in Icarus and Verilator alike.
In Verilator it costs about 26 us of CPU a clock cycle against 0.57 s for the transistor modulator at tt (``make speed``), so a 65536-cycle record takes under two seconds.

Results
-------

The README's table gives every figure with its corner, source and run.
The model figures come from the ``model`` bench on the extracted third-cut core, at each corner with its own block runs, and the curves below from ``make sweeps`` and ``make plots`` at tt (recorded in ``runs/sweeps``).

The model gives 54.9, 54.5 and 55.7 dB of SNDR at -6 dBFS at tt, ss_cold and ff_hot, against the 54 dB that the specification asks for, with the DAC pulses' lag and spread from its block runs (clean-clone CI run of commit 0a37dbc).
The second cut lost 2.5 dB at ss_cold to OTA1's input pair, which each DAC pulse steered fully. With the pulse halved and OTA1's loop gain near 6, ss_cold is within 0.5 dB of tt.
The gm-C's DC gain fell to 34 to 37 dB without its PMOS cascodes, which puts C_g's leak pole near 350 kHz, and the model carries that leak from the gm-C's block run.
The sweeps and curves below were made before the model carried the pulses' lag, so they read about 1.2 dB of SNDR too high. The sweep at tt then peaked at 56.1 dB at -6 dBFS and gave 53.3 dB at -3 dBFS (``runs/sweeps/tt_level.txt``).
The signal transfer at 10 MHz is 24.1, 27.7 and 19.7 dB below that at 300 kHz at tt, ss_cold and ff_hot, measured with the wanted tone at -30 dBFS in the same record, because the 10 MHz tone alone left the model locked in a pattern at tt (same CI run).

On transistors, four records pooled over the tone's phase read 52.47 +- 0.27 dB at tt and 52.65 +- 0.81 dB at ss_cold on the SNDR record's estimator, and the model 55.41 and 53.54 dB on the same records (``make sndr_record``, ``runs/sndr_record.rst``).
So the transistors miss the specification's 54 dB at both corners, and the model agrees with them at ss_cold within the records' spread but still reads 2 to 3 dB high at tt.
At tt the tone's third harmonic (875 kHz, in the band) reads -56.7 dBc on transistors against -58.7 dBc in the model and makes 38 % of the in-band noise, and the second harmonic and the floor near the band edge lie 3 to 5 dB above the model's.
A DAC with a third less lag left the tt records where they were, so the lag is not what sets them there.
With the gm-C replaced by a stand-in that integrates the model's equation for x2, two tt records read 56.0 dB (55.2 dB with the pairs' DC curves) against 52.4 dB with the gm-C's transistors, so the gm-C costs the loop about 3 dB at tt beyond its DC curves, and that is what the model misses there.
With the zero DAC's current injected at the gm-C's outputs instead of through R_d at its cascode sources, the same records read 54.6 dB, so most of it enters through that path (``runs/sndr_record.rst``).

On transistors at tt with 50 mV at 1 MHz on VDD beside a -6 dBFS input, the products of the supply tone with the signal (703 kHz and 1.297 MHz) read 82 and 203 uV input referred, no higher than the window's leakage around them, where the second cut showed them at 240 and 622 uV input referred (``make supply_tone``, ``runs/supply_tone.rst``).
The record is read without a window, so its in-band bins hold the loop's shaped noise leaking from above the band, and it measures no in-band floor.

.. image:: spectrum.png

.. image:: sndr_level.png

.. image:: stf.png

.. image:: interferer.png

The noise row (40 uV at 105 C) is not met. The estimate at ss_cold, 105 C falls from 101.6 to 79.5 uV when IBIAS is doubled, almost all of it in the pulse state, while between pulses it stays near 75 uV, where the input resistors alone give 33 uV (``runs/noise.rst``, ``make noise_power``).

.. image:: noise_bias.png

Interferers
-----------

The plan wants an interferer of 0 dBFS at 5 MHz and one of +6 dBFS at 10 MHz to raise the in-band noise by under 1 dB.
On the third cut the model allows +8.75 dBFS at 5 MHz and +11.75 dBFS at 10 MHz at tt (``runs/sweeps/tt_interferer.txt``), against +1.75 and +3.75 dBFS on the second cut.
The model's sweep of causes gives a rise of 0.2 dB at 4.8 MHz and 0.1 dB at 10 MHz with the circuit's curves, and linear curves for OTA1, OTA2 or the gm pairs change that by under 0.5 dB (``runs/sweeps/tt_causes.txt``).
On the second cut OTA1's input pair was the mixer, because each DAC pulse left it no current for the interferer's.
The transistor records of ``make interferer`` were started on the extracted third-cut core but stopped at the bench's 90-minute limit on a loaded machine, so the last transistor figures are still the second cut's on the schematic core: 2.8 dB of rise at 4.8 MHz, 3.1 dB at 10 MHz and 5.4 dB for both (``runs/interferer.rst``).
An overload of 1.5 times full scale for 300 cycles costs 0.17 dB in the record that follows it (``runs/sweeps/tt_overload.txt``).

.. image:: tone.png

.. image:: path_sum.png

Layout
------

The core is drawn by ``layout/core.py`` with klayout.db and the kit's PCells (``make layout``).
The transistors sit in one band at the bottom, OTA1 and OTA2 side by side in the same orientation with common-centroid input pairs, and the bias beside them.
The resistors of both paths are interleaved in one row of unit rppd bars with dummy bars at the ends, and every loop capacitor is a unit of one MIM array with a dummy ring, each P unit half a turn from its N unit.
The core measures 439.6 x 697.5 um (0.307 mm2), of which the MIM array with its ring takes 0.176 mm2, against 0.2 mm2 in the plan.
It is DRC clean, matches its schematic, and its supply rejection at 1 MHz on the extracted netlist is 70.3 to 81.3 dB over 16 samples at tt (``signoff run signoff/core.toml``), with 11.8 pF of wiring capacitance in all.

.. image:: layout.png

Changes from the published 1.8 V design
---------------------------------------

The technique follows the filtering converter in "Continuous-time Sigma-Delta AD conversion for wireless communication" (K. Philips, P. A. C. M. Nuijten, A. H. M. van Roermund), section 3.
Three things changed on the way to 1.2 V.

Order
   The published converter has a fourth-order loop filter.
   Vouqa is second order, with its two NTF zeros moved to about 0.58 MHz by a resonator.
   The channel needs 54 dB of SNDR at OSR 32, which a second-order single-bit loop reaches (about 58.5 dB in an ideal loop), and every extra stage would cost power and headroom at 1.2 V.

Single real path
   The first converter of the same paper uses a complex (I/Q) loop filter, whose notches sit only in the positive band and one of them at the image band.
   Vouqa has one real path, so its noise zeros are symmetric about DC and one modulator converts one real signal.
   Image rejection is then the receiver's, not the converter's.

Swing
   At 1.8 V the telescopic first stage allowed 0.5 Vpp differential.
   At 1.2 V the same five-device stack leaves only a few tens of millivolts per device, so the summing nodes sit at 0.5 V and the first integrator's gain k1 is 0.12, which keeps x1 near 0.6 Vpp and z near 0.42 Vpp at -3 dBFS.
   The output common mode follows VDD through VCMREF, and the stack still falls about 10 % short of that swing at ff_hot.

Every transistor figure of the modulator holds the core as extracted from its layout (with its parallel fingers merged, ``make pex``) and the schematics of the gm-C, the latch and the DAC, which are not drawn, and the noise figure is a ``.noise`` estimate of the frozen circuit, because ngspice has no periodic noise analysis.
