* vouqa_gmc: degenerated gm-C second integrator

.subckt vouqa_gmc VDD VSS YP YN ZP ZN DZP DZN OUTP OUTN IBGMC
X1 VDD VSS YP YN ZP ZN DZP DZN OUTP OUTN IBGMC OUTP OUTN vouqa_gmc_core
.ends vouqa_gmc

* The CMFB sense gates are brought out as SENSEP/SENSEN so that a testbench can
* open the common-mode loop there. Inside the IP they are always tied to OUTP/OUTN.
*
* Loop scaling: Gm/C_g = 1.6e7/k1 per second and R_d C_g = 35.6 ns, both kept from the
* first cut (Gm 0.5 mS, C_g 3.125 pF, R_d 11.4 k at k1 = 0.1). Here k1 = 0.12, so Gm is
* 0.208 mS against an effective C_g of 1.56 pF, and R_d is 22.8 k. The pairs are linear to
* 5 % at 0.31 V (y) and 0.28 V (z); for another k1, R_s scales with it and C_g, R_d follow.
* For more current at the same linear range, R_s, R_d and 1/C_g scale down with it.
* Most of C_g is device capacitance (loads, cascodes), so the MIM part must be trimmed
* again whenever the loads or cascodes change size.
*
* Mirrors and their references use the same finger width, because the kit's threshold
* moves with finger width (a 40 um single finger sat 0.11 V above 10 um fingers).
* Every PMOS on VBP is a set of 10u x 4u fingers at 0.75 uA each with its own source
* resistor that drops the loads' 25 mV, so the replica sets all of them.
.subckt vouqa_gmc_core VDD VSS YP YN ZP ZN DZP DZN OUTP OUTN IBGMC SENSEP SENSEN

* bias
XMB0 IBGMC IBGMC VSS VSS sg13_lv_nmos w=64u l=2u ng=16          $ 10 uA diode, 4u x 2u fingers
XMB1 NR IBGMC VSS VSS sg13_lv_nmos w=96u l=2u ng=24          $ 15 uA tail replica
XMRYP VBP YP NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica, a quarter on each input
XMRYN VBP YN NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica
XMRZP VBP ZP NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica
XMRZN VBP ZN NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica
XRBP VDD PB1 VSS rppd w=1u l=6.43u          $ 1.67 k
XMBP VBP VBP PB1 VDD sg13_lv_pmos w=200u l=4u ng=20          $ load replica, 15 uA

* VBP start-up
* The gates on VBP hold about 60 pF, which the supply ramp lifts with VDD, and the 15 uA
* replica alone brings VBP down too slowly. XMS3 pulls it down until XMS1 outruns XMS2,
* and then stays off, so the replica alone sets VBP.
XRS1 VDD PS1 VSS rppd w=1u l=21.36u          $ 5.6 k
XMS1 VBPS VBP PS1 VDD sg13_lv_pmos w=60u l=4u ng=6          $ 4.5 uA at the final VBP
XMS2 VBPS IBGMC VSS VSS sg13_lv_nmos w=8u l=2u ng=2          $ 1.25 uA
XMS3 VSS VBPS VBP VDD sg13_lv_pmos w=10u l=0.5u ng=2          $ pulls VBP down while VBPS is low

* y pair
XMTYP SYP IBGMC VSS VSS sg13_lv_nmos w=368u l=2u ng=92          $ 57 uA, weak inversion for Vdsat at ss_cold
XMTYN SYN IBGMC VSS VSS sg13_lv_nmos w=368u l=2u ng=92          $ 57 uA tail
XMYP CSN YP SYP VSS sg13_lv_nmos w=12u l=0.13u ng=3          $ short L for high Vth, 51 uA
XMYN CSP YN SYN VSS sg13_lv_nmos w=12u l=0.13u ng=3          $ short L for high Vth, 51 uA
XRSYP SYP MY VSS rppd w=1u l=13.36u          $ half of R_s, 3.47 k
XRSYN MY SYN VSS rppd w=1u l=13.36u          $ half of R_s, 3.47 k

* z pair
XMTZP SZP IBGMC VSS VSS sg13_lv_nmos w=368u l=2u ng=92          $ 57 uA tail
XMTZN SZN IBGMC VSS VSS sg13_lv_nmos w=368u l=2u ng=92          $ 57 uA tail
XMZP CSN ZP SZP VSS sg13_lv_nmos w=12u l=0.13u ng=3          $ matched to y pair
XMZN CSP ZN SZN VSS sg13_lv_nmos w=12u l=0.13u ng=3          $ matched to y pair
XRSZP SZP MZ VSS rppd w=1u l=13.36u          $ half of R_s
XRSZN MZ SZN VSS rppd w=1u l=13.36u          $ half of R_s

* zero DAC
XRDP DZP CSN VSS rppd w=1u l=87.6u          $ 22.8 k
XRDN DZN CSP VSS rppd w=1u l=87.6u          $ 22.8 k

* NMOS cascodes
XMCP OUTP GCP CSP VSS sg13_lv_nmos w=330u l=0.75u ng=22          $ low Vdsat for the bottom of the swing
XMCN OUTN GCN CSN VSS sg13_lv_nmos w=330u l=0.75u ng=22          $ low Vdsat for the bottom of the swing

