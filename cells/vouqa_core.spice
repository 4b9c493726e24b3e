* Vouqa core: OTA1, OTA2, bias and the loop filter RC network

.subckt vouqa_ota1 VDD VSS INP INN OUTP OUTN CMSP CMSN VBN VBP VBPC VBNC

* input pair
XM1 DN INP TAIL VSS sg13_lv_nmos w=256u l=1u ng=64   ; weak inversion, gm/Id near 20 at tt, long for 1/f
XM2 DP INN TAIL VSS sg13_lv_nmos w=256u l=1u ng=64   ; matches XM1

* NMOS cascodes
XM3 OUTN VBNC DN VSS sg13_lv_nmos w=320u l=0.5u ng=64   ; wide for the weak-inversion floor of Vdsat
XM4 OUTP VBNC DP VSS sg13_lv_nmos w=320u l=0.5u ng=64   ; matches XM3

* PMOS cascodes
XM5 OUTN VBPC PN VDD sg13_lv_pmos w=640u l=0.3u ng=128   ; short for less output capacitance
XM6 OUTP VBPC PP VDD sg13_lv_pmos w=640u l=0.3u ng=128   ; matches XM5

* PMOS current sources, long for flicker noise
XM7 PN VBP VDD VDD sg13_lv_pmos w=2560u l=2u ng=320   ; 8 um fingers as in the replica
XM8 PP VBP VDD VDD sg13_lv_pmos w=2560u l=2u ng=320   ; matches XM7

* tail: about a fifth fixed from VBN, the rest in triode under the output common mode
XM9 TAIL VBN VSS VSS sg13_lv_nmos w=384u l=2u ng=48   ; 48 fingers of the 1.25 uA diode, 60 uA
XM10 TAIL CMSP VSS VSS sg13_lv_nmos w=20.64u l=6.2u ng=24   ; triode, senses OUTP, 0.86 um fingers
XM11 TAIL CMSN VSS VSS sg13_lv_nmos w=20.64u l=6.2u ng=24   ; triode, senses OUTN, matches XM10

.ends vouqa_ota1

.subckt vouqa_ota2 VDD VSS INP INN OUTP OUTN CMSP CMSN VBN VBP VBPC VBNC VBL

* input pair
XM1 DN INP TAIL VSS sg13_lv_nmos w=128u l=1u ng=32   ; half of OTA1 XM1, same fingers
XM2 DP INN TAIL VSS sg13_lv_nmos w=128u l=1u ng=32   ; matches XM1

* NMOS cascodes
XM3 OUTN VBNC DN VSS sg13_lv_nmos w=160u l=0.5u ng=32   ; half of OTA1 XM3
XM4 OUTP VBNC DP VSS sg13_lv_nmos w=160u l=0.5u ng=32   ; matches XM3

* PMOS cascodes
XM5 OUTN VBPC PN VDD sg13_lv_pmos w=320u l=0.3u ng=64   ; half of OTA1 XM5
XM6 OUTP VBPC PP VDD sg13_lv_pmos w=320u l=0.3u ng=64   ; matches XM5

* PMOS current sources, long for flicker noise
XM7 PN VBP VDD VDD sg13_lv_pmos w=1280u l=2u ng=160   ; half of OTA1 XM7
XM8 PP VBP VDD VDD sg13_lv_pmos w=1280u l=2u ng=160   ; matches XM7

* tail: about a fifth fixed from VBN, the rest in triode under the output common mode
XM9 TAIL VBN VSS VSS sg13_lv_nmos w=192u l=2u ng=24   ; 24 fingers, 30 uA
XM10 TAIL CMSP VSS VSS sg13_lv_nmos w=10.32u l=6.2u ng=12   ; triode, senses OUTP, half of OTA1 XM10
XM11 TAIL CMSN VSS VSS sg13_lv_nmos w=10.32u l=6.2u ng=12   ; triode, senses OUTN, matches XM10

* R_leak's DC current, fed from a replica of the leak path in the bias so that
* the input and cascode branches carry exactly half of OTA1's current
XM12 OUTN VBL VDD VDD sg13_lv_pmos w=48u l=4u ng=4   ; 4 x XML7, 20 uA at tt, long for output resistance
XM13 OUTP VBL VDD VDD sg13_lv_pmos w=48u l=4u ng=4   ; matches XM12

