OTA stack table
===============

The second cut runs at k1 = 0.12 (C1 = 26.0 pF with R_in = 5 kOhm) and fp = 1.95 MHz (R_LP = 3.75 kOhm, C_LP = 21.7 pF), with the input and summing-node common mode at 0.5 V.
k1 = 0.12 is the lowest value the plan accepts, and the table below shows that the fast hot corner does not have room even for that.

Every figure is from an operating point of the core on the schematic (PSP's ``vdss``), with the input at its common mode and the DAC nodes at 0.5 V.
The source is the input pair's common source (the tail node), and each device column is its Vdsat plus the 30 mV margin, in mV.
The ideal window is VDD less the source and the four stacked devices, that is the room the outputs would have with both cascode gates placed exactly.
The biased window is what the present VBNC and VBPC leave, from the NMOS cascode's limit to the PMOS cascode's.

======== ==== ====== ====== ======= ======== ======== ====== ======== ============= ==============
corner   OTA  VDD    source input   NMOS     PMOS     PMOS   ideal    output CM     biased window
                            pair    cascode  cascode  source window
======== ==== ====== ====== ======= ======== ======== ====== ======== ============= ==============
ss_cold  1    1.14 V 135    126     119      121      120    519      732           426 to 893
ss_cold  2    1.14 V 129    126     119      121      120    525      739           427 to 893
tt       1    1.20 V 206    153     145      147      144    405      748           533 to 903
tt       2    1.20 V 204    153     145      147      144    407      749           533 to 903
ff_hot   1    1.26 V 289    183     174      175      171    269      764           653 to 906
ff_hot   2    1.26 V 291    183     174      175      171    267      760           653 to 906
======== ==== ====== ====== ======= ======== ======== ====== ======== ============= ==============

All voltages are in mV unless marked.
The tail's own device (XM9) needs 122, 146 and 175 mV at ss_cold, tt and ff_hot, so it keeps 13 mV beyond its margin at ss_cold, and that is what holds the common mode at 0.5 V.

The -3 dBFS peaks of an ideal loop at this k1 and fp are 0.30 V differential at x1 and 0.21 V at z, so x1 needs 0.15 V a side (0.30 V of window) and z 0.11 V a side.
At ff_hot the ideal window is 0.27 V, which would carry k1 = 0.109 with a perfectly centred common mode, and the biased window gives 111 mV below and 142 mV above the output common mode.
The stack cannot gain much more: every device is already near the weak-inversion floor of ``vdss`` (about 0.135 V at 105 C), and a wider input pair lowers its Vdsat by as much as it raises its source.
A lower common mode would lower the source at ff_hot one for one, but the tail at ss_cold has only 13 mV to give, so the input common mode stays at 0.5 V.

How the levels are set
----------------------

* The output common mode follows VCMREF, which sits a quarter of the way from 0.75 V to VDD (0.735, 0.75 and 0.765 V), because the bottom of the stack rises at the fast hot corner.
* VBNC is a fixed tap at 0.685 V, placed for ff_hot, where the input pair's margin is smallest.
* VBPC comes from a short, narrow PMOS diode (XMB2, L = 0.3 um) whose extra Vsg over the PMOS cascode grows with temperature much as the sources' Vdsat does, so the sources keep 36 to 38 mV at every corner.
* z's common mode stays within 7 mV of y's (ss_cold 6.6 mV, tt 0.5 mV, ff_hot 4.0 mV), and S2 within 7 mV of S1, because OTA2's feed devices carry R_leak's DC current and its dummy input legs take it to VSS.
