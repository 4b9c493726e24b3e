Crossed corners
===============

``make crossed`` runs each block's shortest bench (``modulator`` for the latch and the DAC, ``psrr`` and ``stability`` for the core, ``gmc`` and ``startup`` for the gm-C) at the crossings that the specification's ranges allow, from ``benches/crossed.toml``:

============ ======= ======= ====== ==========
corner       process VDD     temp   passives
============ ======= ======= ====== ==========
ss_hot_low   ss      1.14 V  105 C  wcs
ff_cold_low  ff      1.14 V  -40 C  bcs
tt_rc_wcs    tt      1.20 V  27 C   wcs
tt_rc_bcs    tt      1.20 V  27 C   bcs
============ ======= ======= ====== ==========

Preliminary pass
----------------

One pass ran on the two process crossings only, on an intermediate state of the second cut: the core of commit e7068aa with the follow-up bias edits of commit 267a52a in progress and before the IBGMC cascode, the VBP start-up and the larger C_in.
It is not the committed design, and the whole target must run again on it.
The typical corners with the passives at their extremes were not run.
It is kept for the record; the passes below replace it.

============== ====================================================================== =====================================================================
bench          ss_hot_low                                                             ff_cold_low
============== ====================================================================== =====================================================================
modulator      density error 0.0016, 995 uW                                           no figure (the run was stopped)
psrr           93.5 dB worst of 16                                                    75.7 dB worst of 16
stability      every loop 52 deg or more; OTA PMOS cascode -61 mV, input pair 9 mV    every loop 50 deg or more; every OTA class 31 mV or more
gmc            zero-DAC spread 4.3 %; NMOS cascode -45 mV, PMOS cascode -35 mV        no figure (the run was stopped)
startup        fails: the bench's check of the final state trips (412 uA, CSP 0.40 V) 2.8 us against 2 us
============== ====================================================================== =====================================================================

What failed there: the slow hot crossing takes the OTAs' PMOS cascodes and the gm-C's cascodes out of saturation at the swing extremes, as ff_hot does, and the start-up bench's end-state check tripped at ss_hot_low.
The start-up at ff_cold_low was slow for the reason later found at the nominal corners (VBP pulled down only by the replica), which the VBP start-up in the committed core addresses.
None of these cases is kept as a row yet, because the pass did not run on the committed design.

Pass on the committed schematic
-------------------------------