.ends vouqa_ota2

.subckt vouqa_bias VDD VSS VREFP VREFN IBIAS IBGMC VBP VBPC VBNC VBNC2 VBL VBLR

* IBIAS diode, 1.25 uA a finger in every mirror
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=64u l=2u ng=8   ; 10 uA reference

* reference ladders: input common mode at the middle, NMOS cascode bias. OTA2's cascodes
* take the tap one step (31 mV) above OTA1's, because its input pair also carries R_leak's
* current at the swing extremes (17 uA on 53 uA a side) and runs out of drain room first.
XRLCM1 VREFP LCM_1 VSS rppd w=1u l=38.9u
XRLCM2 LCM_1 LCM_2 VSS rppd w=1u l=38.9u
XRLCM3 LCM_2 LCM_3 VSS rppd w=1u l=38.9u
XRLCM4 LCM_3 LCM_4 VSS rppd w=1u l=38.9u
XRLCM5 LCM_4 LCM_5 VSS rppd w=1u l=38.9u
XRLCM6 LCM_5 LCM_6 VSS rppd w=1u l=38.9u
XRLCM7 LCM_6 LCM_7 VSS rppd w=1u l=38.9u
XRLCM8 LCM_7 VCMIN VSS rppd w=1u l=38.9u
XRLCM9 VCMIN LCM_9 VSS rppd w=1u l=38.9u
XRLCM10 LCM_9 LCM_10 VSS rppd w=1u l=38.9u
XRLCM11 LCM_10 LCM_11 VSS rppd w=1u l=38.9u
XRLCM12 LCM_11 LCM_12 VSS rppd w=1u l=38.9u
XRLCM13 LCM_12 LCM_13 VSS rppd w=1u l=38.9u
XRLCM14 LCM_13 LCM_14 VSS rppd w=1u l=38.9u
XRLCM15 LCM_14 LCM_15 VSS rppd w=1u l=38.9u
XRLCM16 LCM_15 VREFN VSS rppd w=1u l=38.9u
XRLNC1 VREFP LNC_1 VSS rppd w=1u l=38.9u
XRLNC2 LNC_1 LNC_2 VSS rppd w=1u l=38.9u
XRLNC3 LNC_2 LNC_3 VSS rppd w=1u l=38.9u
XRLNC4 LNC_3 LNC_4 VSS rppd w=1u l=38.9u
XRLNC5 LNC_4 LNC_5 VSS rppd w=1u l=38.9u
XRLNC6 LNC_5 VBNC2 VSS rppd w=1u l=38.9u
XRLNC7 VBNC2 VBNC VSS rppd w=1u l=38.9u
XRLNC8 VBNC LNC_8 VSS rppd w=1u l=38.9u
XRLNC9 LNC_8 LNC_9 VSS rppd w=1u l=38.9u
XRLNC10 LNC_9 LNC_10 VSS rppd w=1u l=38.9u
XRLNC11 LNC_10 LNC_11 VSS rppd w=1u l=38.9u
XRLNC12 LNC_11 LNC_12 VSS rppd w=1u l=38.9u
XRLNC13 LNC_12 LNC_13 VSS rppd w=1u l=38.9u
XRLNC14 LNC_13 LNC_14 VSS rppd w=1u l=38.9u
XRLNC15 LNC_14 LNC_15 VSS rppd w=1u l=38.9u
XRLNC16 LNC_15 LNC_16 VSS rppd w=1u l=38.9u
XRLNC17 LNC_16 LNC_17 VSS rppd w=1u l=38.9u
XRLNC18 LNC_17 LNC_18 VSS rppd w=1u l=38.9u
XRLNC19 LNC_18 LNC_19 VSS rppd w=1u l=38.9u
XRLNC20 LNC_19 LNC_20 VSS rppd w=1u l=38.9u
XRLNC21 LNC_20 LNC_21 VSS rppd w=1u l=38.9u
XRLNC22 LNC_21 LNC_22 VSS rppd w=1u l=38.9u
XRLNC23 LNC_22 LNC_23 VSS rppd w=1u l=38.9u
XRLNC24 LNC_23 LNC_24 VSS rppd w=1u l=38.9u
XRLNC25 LNC_24 LNC_25 VSS rppd w=1u l=38.9u
XRLNC26 LNC_25 VREFN VSS rppd w=1u l=38.9u
XCBNC VBNC VSS cap_cmim w=38u l=38u   ; filters DAC kicks on VREFP
XCBNC2 VBNC2 VSS cap_cmim w=38u l=38u   ; as XCBNC
XCCMIN VCMIN VSS cap_cmim w=38u l=38u   ; as XCBNC

