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

The table above is the second cut as committed. The levels below come from the headroom attempts that follow, and they change the output common mode and the biased window at ss_cold and ff_hot.

* The output common mode follows VCMREF, a divider of VDD, VREFP and VSS that gives VDD / 2 + VREFP / 6 (0.72, 0.75 and 0.78 V), because the bottom of the stack rises at the fast hot corner while the top has no room at tt.
* OTA1's VBNC is a fixed tap at 0.685 V. OTA2's cascodes take the tap one step above it (0.715 V), because R_leak's current at the swing extremes (17 uA on 53 uA a side) raises the Vgs of OTA2's input and cascode devices on the low side of z.
* VBPC comes from a wide PMOS diode (XMB2, 12 um, L = 0.3 um) above two 40 um bars, so VBPC sits 17 mV higher at ff_hot and 20 mV lower at ss_cold than with the first diode. That moves room from the PMOS sources to the PMOS cascodes at ff_hot, and the other way at ss_cold.
* OTA2's feed devices carry R_leak's DC current and its dummy input legs take it to VSS, so z's common mode stays near x1's. At the swing extremes of the headroom runs it sits 4.9, 5.9 and 12.7 mV from x1's at ss_cold, tt and ff_hot.

Headroom at the swing extremes
------------------------------

Each attempt below was run on the stability bench's operating points (x1 at +-0.30 V and z at +-0.21 V differential).
The figures are the least Vds - Vdsat of each device class over both OTAs and both extremes, in mV.
Attempts 1 to 4 put ideal offsets on VBNC, VBPC and VCMREF inside the bias, so that each knob could be measured alone.

== ============================================================ ======== ===== ======= ======= ====== ===== =====
#  change                                                       corner   input NMOS    PMOS    PMOS   tail  least
                                                                               cascode cascode source
== ============================================================ ======== ===== ======= ======= ====== ===== =====
0  second cut as committed                                      ss_cold  63.0  195.3   38.3    33.2   39.3  33.2
0                                                               tt       37.6  106.2   31.9    33.4   90.2  31.9
0                                                               ff_hot   4.0   3.5     19.6    35.7   143.8 3.5
1  VBNC +20 mV                                                  ff_hot   20.3  -13.3   19.6    35.7   144.6 -13.3
2  VBPC +20 mV                                                  ff_hot   4.0   3.5     36.1    19.2   143.8 3.5
3  VCMREF +20 mV                                                ff_hot   -0.9  23.5    0.8     33.6   142.4 -0.9
4  OTA2's VBNC +31 mV, VBPC +18 mV, VCMREF +16 mV                ff_hot   25.4  19.6    19.3    19.2   142.6 19.2
4  OTA2's VBNC +31 mV alone                                     tt       51.8  106.2   31.9    33.4   90.2  31.9
5  OTA2 on the next VBNC tap, VCMREF from 2, 7 and 3 bars,      ff_hot   26.3  15.6    -3.1    45.7   142.9 -3.1
   XMB2 7 um over two 38.9 um bars
5                                                               tt       51.7  102.4   13.7    55.5   90.5  13.7
6  as 5 with VCMREF from 2, 6 and 3 bars, XMB2 12 um (3         ss_cold  69.9  179.5   36.5    51.2   37.0  36.5
   fingers) over two 40 um bars (kept)
6                                                               tt       51.8  106.1   30.2    35.2   90.2  30.2
6                                                               ff_hot   25.6  18.5    19.4    20.2   142.7 18.5
== ============================================================ ======== ===== ======= ======= ====== ===== =====

Attempts 1 to 3 give the sensitivities at ff_hot.
Each millivolt on VBNC moves 0.8 mV from the NMOS cascodes to both input pairs, and each millivolt on VBPC moves 0.8 mV from the PMOS sources to the PMOS cascodes.
Each millivolt on the output common mode moves about 1 mV from the PMOS to the NMOS cascodes, but it also costs OTA2's input pair 0.25 mV and adds 0.14 % to the OTA current.
With one VBNC for both OTAs, OTA1 wants it lower and OTA2 higher, so by these sensitivities the best balance at ff_hot is about 14 mV.
With a tap of its own for OTA2, OTA1 alone sets the limit. Its four devices share 87 mV at ff_hot, and attempt 4 reached 19 mV of it with ideal sources.
Attempt 5 sized XMB2 and its bars in a sweep at 5 uA, but XMB3 carries 6.7 uA in the circuit, so the bars dropped 26 mV more than planned and the PMOS cascodes lost it at tt.
Attempt 6 was sized at XMB3's real current and is kept.
The least margin over every class and corner rose from 3.5 to 18.5 mV at ff_hot, while tt and ss_cold keep at least 30 mV.
The headroom rows still miss 30 mV at ff_hot, and balancing OTA1's four devices exactly would give only about 21 mV.

Attempt 6 at every corner, with the other rows that the bias reaches (path sum and supply rejection at 1 MHz from 16 mismatch samples, the path sum as gain error in dB / phase error in degrees, and the supply rejection as the worst sample):

======== ====================== ============= ========= ======== ======== ======== ========
corner   path sum               supply        OTA1 dm   OTA1 cm  OTA2 dm  OTA2 cm  leak
                                rejection     PM        PM       PM       PM       PM
======== ====================== ============= ========= ======== ======== ======== ========
ss_cold  0.30-0.38 / 3.39-3.68  79.6 dB       100.0     135.2    91.8     163.5    59.7
tt       0.29-0.36 / 3.43-3.70  78.8 dB       104.2     124.0    94.0     155.5    64.9
ff_hot   0.31-0.39 / 4.36-4.77  80.1 dB       112.8     114.3    98.3     155.2    70.0
======== ====================== ============= ========= ======== ======== ======== ========

Phase margins are in degrees.
The leak loop is opened by Tian's method at the leak amplifier's output, with one probe into the replica's feed gate and one into OTA2's feed gates.
