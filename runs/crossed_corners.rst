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