* output common-mode target, VDD / 2 + VREFP / 6 (0.72, 0.75 and 0.78 V at ss_cold, tt
* and ff_hot). It rises with VDD twice as fast as a plain quarter tap would, because the
* bottom of the OTA stack rises at the fast hot corner while the top has no room at tt.
XRCA1 VDD RCA_1 VSS rppd w=1u l=155.5u
XRCA2 RCA_1 VCMREF VSS rppd w=1u l=155.5u
XRCB1 VREFP RCB_1 VSS rppd w=1u l=155.5u
XRCB2 RCB_1 RCB_2 VSS rppd w=1u l=155.5u
XRCB3 RCB_2 RCB_3 VSS rppd w=1u l=155.5u
XRCB4 RCB_3 RCB_4 VSS rppd w=1u l=155.5u
XRCB5 RCB_4 RCB_5 VSS rppd w=1u l=155.5u
XRCB6 RCB_5 VCMREF VSS rppd w=1u l=155.5u
XRCC1 VCMREF RCC_1 VSS rppd w=1u l=155.5u
XRCC2 RCC_1 RCC_2 VSS rppd w=1u l=155.5u
XRCC3 RCC_2 VSS VSS rppd w=1u l=155.5u
XCCMREF VCMREF VSS cap_cmim w=38u l=38u   ; keeps VCMREF quiet above the OTA loops

* PMOS cascode bias. XMB2 is wide and sits about 140 mV above VBPC through XRPC1 and
* XRPC2, so VBPC rises by 17 mV at ff_hot and falls by 20 mV at ss_cold against a plain
* diode. That moves room from the PMOS sources to the PMOS cascodes where the
* swing needs it, and leaves the sources 35 mV at tt.
XMB2 PCD PCD VDD VDD sg13_lv_pmos w=12u l=0.3u ng=3   ; gm/Id 20 at tt, 4 um fingers
XRPC1 PCD RPC_1 VSS rppd w=1u l=40u   ; with XRPC2, 140 mV at tt
XRPC2 RPC_1 VBPC VSS rppd w=1u l=40u
XMB3 VBPC IBIAS VSS VSS sg13_lv_nmos w=32u l=2u ng=4   ; 4 fingers of the diode, 6.7 uA at tt


* replica half-circuit at 1/8 of an OTA1 half, whose cascode diode sets VBP. At 1/16
* VBP settled after power-up with a time constant near 0.5 us.
XMR1 RD VCMIN RT VSS sg13_lv_nmos w=32u l=1u ng=8   ; XM1 / 8
XMR3 VBP VBNC RD VSS sg13_lv_nmos w=40u l=0.5u ng=8   ; XM3 / 8
XMR5 VBP VBPC RPS VDD sg13_lv_pmos w=80u l=0.3u ng=16   ; XM5 / 8
XMR7 RPS VBP VDD VDD sg13_lv_pmos w=320u l=2u ng=40   ; XM7 / 8
XMR9 RT IBIAS VSS VSS sg13_lv_nmos w=24u l=2u ng=3   ; XM9 / 16
XMR10 RT VCMREF VSS VSS sg13_lv_nmos w=2.58u l=6.2u ng=3   ; XM10 / 8, gate at the target

* leak replica: XML7 feeds an image of R_leak and the dummy legs at 4 times their
* impedance, and the amplifier holds its top at VCMREF, so VBL gives OTA2's feed
* devices R_leak's DC current at every corner. XML7's gate comes out as VBLR, which
* the core ties to VBL, so that a testbench can open the leak loop between the two.
XML7 ZR VBLR VDD VDD sg13_lv_pmos w=12u l=4u ng=1   ; XM12 / 4

