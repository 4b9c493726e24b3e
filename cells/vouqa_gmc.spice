* vouqa_gmc: degenerated gm-C second integrator

.subckt vouqa_gmc VDD VSS YP YN ZP ZN DZP DZN OUTP OUTN IBGMC
X1 VDD VSS YP YN ZP ZN DZP DZN OUTP OUTN IBGMC OUTP OUTN vouqa_gmc_core
.ends vouqa_gmc

* The CMFB sense gates are brought out as SENSEP/SENSEN so that a testbench can
* open the common-mode loop there. Inside the IP they are always tied to OUTP/OUTN.
*
* Loop scaling: Gm/C_g = 1.6e7/k1 per second and R_d C_g = 35.6 ns, both kept from the
* first cut (Gm 0.5 mS, C_g 3.125 pF, R_d 11.4 k at k1 = 0.1). Here k1 = 0.12, so Gm is
* 0.31 mS against an effective C_g of 2.29 pF, and R_d is 15.5 k. The pairs are linear to
* 5 % at 0.31 V (y) and 0.28 V (z); for another k1, R_s scales with it and C_g, R_d follow.
* For more current at the same linear range, R_s, R_d and 1/C_g scale down with it.
*
* Mirrors and their references use the same finger width, because the kit's threshold
* moves with finger width (a 40 um single finger sat 0.11 V above 10 um fingers).
.subckt vouqa_gmc_core VDD VSS YP YN ZP ZN DZP DZN OUTP OUTN IBGMC SENSEP SENSEN

* bias
XMB0 IBGMC IBGMC VSS VSS sg13_lv_nmos w=32u l=2u ng=8          $ 10 uA diode, 4u x 2u fingers
XMB1 NR IBGMC VSS VSS sg13_lv_nmos w=48u l=2u ng=12          $ 15 uA tail replica
XMRYP VBP YP NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica, a quarter on each input
XMRYN VBP YN NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica
XMRZP VBP ZP NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica
XMRZN VBP ZN NR VSS sg13_lv_nmos w=0.9u l=0.13u ng=1          $ input replica
XMBP PB1 VBP VDD VDD sg13_lv_pmos w=90u l=2u ng=9          $ load replica, 10u fingers as the loads
XMBPC VBP VCP PB1 VDD sg13_lv_pmos w=120u l=0.5u ng=6          $ cascode replica, puts PB1 at the LP level
XMB2 VCP IBGMC VSS VSS sg13_lv_nmos w=8u l=2u ng=2          $ 2.5 uA into cascode bias
XMBCP VCP VCP VDD VDD sg13_lv_pmos w=1u l=0.86u ng=1          $ weak diode, VCP ~0.48 V at tt

* y pair
XMTYP SYP IBGMC VSS VSS sg13_lv_nmos w=288u l=2u ng=72          $ 90 uA tail
XMTYN SYN IBGMC VSS VSS sg13_lv_nmos w=288u l=2u ng=72          $ 90 uA tail
XMYP CSN YP SYP VSS sg13_lv_nmos w=18u l=0.13u ng=3          $ short L for high Vth
XMYN CSP YN SYN VSS sg13_lv_nmos w=18u l=0.13u ng=3          $ short L for high Vth
XRSYP SYP MY VSS rppd w=1u l=9.17u          $ half of R_s, 2.38 k
XRSYN MY SYN VSS rppd w=1u l=9.17u          $ half of R_s, 2.38 k

* z pair
XMTZP SZP IBGMC VSS VSS sg13_lv_nmos w=288u l=2u ng=72          $ 90 uA tail
XMTZN SZN IBGMC VSS VSS sg13_lv_nmos w=288u l=2u ng=72          $ 90 uA tail
XMZP CSN ZP SZP VSS sg13_lv_nmos w=18u l=0.13u ng=3          $ matched to y pair
XMZN CSP ZN SZN VSS sg13_lv_nmos w=18u l=0.13u ng=3          $ matched to y pair
XRSZP SZP MZ VSS rppd w=1u l=9.17u          $ half of R_s
XRSZN MZ SZN VSS rppd w=1u l=9.17u          $ half of R_s

* zero DAC
XRDP DZP CSN VSS rppd w=1u l=59.7u          $ 15.5 k
XRDN DZN CSP VSS rppd w=1u l=59.7u          $ 15.5 k

* NMOS cascodes
XMCP OUTP GCP CSP VSS sg13_lv_nmos w=540u l=0.75u ng=36          $ low Vdsat for the bottom of the swing
XMCN OUTN GCN CSN VSS sg13_lv_nmos w=540u l=0.75u ng=36          $ low Vdsat for the bottom of the swing