``make crossed`` on commit a261b61 (the second cut as committed, the core's schematic with its estimated wire loads), all four corners, nominal devices except psrr's 16 mismatch samples.
Figures as the benches print them:

====================================== ================ ================ ================ ================
figure                                 ss_hot_low       ff_cold_low      tt_rc_wcs        tt_rc_bcs
====================================== ================ ================ ================ ================
ones density error (limit 0.02)        0.0172           0.0055           0.0094           0.0094
power (limit 1200 uW at tt only)       956 uW           1249 uW          1143 uW          1179 uW
psrr, worst of 16 (limit 45 dB)        77.3 dB          70.7 dB          72.6 dB          74.2 dB
loop phase margins, least (45 deg)     52.9 deg         52.8 deg         51.7 deg         51.3 deg
leak loop phase margin (45 deg)        69.6 deg         61.8 deg         63.1 deg         67.0 deg
OTA input pair headroom (30 mV)        **25.5 mV**      70.0 mV          51.9 mV          51.8 mV
OTA NMOS cascode headroom              **28.5 mV**      108.8 mV         106.3 mV         106.3 mV
OTA PMOS cascode headroom              **-42.7 mV**     43.9 mV          **19.6 mV**      40.7 mV
OTA PMOS source headroom               36.3 mV          **26.8 mV**      45.6 mV          **24.6 mV**
OTA tail headroom                      79.5 mV          98.5 mV          90.2 mV          90.2 mV
zero-DAC spread (limit 5 %)            3.1 %            0.9 %            0.6 %            1.3 %
y / z pair compression (limit 5 %)     0.5 / 0.6 %      **5.3** / 4.6 %  3.6 / 2.8 %      4.3 / 3.4 %
gm-C input pair headroom (30 mV)       49.9 mV          **28.1 mV**      36.3 mV          33.7 mV
gm-C tail headroom                     47.2 mV          120.9 mV         108.4 mV         108.1 mV
gm-C NMOS cascode headroom             **-23.1 mV**     71.9 mV          55.1 mV          58.2 mV
gm-C PMOS cascode headroom             **-30.3 mV**     57.5 mV          30.4 mV          30.0 mV
gm-C load headroom                     36.6 mV          **28.3 mV**      35.3 mV          35.4 mV
gm-C common-mode rejection (40 dB)     129.8 dB         135.9 dB         135.3 dB         134.8 dB
start-up (limit 2 us)                  1.96 us          0.98 us          1.61 us          1.29 us
====================================== ================ ================ ================ ================

No block stopped working: the modulator converts at every crossing, every loop keeps more than 50 degrees, and the start-up check passes.
What missed (in bold) is the headroom of the OTA and gm-C stacks and the y pair's range, the rows that already miss at ff_hot for the same cause: the 1.14 V supply and the slow devices at 105 C leave the OTA stack and the gm-C's cascodes short of the window that the -3 dBFS swings need (``runs/stack_table.rst``), and at ff_cold_low the fast cold devices take the y pair to 5.3 % of compression and the gm-C's input and load a few millivolts short.
Power at ff_cold_low is above 1200 uW, but the specification states power at the typical corner only (the lock's row says so), so it is no miss.

Pass on the extracted core
--------------------------

``make crossed`` again once ``benches/crossed.toml`` included the drawn core (``layout/drawn_core.toml``), so every bench that holds the core ran on its extraction with the fingers merged, and the stability bench was the command bench that cuts the flat core.
The DAC's held-back pulse edge came in while this pass ran, so the modulator and gm-C benches at ss_hot_low and ff_cold_low, the two that hold the DAC and had started before it, were run again with ``signoff sim benches/crossed.toml``; the figures below are all on the committed cells.

====================================== ================ ================ ================ ================
figure                                 ss_hot_low       ff_cold_low      tt_rc_wcs        tt_rc_bcs
====================================== ================ ================ ================ ================
ones density error (limit 0.02)        0.0172           0.0055           0.0055           0.0055
power (limit 1200 uW at tt only)       958 uW           1250 uW          1145 uW          1181 uW
psrr, worst of 16 (limit 45 dB)        67.3 dB          70.2 dB          68.9 dB          71.9 dB
loop phase margins, least (45 deg)     52.9 deg         52.8 deg         51.7 deg         51.3 deg
leak loop phase margin (45 deg)        66.7 deg         58.6 deg         59.8 deg         64.0 deg
OTA input pair headroom (30 mV)        **25.5 mV**      70.0 mV          51.9 mV          51.8 mV
OTA NMOS cascode headroom              **28.5 mV**      108.8 mV         106.3 mV         106.3 mV
OTA PMOS cascode headroom              **-42.7 mV**     43.8 mV          **19.6 mV**      40.6 mV
OTA PMOS source headroom               36.3 mV          **26.8 mV**      45.6 mV          **24.6 mV**
OTA tail headroom                      79.5 mV          98.5 mV          90.2 mV          90.2 mV
zero-DAC spread (limit 5 %)            3.0 %            0.8 %            0.6 %            1.3 %
y / z pair compression (limit 5 %)     0.5 / 0.6 %      **5.3** / 4.6 %  3.6 / 2.8 %      4.3 / 3.4 %
gm-C input pair headroom (30 mV)       50.0 mV          **28.1 mV**      36.3 mV          33.7 mV
gm-C tail headroom                     47.2 mV          121.0 mV         108.4 mV         108.2 mV
gm-C NMOS cascode headroom             **-23.1 mV**     71.9 mV          55.1 mV          58.2 mV
gm-C PMOS cascode headroom             **-30.3 mV**     57.5 mV          30.4 mV          30.0 mV
gm-C load headroom                     36.6 mV          **28.3 mV**      35.3 mV          35.4 mV
gm-C common-mode rejection (40 dB)     134.2 dB         139.1 dB         141.2 dB         139.3 dB
start-up (limit 2 us)                  1.98 us          1.00 us          1.63 us          1.31 us
====================================== ================ ================ ================ ================

The extraction moves little: the supply rejection at ss_hot_low drops from 77 to 67 dB, the leak loop loses 3 degrees, and the start-up at ss_hot_low takes 1.98 us, 20 ns inside its limit.
The same rows miss at the same crossings, by the same amounts to within a millivolt, because the extraction adds wiring capacitance and no DC path.

The misses are listed in ``signoff/pending`` under crossed_ss_hot_low, crossed_ff_cold_low and crossed_tt_rc, with the figures of this pass.
They are not rows of a configuration that CI runs, because the specification's corners are locked; ``make crossed`` prints them again.