* image of R_leak, the dummy leg and R_fbc, whose DAC level is the mean of the references
XRLK1 ZR LRK_1 VSS rppd w=2u l=96.5u
XRLK2 LRK_1 LRK_2 VSS rppd w=2u l=96.5u
XRLK3 LRK_2 LRK_3 VSS rppd w=2u l=96.5u
XRLK4 LRK_3 SR VSS rppd w=2u l=96.5u
XRLD1 SR LRD_1 VSS rppd w=2u l=96.5u
XRLD2 LRD_1 LRD_2 VSS rppd w=2u l=96.5u
XRLD3 LRD_2 LRD_3 VSS rppd w=2u l=96.5u
XRLD4 LRD_3 LRD_4 VSS rppd w=2u l=96.5u
XRLD5 LRD_4 LRD_5 VSS rppd w=2u l=96.5u
XRLD6 LRD_5 LRD_6 VSS rppd w=2u l=96.5u
XRLD7 LRD_6 LRD_7 VSS rppd w=2u l=96.5u
XRLD8 LRD_7 VSS VSS rppd w=2u l=96.5u
XRLFP1 SR RLFP_1 VSS rppd w=2u l=247.4u
XRLFP2 RLFP_1 RLFP_2 VSS rppd w=2u l=247.4u
XRLFP3 RLFP_2 RLFP_3 VSS rppd w=2u l=247.4u
XRLFP4 RLFP_3 RLFP_4 VSS rppd w=2u l=247.4u
XRLFP5 RLFP_4 VREFP VSS rppd w=2u l=247.4u
XRLFN1 SR RLFN_1 VSS rppd w=2u l=247.4u
XRLFN2 RLFN_1 RLFN_2 VSS rppd w=2u l=247.4u
XRLFN3 RLFN_2 RLFN_3 VSS rppd w=2u l=247.4u
XRLFN4 RLFN_3 RLFN_4 VSS rppd w=2u l=247.4u
XRLFN5 RLFN_4 VREFN VSS rppd w=2u l=247.4u

* leak amplifier
XMLA1 LA ZR LT VSS sg13_lv_nmos w=8u l=1u ng=2   ; gm/Id 23, 3 uA
XMLA2 VBL VCMREF LT VSS sg13_lv_nmos w=8u l=1u ng=2   ; matches XMLA1
XMLA3 LA LA VDD VDD sg13_lv_pmos w=4u l=1u ng=1   ; mirror load
XMLA4 VBL LA VDD VDD sg13_lv_pmos w=4u l=1u ng=1   ; matches XMLA3
XMLA5 LT IBIAS VSS VSS sg13_lv_nmos w=32u l=2u ng=4   ; 4 fingers of the diode, 6 uA
XCVBL VDD VBL cap_cmim w=38u l=38u   ; dominant pole of the leak loop

* IBGMC source
* XMB4 gains about a third of its current per 0.4 V of extra Vds at L = 2 um, so its
* cascode XMB7 holds its drain at the IBIAS level. XMB10 copies one finger of XMB0 and
* XMB8 one finger of XMB7, so XMB7's source sits where XMB10's gate does. Their 1 uA
* comes from PCD, which is up before VBG, so the loop through VBG cannot rest at zero.
XMB4 BG4 IBIAS VSS VSS sg13_lv_nmos w=64u l=2u ng=8   ; 8 fingers of the diode, 10 uA
XMB7 VBG VBC BG4 VSS sg13_lv_nmos w=64u l=4u ng=8   ; cascode, long against DIBL
XMB8 VBC VBC BGR VSS sg13_lv_nmos w=8u l=4u ng=1   ; one finger of XMB7
XMB9 VBC PCD VDD VDD sg13_lv_pmos w=4u l=1u ng=1   ; about 1 uA, need not be exact
XMB10 BGR BGR VSS VSS sg13_lv_nmos w=8u l=2u ng=1   ; one finger of XMB0
XMB5 VBG VBG VDD VDD sg13_lv_pmos w=24u l=4u ng=16   ; long for rds match
XMB6 IBGMC VBG VDD VDD sg13_lv_pmos w=24u l=4u ng=16   ; matches XMB5

* VBP is bypassed to VDD because its noise reaches x1 and z as common mode. The bottom
* plates sit on VDD, so that their substrate capacitance does not hold VBP back from the supply.
XCVBP1 VBP VDD cap_cmim w=38u l=38u
XCVBP2 VBP VDD cap_cmim w=38u l=38u
XCVBP3 VBP VDD cap_cmim w=38u l=38u
XCVBP4 VBP VDD cap_cmim w=38u l=38u
XCVBP5 VBP VDD cap_cmim w=38u l=38u