* cascode regulation
* Each amplifier is split in two halves, one on each pair's R_s midpoint, so the
* cascode sources follow the mean of the y and z source levels on both sides and a
* y-against-z common-mode difference stays common mode at the output.
* The cascode sources sit one aux Vgs less one follower Vsg above that mean, so the
* input Vds follows the input common mode and the input Vdsat over temperature.
XMFP VSS CSP FP FP sg13_lv_pmos w=72u l=0.5u ng=9          $ weak inversion, Vsg sets the input Vds
XMFN VSS CSN FN FN sg13_lv_pmos w=72u l=0.5u ng=9          $ weak inversion, Vsg sets the input Vds
XRFLP VDD PFP VSS rppd w=1u l=21.36u          $ 5.6 k
XRFLN VDD PFN VSS rppd w=1u l=21.36u          $ 5.6 k
XMFLP FP VBP PFP VDD sg13_lv_pmos w=60u l=4u ng=6          $ 4.5 uA
XMFLN FN VBP PFN VDD sg13_lv_pmos w=60u l=4u ng=6          $ 4.5 uA
XMAPY GCP FP MY VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the y midpoint
XMAPZ GCP FP MZ VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the z midpoint
XMANY GCN FN MY VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the y midpoint
XMANZ GCN FN MZ VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the z midpoint
XRALP VDD PAP VSS rppd w=1u l=9.17u          $ 2.4 k
XRALN VDD PAN VSS rppd w=1u l=9.17u          $ 2.4 k
XMALP GCP VBP PAP VDD sg13_lv_pmos w=140u l=4u ng=14          $ 10.5 uA
XMALN GCN VBP PAN VDD sg13_lv_pmos w=140u l=4u ng=14          $ 10.5 uA

* degenerated PMOS loads
* The fixed part and the CMFB part share one source resistor, so together they act as one
* device with gm R of 0.35 to 0.5. At ff_hot the stack leaves only 25 mV for the resistor
* after the NMOS cascode and the loads' Vdsat, both with 30 mV, at the swing extremes.
* The fingers run at 0.75 uA in weak inversion for the lowest Vdsat at L = 4u.
XRLP VDD LP VSS rppd w=4u l=3.71u          $ 241 Ohm, 25 mV at 104 uA
XRLN VDD LN VSS rppd w=4u l=3.71u          $ 241 Ohm
XMLP OUTP VBP LP VDD sg13_lv_pmos w=1200u l=4u ng=120          $ 90 uA fixed part, L = 4u for ro
XMLN OUTN VBP LN VDD sg13_lv_pmos w=1200u l=4u ng=120          $ 90 uA fixed part, L = 4u for ro
XMLCP OUTP VCMFB LP VDD sg13_lv_pmos w=180u l=4u ng=18          $ 14 uA under CMFB
XMLCN OUTN VCMFB LN VDD sg13_lv_pmos w=180u l=4u ng=18          $ 14 uA under CMFB

* CMFB reference
* VCMREF sits 0.45 of the way from the cascode sources to VDD, so the output common mode
* follows the cascode sources up with temperature and leaves both ends of the swing room.
XRCM1 VDD VCMREF VSS rppd w=0.5u l=825u          $ 420 k
XRCM2 VCMREF CSP VSS rppd w=0.5u l=1342u          $ 698 k
XRCM3 VCMREF CSN VSS rppd w=0.5u l=1342u          $ 698 k
XCCM VCMREF VSS cap_cmim w=10u l=10u          $ filters divider noise

* CMFB difference-difference sense
XMTA SA IBGMC VSS VSS sg13_lv_nmos w=32u l=2u ng=8          $ 5 uA
XMTB SB IBGMC VSS VSS sg13_lv_nmos w=32u l=2u ng=8          $ 5 uA
XMSA1 D1 SENSEP SA VSS sg13_lv_nmos w=1u l=2u ng=1          $ moderate inversion, +-0.15 V range
XMSA2 VCMFB VCMREF SA VSS sg13_lv_nmos w=1u l=2u ng=1          $ matched sense device
XMSB1 D1 SENSEN SB VSS sg13_lv_nmos w=1u l=2u ng=1          $ matched sense device
XMSB2 VCMFB VCMREF SB VSS sg13_lv_nmos w=1u l=2u ng=1          $ matched sense device
XRD1 VDD PD1 VSS rppd w=1u l=19.26u          $ 5.0 k
XRD2 VDD PD2 VSS rppd w=1u l=19.26u          $ 5.0 k
XMD1 D1 D1 PD1 VDD sg13_lv_pmos w=60u l=4u ng=6          $ dummy load, keeps pairs balanced
XMD2 VCMFB VCMFB PD2 VDD sg13_lv_pmos w=60u l=4u ng=6          $ 1:3 into the CMFB part

* integrating capacitors
XCGP OUTP VSS cap_cmim w=15.2u l=15.2u          $ 0.35 pF, 1.56 pF with devices and latch
XCGN OUTN VSS cap_cmim w=15.2u l=15.2u          $ matched to XCGP

* estimated wire loads
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
Cw_csp CSP VSS 15f
Cw_csn CSN VSS 15f
Cw_vcmfb VCMFB VSS 10f
Cw_gcp GCP VSS 20f
Cw_gcn GCN VSS 20f
Cw_fp FP VSS 10f
Cw_fn FN VSS 10f
Cw_my MY VSS 10f
Cw_mz MZ VSS 10f
Cw_lp LP VSS 15f
Cw_ln LN VSS 15f
.ends vouqa_gmc_core
