* vouqa_dac: return-to-zero feedback and zero-DAC switches
.subckt vouqa_dac VDD VSS VREFP VREFN CLK Q QB DACP DACN DZP DZN

* Pulse enables
* ONE and ZERO are high only while CLK is low, and Q is held by the latch
* through that half period, so both pulse edges follow the clock.
xenone ONE CLK QB VDD VSS sg13g2_nor2_1
xenzero ZERO CLK Q VDD VSS sg13g2_nor2_1

* Gate drivers
* The AND gate ahead of each driver lets the short open before a pulse switch closes,
* and holds back only the rising edge, by four buffers. With a plain buffer there, the
* pulse carried 1.7 % more charge than the full scale at tt into 5 kOhm. Into the third
* cut's 10 kOhm the switches' share of the path is half as large, and one buffer left
* 2.6 % too much charge (tone gain -0.58 dB); four buffers take it to 0.1 %.
xlateone1 ONEM1 ONE VDD VSS sg13g2_buf_1
xlateone2 ONEM2 ONEM1 VDD VSS sg13g2_buf_1
xlateone3 ONEM3 ONEM2 VDD VSS sg13g2_buf_1
xlateone ONEL ONEM3 VDD VSS sg13g2_buf_1
xdelayone ONEA ONE ONEL VDD VSS sg13g2_and2_1
xlatezero1 ZEROM1 ZERO VDD VSS sg13g2_buf_1
xlatezero2 ZEROM2 ZEROM1 VDD VSS sg13g2_buf_1
xlatezero3 ZEROM3 ZEROM2 VDD VSS sg13g2_buf_1
xlatezero ZEROL ZEROM3 VDD VSS sg13g2_buf_1
xdelayzero ZEROA ZERO ZEROL VDD VSS sg13g2_and2_1
xdrvoneb ONEB ONEA VDD VSS sg13g2_inv_4
xdrvoned ONED ONEB VDD VSS sg13g2_inv_4
xdrvzerob ZEROB ZEROA VDD VSS sg13g2_inv_4
xdrvzerod ZEROD ZEROB VDD VSS sg13g2_inv_4
Cw_oneb ONEB VSS 20f                                           $ estimated wire load
Cw_oned ONED VSS 20f                                           $ estimated wire load
Cw_zerob ZEROB VSS 20f                                         $ estimated wire load
Cw_zerod ZEROD VSS 20f                                         $ estimated wire load

* Short driver
* The short closes only once the NMOS drives, the last switches to open, are low.
* Closing it on CLK alone let VREFN pull both outputs down through it and
* cost the PMOS side about 6 % of its pulse charge.
xidle SHORT ONE ONED ZERO ZEROD VDD VSS sg13g2_nor4_2
xidleb SHORTB SHORT VDD VSS sg13g2_inv_2
Cw_short SHORT VSS 10f                                         $ estimated wire load
Cw_shortb SHORTB VSS 10f                                       $ estimated wire load

* Feedback DAC
XPDP DACP ONEB VREFP VDD sg13_lv_pmos w=64u l=0.13u ng=16      $ 35 Ohm at Vsg 1.1 V
XNDN DACN ONED VREFN VSS sg13_lv_nmos w=36u l=0.13u ng=12      $ 35 Ohm at Vgs 0.9 V
XPDN DACN ZEROB VREFP VDD sg13_lv_pmos w=64u l=0.13u ng=16     $ 35 Ohm at Vsg 1.1 V
XNDP DACP ZEROD VREFN VSS sg13_lv_nmos w=36u l=0.13u ng=12     $ 35 Ohm at Vgs 0.9 V
XNSD DACP SHORT DACN VSS sg13_lv_nmos w=4u l=0.13u ng=2        $ short at 0.7 V, weak Vgs
XPSD DACP SHORTB DACN VDD sg13_lv_pmos w=8u l=0.13u ng=4       $ short at 0.7 V, carries ss_cold

* Zero DAC
* Scaled to the 11.4 kOhm load, so the switch error matches the feedback DAC.
XPZP DZP ONEB VREFP VDD sg13_lv_pmos w=21u l=0.13u ng=6        $ 106 Ohm, load ratio of DAC
XNZN DZN ONED VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=4        $ 106 Ohm, load ratio of DAC
XPZN DZN ZEROB VREFP VDD sg13_lv_pmos w=21u l=0.13u ng=6       $ 106 Ohm, load ratio of DAC
XNZP DZP ZEROD VREFN VSS sg13_lv_nmos w=12u l=0.13u ng=4       $ 106 Ohm, load ratio of DAC
XNSZ DZP SHORT DZN VSS sg13_lv_nmos w=2u l=0.13u ng=1          $ short at 0.5 V
XPSZ DZP SHORTB DZN VDD sg13_lv_pmos w=4u l=0.13u ng=2         $ short at 0.5 V, weak Vsg

* Reference decoupling
XCVP VREFP VSS cap_cmim w=50u l=50u                            $ 3.7 pF, pulse current from local charge
XCVN VREFN VSS cap_cmim w=50u l=50u                            $ 3.7 pF, pulse current from local charge

.ends vouqa_dac