* VBP start-up
* The bypass and the OTA source gates hold about 90 pF on VBP, and the bypass lifts it
* with the supply ramp. XMS3 pulls it down until XMS1, six fingers of the replica's
* source, outruns one finger's sink, and then stays off, so the replica alone sets VBP.
XMS1 VBPS VBP VDD VDD sg13_lv_pmos w=48u l=2u ng=6   ; six fingers of XMR7, about 2.6 uA at the final VBP
XMS2 VBPS IBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=1   ; one finger of the diode
XMS3 VSS VBPS VBP VDD sg13_lv_pmos w=10u l=0.5u ng=2   ; about 0.1 mA while VBPS is low

.ends vouqa_bias

.subckt vouqa_rc VSS INP INN DACP DACN X2P X2N X1P X1N S1P S1N YP YN ZP ZN S2P S2N
* unit bar w=2u l=19.07u (2.5k), unit capacitor w=38u l=38u (2.17 pF)
* R_in = R_fb = 10k a side keeps each DAC pulse near 40 uA a side at tt, well inside
* OTA1's branch current, with k1 = 0.12 from six units of C1.

* input resistors, P side (4 bars, 10k)
XRINP1 INP RINP_1 VSS rppd w=2u l=19.07u
XRINP2 RINP_1 MIP VSS rppd w=2u l=19.07u
XRINBP1 MIP RINBP_1 VSS rppd w=2u l=19.07u
XRINBP2 RINBP_1 S1P VSS rppd w=2u l=19.07u

* input resistors, N side (4 bars, 10k)
XRINN1 INN RINN_1 VSS rppd w=2u l=19.07u
XRINN2 RINN_1 MIN VSS rppd w=2u l=19.07u
XRINBN1 MIN RINBN_1 VSS rppd w=2u l=19.07u
XRINBN2 RINBN_1 S1N VSS rppd w=2u l=19.07u

* C_in between the midpoints (8 units, 17.4 pF, input pole near 1.8 MHz)
* Half the units are turned over so that both midpoints carry the same bottom-plate load.
* The pole sits this low because OTA1's input pair mixes out-of-band interferers into the band.
XCIN1 MIP MIN cap_cmim w=38u l=38u
XCIN2 MIN MIP cap_cmim w=38u l=38u
XCIN3 MIP MIN cap_cmim w=38u l=38u
XCIN4 MIN MIP cap_cmim w=38u l=38u
XCIN5 MIP MIN cap_cmim w=38u l=38u
XCIN6 MIN MIP cap_cmim w=38u l=38u
XCIN7 MIP MIN cap_cmim w=38u l=38u
XCIN8 MIN MIP cap_cmim w=38u l=38u

* DAC resistor into S1N (4 bars, 10k)
XRFBP1 DACP FBP_1 VSS rppd w=2u l=19.07u
XRFBP2 FBP_1 FBP_2 VSS rppd w=2u l=19.07u
XRFBP3 FBP_2 FBP_3 VSS rppd w=2u l=19.07u
XRFBP4 FBP_3 S1N VSS rppd w=2u l=19.07u

* DAC resistor into S1P (4 bars, 10k)
XRFBN1 DACN FBN_1 VSS rppd w=2u l=19.07u
XRFBN2 FBN_1 FBN_2 VSS rppd w=2u l=19.07u
XRFBN3 FBN_2 FBN_3 VSS rppd w=2u l=19.07u
XRFBN4 FBN_3 S1P VSS rppd w=2u l=19.07u

