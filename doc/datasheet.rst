Vouqa datasheet
===============

Vouqa converts a 1 MHz low-IF channel with a single-bit continuous-time sigma-delta loop clocked at 64 MHz (OSR 32).
Its signal transfer is low-pass, so interferers above the channel reach the DAC attenuated, while its noise shaping is that of a plain second-order loop.
It is built on IHP SG13G2 with sg13_lv devices at 1.2 V, and comes with a real-number SystemVerilog model for chip simulation and a sinc-cubed decimator by 16.

Operation
---------

The first integrator (OTA1 with C1) sums the input current through R_in, the DAC current through R_fb and a small resonator current from x2 through R_g.
A passive RC low-pass (R_LP, C_LP, about 1.8 MHz) follows it and gives y.
The compensating integrator (OTA2 with C_c and R_leak) sees only the DAC and gives z, which is the first integrator's DAC response times the complementary high-pass.
The gm-C second integrator adds y and z as currents in two matched degenerated pairs, so from the DAC's side the loop is unchanged, while the input sees only the low-pass.
A second, small return-to-zero DAC injects the loop's zero into the gm-C through R_d.
The StrongARM latch decides on the rising clock edge, both DACs pulse in the second half of the period, and BIT is retimed on the falling edge.

Full scale is 0.8 Vpp differential around 0.7 V, with 10 kOhm of differential input resistance.
For a DC input at 0.3 of full scale the ones density of BIT is 0.65, and the decimator reads 2662.

.. list-table:: Modulator ports
   :header-rows: 1

   * - Port
     - Level
   * - VDD, VSS
     - 1.14 to 1.26 V
   * - INP, INN
     - common mode 0.7 V, full scale 0.8 Vpp differential
   * - VREFP, VREFN
     - 1.1 V and 0.3 V from the reference
   * - IBIAS
     - 10 uA into the IP
   * - CLK
     - 64 MHz, 50 % duty, 0 to VDD
   * - BIT
     - decision of the cycle that began at the last rising edge, valid from the falling edge for one period (Q = 1 means x2 > 0)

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

Every circuit value comes from block runs (``model/extract.py``) at the corner being judged, made in the same bench run: an admittance run of the RC network, the OTAs in the core with their summing nodes and outputs forced, DC sweeps of the gm-C pairs, a bisection of the latch thresholds, a transient of the DAC into its loads, and the noise run.
Nothing measured is typed in.
The model runs in Icarus and Verilator alike.
In Verilator it costs about 26 us of CPU a clock cycle against 0.57 s for the transistor modulator at tt (``make speed``), so a 65536-cycle record takes under two seconds.

Results
-------

The README's table gives every figure with its corner, source and run.
The model figures come from the ``model`` bench of the last CI run, at each corner with its own block runs, and the curves below from the model sweeps at tt (``make sweeps``, recorded in ``runs/sweeps``).

The model gives 47.9 to 48.1 dB of SNDR at -6 dBFS over the corners, short of the 54 dB that the specification asks for.
With the gm-C pairs' curves replaced by their slope at zero the same model gives 57.7 dB at tt instead of 48.0 dB, so the loss is the gm-C's large-signal behaviour: its pairs compress by 3 to 5 % at the y and z peaks of a -6 dBFS tone, and their curves are asymmetric, because the cascode regulators reference the y pair's degeneration midpoint on one side and the z pair's on the other.
The peak SNDR is 52.5 dB at -12 dBFS.
The signal transfer at 10 MHz is 12.9 dB below that at 300 kHz at tt and 16.1 dB at ss_cold, but only 8.9 dB at ff_hot, against 10 dB.

.. image:: spectrum.png

.. image:: sndr_level.png

.. image:: stf.png

.. image:: interferer.png

The plan wants an interferer of 0 dBFS at 5 MHz and +6 dBFS at 10 MHz to raise the in-band noise by under 1 dB.
The model allows -3.0 dBFS at 5 MHz and +1.0 dBFS at 10 MHz at tt.
On the transistor modulator at tt a +6 dBFS interferer at 10 MHz raises the in-band noise beside a -20 dBFS tone by 4.5 dB and reaches the bitstream at -8.5 dBFS, and the model on the same 4096-cycle record gives 4.6 dB and -8.7 dBFS (``make interferer``, with the model on its first grid of 50 points a period).
An overload of 1.5 times full scale for 300 cycles costs nothing measurable: the SNDR of the record that follows it is within 0.03 dB of a clean one.

.. image:: tone.png

.. image:: path_sum.png

The core is not drawn yet, so there is no layout plot.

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
   At 1.2 V the same five-device stack leaves only a few tens of millivolts per device, so the first integrator's gain k1 was halved to 0.1, which keeps x1 and z near 0.5 Vpp and y near 0.4 Vpp at -2 dBFS, and the output common mode is held a fixed drop below VDD by a replica.

Every transistor figure so far comes from the schematic with estimated wire loads, and the noise figure is a ``.noise`` estimate of the frozen circuit, because ngspice has no periodic noise analysis.