* cascode regulation
* Each amplifier is split in two halves, one on each pair's R_s midpoint, so the
* cascode sources follow the mean of the y and z source levels on both sides and a
* y-against-z common-mode difference stays common mode at the output.
* The cascode sources sit one aux Vgs less one follower Vsg above that mean, so the
* input Vds follows the input common mode and the input Vdsat over temperature.
XMFP VSS CSP FP FP sg13_lv_pmos w=96u l=0.5u ng=12          $ weak inversion, Vsg sets the input Vds
XMFN VSS CSN FN FN sg13_lv_pmos w=96u l=0.5u ng=12          $ weak inversion, Vsg sets the input Vds
XMFLP FP VBP VDD VDD sg13_lv_pmos w=30u l=2u ng=3          $ 5 uA
XMFLN FN VBP VDD VDD sg13_lv_pmos w=30u l=2u ng=3          $ 5 uA
XMAPY GCP FP MY VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the y midpoint
XMAPZ GCP FP MZ VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the z midpoint
XMANY GCN FN MY VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the y midpoint
XMANZ GCN FN MZ VSS sg13_lv_nmos w=2.2u l=0.13u ng=2          $ half on the z midpoint
XMALP GCP VBP VDD VDD sg13_lv_pmos w=60u l=2u ng=6          $ 10 uA
XMALN GCN VBP VDD VDD sg13_lv_pmos w=60u l=2u ng=6          $ 10 uA

* PMOS loads
XMLP LP VBP VDD VDD sg13_lv_pmos w=870u l=2u ng=87          $ 143 uA fixed part, L = 2u for 1/f
XMLN LN VBP VDD VDD sg13_lv_pmos w=870u l=2u ng=87          $ 143 uA fixed part, L = 2u for 1/f
XMLCP LP VCMFB VDD VDD sg13_lv_pmos w=190u l=2u ng=19          $ 24 uA under CMFB
XMLCN LN VCMFB VDD VDD sg13_lv_pmos w=190u l=2u ng=19          $ 24 uA under CMFB
XMPCP OUTP VCP LP VDD sg13_lv_pmos w=1160u l=0.5u ng=58          $ cascode, top of swing
XMPCN OUTN VCP LN VDD sg13_lv_pmos w=1160u l=0.5u ng=58          $ cascode, top of swing

* CMFB reference
XRCM1 VDD VCMREF VSS rppd w=0.5u l=708u          $ VCMREF = 0.615 VDD
XRCM2 VCMREF VSS VSS rppd w=0.5u l=1132u          $ 1.2 uA divider
XCCM VCMREF VSS cap_cmim w=10u l=10u          $ filters divider noise

* CMFB difference-difference sense
XMTA SA IBGMC VSS VSS sg13_lv_nmos w=16u l=2u ng=4          $ 5 uA
XMTB SB IBGMC VSS VSS sg13_lv_nmos w=16u l=2u ng=4          $ 5 uA
XMSA1 D1 SENSEP SA VSS sg13_lv_nmos w=1u l=2u ng=1          $ moderate inversion, +-0.15 V range
XMSA2 VCMFB VCMREF SA VSS sg13_lv_nmos w=1u l=2u ng=1          $ matched sense device
XMSB1 D1 SENSEN SB VSS sg13_lv_nmos w=1u l=2u ng=1          $ matched sense device
XMSB2 VCMFB VCMREF SB VSS sg13_lv_nmos w=1u l=2u ng=1          $ matched sense device
XMD1 PD1 D1 VDD VDD sg13_lv_pmos w=40u l=2u ng=4          $ dummy load, keeps pairs balanced
XMD1C D1 VCP PD1 VDD sg13_lv_pmos w=40u l=0.5u ng=2          $ cascode replica
XMD2 PD2 VCMFB VDD VDD sg13_lv_pmos w=40u l=2u ng=4          $ 4:19 into the CMFB part
XMD2C VCMFB VCP PD2 VDD sg13_lv_pmos w=40u l=0.5u ng=2          $ cascode replica, PD2 at the LP level

* integrating capacitors
XCGP OUTP VSS cap_cmim w=26.2u l=26.2u          $ 1.03 pF, 2.29 pF with devices and latch
XCGN OUTN VSS cap_cmim w=26.2u l=26.2u          $ matched to XCGP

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
.ends vouqa_gmc_core