* resonator resistor X2P into S1N (778k, not from the unit)
XRGP1 X2P RGP_1 VSS rppd w=0.5u l=95.5u
XRGP2 RGP_1 RGP_2 VSS rppd w=0.5u l=95.5u
XRGP3 RGP_2 RGP_3 VSS rppd w=0.5u l=95.5u
XRGP4 RGP_3 RGP_4 VSS rppd w=0.5u l=95.5u
XRGP5 RGP_4 RGP_5 VSS rppd w=0.5u l=95.5u
XRGP6 RGP_5 RGP_6 VSS rppd w=0.5u l=95.5u
XRGP7 RGP_6 RGP_7 VSS rppd w=0.5u l=95.5u
XRGP8 RGP_7 RGP_8 VSS rppd w=0.5u l=95.5u
XRGP9 RGP_8 RGP_9 VSS rppd w=0.5u l=95.5u
XRGP10 RGP_9 RGP_10 VSS rppd w=0.5u l=95.5u
XRGP11 RGP_10 RGP_11 VSS rppd w=0.5u l=95.5u
XRGP12 RGP_11 RGP_12 VSS rppd w=0.5u l=95.5u
XRGP13 RGP_12 RGP_13 VSS rppd w=0.5u l=95.5u
XRGP14 RGP_13 RGP_14 VSS rppd w=0.5u l=95.5u
XRGP15 RGP_14 RGP_15 VSS rppd w=0.5u l=95.5u
XRGP16 RGP_15 S1N VSS rppd w=0.5u l=95.5u

* resonator resistor X2N into S1P (778k, not from the unit)
XRGN1 X2N RGN_1 VSS rppd w=0.5u l=95.5u
XRGN2 RGN_1 RGN_2 VSS rppd w=0.5u l=95.5u
XRGN3 RGN_2 RGN_3 VSS rppd w=0.5u l=95.5u
XRGN4 RGN_3 RGN_4 VSS rppd w=0.5u l=95.5u
XRGN5 RGN_4 RGN_5 VSS rppd w=0.5u l=95.5u
XRGN6 RGN_5 RGN_6 VSS rppd w=0.5u l=95.5u
XRGN7 RGN_6 RGN_7 VSS rppd w=0.5u l=95.5u
XRGN8 RGN_7 RGN_8 VSS rppd w=0.5u l=95.5u
XRGN9 RGN_8 RGN_9 VSS rppd w=0.5u l=95.5u
XRGN10 RGN_9 RGN_10 VSS rppd w=0.5u l=95.5u
XRGN11 RGN_10 RGN_11 VSS rppd w=0.5u l=95.5u
XRGN12 RGN_11 RGN_12 VSS rppd w=0.5u l=95.5u
XRGN13 RGN_12 RGN_13 VSS rppd w=0.5u l=95.5u
XRGN14 RGN_13 RGN_14 VSS rppd w=0.5u l=95.5u
XRGN15 RGN_14 RGN_15 VSS rppd w=0.5u l=95.5u
XRGN16 RGN_15 S1P VSS rppd w=0.5u l=95.5u

* C1 from S1P to X1N (6 units)
XC1P1 S1P X1N cap_cmim w=38u l=38u
XC1P2 S1P X1N cap_cmim w=38u l=38u
XC1P3 S1P X1N cap_cmim w=38u l=38u
XC1P4 S1P X1N cap_cmim w=38u l=38u
XC1P5 S1P X1N cap_cmim w=38u l=38u
XC1P6 S1P X1N cap_cmim w=38u l=38u

* C1 from S1N to X1P (6 units)
XC1N1 S1N X1P cap_cmim w=38u l=38u
XC1N2 S1N X1P cap_cmim w=38u l=38u
XC1N3 S1N X1P cap_cmim w=38u l=38u
XC1N4 S1N X1P cap_cmim w=38u l=38u
XC1N5 S1N X1P cap_cmim w=38u l=38u
XC1N6 S1N X1P cap_cmim w=38u l=38u

* fp = 1.95 MHz from 7.5k over five units rather than 3.75k over ten, because x1 sees C_LP
* in the band and OTA1's loop gain falls with every picofarad there
* R_LP and C_LP, P side (3 bars, 5 units)
XRLPP1 X1P LPP_1 VSS rppd w=2u l=19.07u
XRLPP2 LPP_1 LPP_2 VSS rppd w=2u l=19.07u
XRLPP3 LPP_2 YP VSS rppd w=2u l=19.07u
XCLPP1 YP VSS cap_cmim w=38u l=38u
XCLPP2 YP VSS cap_cmim w=38u l=38u
XCLPP3 YP VSS cap_cmim w=38u l=38u
XCLPP4 YP VSS cap_cmim w=38u l=38u
XCLPP5 YP VSS cap_cmim w=38u l=38u

* R_LP and C_LP, N side (3 bars, 5 units)
XRLPN1 X1N LPN_1 VSS rppd w=2u l=19.07u
XRLPN2 LPN_1 LPN_2 VSS rppd w=2u l=19.07u
XRLPN3 LPN_2 YN VSS rppd w=2u l=19.07u
XCLPN1 YN VSS cap_cmim w=38u l=38u
XCLPN2 YN VSS cap_cmim w=38u l=38u
XCLPN3 YN VSS cap_cmim w=38u l=38u
XCLPN4 YN VSS cap_cmim w=38u l=38u
XCLPN5 YN VSS cap_cmim w=38u l=38u

* compensating DAC resistor into S2N (8 bars)
XRFBCP1 DACP FBCP_1 VSS rppd w=2u l=19.07u
XRFBCP2 FBCP_1 FBCP_2 VSS rppd w=2u l=19.07u
XRFBCP3 FBCP_2 FBCP_3 VSS rppd w=2u l=19.07u
XRFBCP4 FBCP_3 FBCP_4 VSS rppd w=2u l=19.07u
XRFBCP5 FBCP_4 FBCP_5 VSS rppd w=2u l=19.07u
XRFBCP6 FBCP_5 FBCP_6 VSS rppd w=2u l=19.07u
XRFBCP7 FBCP_6 FBCP_7 VSS rppd w=2u l=19.07u
XRFBCP8 FBCP_7 S2N VSS rppd w=2u l=19.07u

* compensating DAC resistor into S2P (8 bars)
XRFBCN1 DACN FBCN_1 VSS rppd w=2u l=19.07u
XRFBCN2 FBCN_1 FBCN_2 VSS rppd w=2u l=19.07u
XRFBCN3 FBCN_2 FBCN_3 VSS rppd w=2u l=19.07u
XRFBCN4 FBCN_3 FBCN_4 VSS rppd w=2u l=19.07u
XRFBCN5 FBCN_4 FBCN_5 VSS rppd w=2u l=19.07u
XRFBCN6 FBCN_5 FBCN_6 VSS rppd w=2u l=19.07u
XRFBCN7 FBCN_6 FBCN_7 VSS rppd w=2u l=19.07u
XRFBCN8 FBCN_7 S2P VSS rppd w=2u l=19.07u

* C_c and R_leak from S2P to ZN (3 units, 5 bars)
XCCP1 S2P ZN cap_cmim w=38u l=38u
XCCP2 S2P ZN cap_cmim w=38u l=38u
XCCP3 S2P ZN cap_cmim w=38u l=38u
XRLKP1 S2P LKP_1 VSS rppd w=2u l=19.07u
XRLKP2 LKP_1 LKP_2 VSS rppd w=2u l=19.07u
XRLKP3 LKP_2 LKP_3 VSS rppd w=2u l=19.07u
XRLKP4 LKP_3 LKP_4 VSS rppd w=2u l=19.07u
XRLKP5 LKP_4 ZN VSS rppd w=2u l=19.07u

* C_c and R_leak from S2N to ZP (3 units, 5 bars)
XCCN1 S2N ZP cap_cmim w=38u l=38u
XCCN2 S2N ZP cap_cmim w=38u l=38u
XCCN3 S2N ZP cap_cmim w=38u l=38u
XRLKN1 S2N LKN_1 VSS rppd w=2u l=19.07u
XRLKN2 LKN_1 LKN_2 VSS rppd w=2u l=19.07u
XRLKN3 LKN_2 LKN_3 VSS rppd w=2u l=19.07u
XRLKN4 LKN_3 LKN_4 VSS rppd w=2u l=19.07u
XRLKN5 LKN_4 ZP VSS rppd w=2u l=19.07u

* OTA2 dummy input legs (10 bars a side) to VSS: with z at 0.25 V above S2 they
* take R_leak's DC current, so S2 sits at S1's level
XRDIP1 S2P DIP_1 VSS rppd w=2u l=19.07u
XRDIP2 DIP_1 DIP_2 VSS rppd w=2u l=19.07u
XRDIP3 DIP_2 DIP_3 VSS rppd w=2u l=19.07u
XRDIP4 DIP_3 DIP_4 VSS rppd w=2u l=19.07u
XRDIP5 DIP_4 DIP_5 VSS rppd w=2u l=19.07u
XRDIP6 DIP_5 DIP_6 VSS rppd w=2u l=19.07u
XRDIP7 DIP_6 DIP_7 VSS rppd w=2u l=19.07u
XRDIP8 DIP_7 DIP_8 VSS rppd w=2u l=19.07u
XRDIP9 DIP_8 DIP_9 VSS rppd w=2u l=19.07u
XRDIP10 DIP_9 VSS VSS rppd w=2u l=19.07u
XRDIN1 S2N DIN_1 VSS rppd w=2u l=19.07u
XRDIN2 DIN_1 DIN_2 VSS rppd w=2u l=19.07u
XRDIN3 DIN_2 DIN_3 VSS rppd w=2u l=19.07u
XRDIN4 DIN_3 DIN_4 VSS rppd w=2u l=19.07u
XRDIN5 DIN_4 DIN_5 VSS rppd w=2u l=19.07u
XRDIN6 DIN_5 DIN_6 VSS rppd w=2u l=19.07u
XRDIN7 DIN_6 DIN_7 VSS rppd w=2u l=19.07u
XRDIN8 DIN_7 DIN_8 VSS rppd w=2u l=19.07u
XRDIN9 DIN_8 DIN_9 VSS rppd w=2u l=19.07u
XRDIN10 DIN_9 VSS VSS rppd w=2u l=19.07u

* OTA2 dummy output leg, P side (10 bars, 2 units), sized for the path sum
XRDOP1 ZP DOP_1 VSS rppd w=2u l=19.07u
XRDOP2 DOP_1 DOP_2 VSS rppd w=2u l=19.07u
XRDOP3 DOP_2 DOP_3 VSS rppd w=2u l=19.07u
XRDOP4 DOP_3 DOP_4 VSS rppd w=2u l=19.07u
XRDOP5 DOP_4 DOP_5 VSS rppd w=2u l=19.07u
XRDOP6 DOP_5 DOP_6 VSS rppd w=2u l=19.07u
XRDOP7 DOP_6 DOP_7 VSS rppd w=2u l=19.07u
XRDOP8 DOP_7 DOP_8 VSS rppd w=2u l=19.07u
XRDOP9 DOP_8 DOP_9 VSS rppd w=2u l=19.07u
XRDOP10 DOP_9 DOPY VSS rppd w=2u l=19.07u
XCDOP1 DOPY VSS cap_cmim w=38u l=38u
XCDOP2 DOPY VSS cap_cmim w=38u l=38u

* OTA2 dummy output leg, N side (10 bars, 2 units), sized for the path sum
XRDON1 ZN DON_1 VSS rppd w=2u l=19.07u
XRDON2 DON_1 DON_2 VSS rppd w=2u l=19.07u
XRDON3 DON_2 DON_3 VSS rppd w=2u l=19.07u
XRDON4 DON_3 DON_4 VSS rppd w=2u l=19.07u
XRDON5 DON_4 DON_5 VSS rppd w=2u l=19.07u
XRDON6 DON_5 DON_6 VSS rppd w=2u l=19.07u
XRDON7 DON_6 DON_7 VSS rppd w=2u l=19.07u
XRDON8 DON_7 DON_8 VSS rppd w=2u l=19.07u
XRDON9 DON_8 DON_9 VSS rppd w=2u l=19.07u
XRDON10 DON_9 DONY VSS rppd w=2u l=19.07u
XCDON1 DONY VSS cap_cmim w=38u l=38u
XCDON2 DONY VSS cap_cmim w=38u l=38u

.ends vouqa_rc

.subckt vouqa_core VDD VSS INP INN DACP DACN X2P X2N YP YN ZP ZN VREFP VREFN IBIAS IBGMC

xbias VDD VSS VREFP VREFN IBIAS IBGMC VBP VBPC VBNC VBNC2 VBL VBL vouqa_bias
xota1 VDD VSS S1P S1N X1P X1N X1P X1N IBIAS VBP VBPC VBNC vouqa_ota1
xota2 VDD VSS S2P S2N ZP ZN ZP ZN IBIAS VBP VBPC VBNC2 VBL vouqa_ota2
xrc VSS INP INN DACP DACN X2P X2N X1P X1N S1P S1N YP YN ZP ZN S2P S2N vouqa_rc

.ends vouqa_core
