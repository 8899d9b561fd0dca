* ============================================================================
* noise_cells.spice                  Noise bench cells, fixed test copy
* ============================================================================
* A copy of the netlist that signoff wrote for the noise bench (the
* schematics of commit 4a96541, 2026-12-24), kept fixed for the grouping
* tests so that later edits of the cells do not move their counts. Its port
* lists follow the cells' later ones, without VBN, P2D and P2DB in the first
* integrator and OTA.
* rovsig_bias
.subckt rovsig_bias VDD VSS VBP VBPC VBN VBNC VCMI VOCM
XP1 CD VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XP2 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XN1 CD CD VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 VBP CD CS VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
XR1 CS VSS VSS rppd w=1u l=105u b=0
XS1 SU VSS VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 SU CD VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 VBP SU CD VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 VBN VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
XN3 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XP4 VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4 VBPC VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRS1 VDD VOCM VSS rhigh w=1u l=27.5u b=0
XRS2 VOCM VCMI VSS rhigh w=1u l=13.75u b=0
XRS3 VCMI VSS VSS rhigh w=1u l=13.75u b=0
XP5 VBNC VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XR2 VBNC VSS VSS rppd w=1u l=158u b=0
XCF1 VOCM VSS cap_cmim w=20u l=20u
XCF2 VCMI VSS cap_cmim w=40u l=40u
XCF3 VBNC VSS cap_cmim w=20u l=20u
XCF4 VBP VDD cap_cmim w=20u l=20u
XCF5 VBN VSS cap_cmim w=20u l=20u
XCF6 VBPC VDD cap_cmim w=10u l=10u
XWBP   VBP    VSS    cparasitic c=40f
XWBN   VBN    VSS    cparasitic c=40f
XWBPC  VBPC   VSS    cparasitic c=40f
XWBNC  VBNC   VSS    cparasitic c=40f
.ends rovsig_bias

* rovsig_trim
.subckt rovsig_trim VDD VSS VBP T5 T4 T3 T2 T1 T0 FOLDP FOLDN
XU5 D5 VBP VDD VDD sg13_lv_pmos w=176u l=6.5u ng=32 as=31.79p ad=29.92p ps=198.6u pd=186.9u
XU4 D4 VBP VDD VDD sg13_lv_pmos w=88u l=6.5u ng=16 as=16.83p ad=14.96p ps=105.1u pd=93.44u
XU3 D3 VBP VDD VDD sg13_lv_pmos w=44u l=6.5u ng=8 as=9.35p ad=7.48p ps=58.4u pd=46.72u
XU2 D2 VBP VDD VDD sg13_lv_pmos w=22u l=6.5u ng=4 as=5.61p ad=3.74p ps=35.04u pd=23.36u
XU1 D1 VBP VDD VDD sg13_lv_pmos w=11u l=6.5u ng=2 as=3.74p ad=1.87p ps=23.36u pd=11.68u
XU0 D0 VBP VDD VDD sg13_lv_pmos w=5.5u l=6.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
XSP5 FOLDP N5 D5 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN5 FOLDN T5 D5 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP4 FOLDP N4 D4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN4 FOLDN T4 D4 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP3 FOLDP N3 D3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN3 FOLDN T3 D3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP2 FOLDP N2 D2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 FOLDN T2 D2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP1 FOLDP N1 D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN1 FOLDN T1 D1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP0 FOLDP N0 D0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN0 FOLDN T0 D0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN5 N5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP5 N5 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN4 N4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP4 N4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN3 N3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3 N3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN2 N2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2 N2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN1 N1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1 N1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN0 N0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP0 N0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWP    FOLDP  VSS    cparasitic c=15f
XWN    FOLDN  VSS    cparasitic c=15f
.ends rovsig_trim

* rovsig_clocks
.subckt rovsig_clocks_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rovsig_clocks_inv

.subckt rovsig_clocks_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B MID VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rovsig_clocks_nor2

.subckt rovsig_clocks_nand2 A B Y VDD VSS wn=1u wp=1u
XMNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rovsig_clocks_nand2

.subckt rovsig_clocks_tg A Y EN ENB VDD VSS
XMN A EN Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP A ENB Y VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rovsig_clocks_tg

.subckt rovsig_clocks VDD VSS CLK RESET_N D P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB STRB RST RSTB
XCLKN CLK CLKN VDD VSS rovsig_clocks_inv wn=1u wp=2u
XCLKP CLKN CLKP VDD VSS rovsig_clocks_inv wn=1u wp=2u
XCWCLKN CLKN VSS cparasitic c=5f
XCWCLKP CLKP VSS cparasitic c=5f
XA1 CLKN P2D A1 VDD VSS rovsig_clocks_nor2 wn=0.5u wp=2u
XA2 CLKP P1D A2 VDD VSS rovsig_clocks_nor2 wn=0.5u wp=2u
XB1 A1 B1 VDD VSS rovsig_clocks_inv wn=1u wp=2u
XRG1 B1 C1 VSS rppd w=0.5u l=38u
XCG1 C1 VSS cap_cmim w=11u l=11u
XE1 C1 E1 VDD VSS rovsig_clocks_inv wn=2u wp=4u
XN1 E1 N1 VDD VSS rovsig_clocks_inv wn=1u wp=2u
XP1 N1 P1 VDD VSS rovsig_clocks_inv wn=4u wp=8u
XP1B E1 P1B VDD VSS rovsig_clocks_inv wn=4u wp=8u
XF1 E1 F1 VDD VSS rovsig_clocks_inv wn=1u wp=2u
XRL1 F1 G1 VSS rppd w=0.5u l=18.2u
XCL1 G1 VSS cap_cmim w=11u l=11u
XH1 G1 H1 VDD VSS rovsig_clocks_inv wn=4u wp=8u
XN1D H1 N1D VDD VSS rovsig_clocks_inv wn=1u wp=2u
XP1D N1D P1D VDD VSS rovsig_clocks_inv wn=4u wp=8u
XP1DB H1 P1DB VDD VSS rovsig_clocks_inv wn=4u wp=8u
XB2 A2 B2 VDD VSS rovsig_clocks_inv wn=1u wp=2u
XRG2 B2 C2 VSS rppd w=0.5u l=38u
XCG2 C2 VSS cap_cmim w=11u l=11u
XE2 C2 E2 VDD VSS rovsig_clocks_inv wn=2u wp=4u
XN2 E2 N2 VDD VSS rovsig_clocks_inv wn=1u wp=2u
XP2 N2 P2 VDD VSS rovsig_clocks_inv wn=4u wp=8u
XP2B E2 P2B VDD VSS rovsig_clocks_inv wn=4u wp=8u
XF2 E2 F2 VDD VSS rovsig_clocks_inv wn=1u wp=2u
XRL2 F2 G2 VSS rppd w=0.5u l=18.2u
XCL2 G2 VSS cap_cmim w=11u l=11u
XH2 G2 H2 VDD VSS rovsig_clocks_inv wn=4u wp=8u
XN2D H2 N2D VDD VSS rovsig_clocks_inv wn=1u wp=2u
XP2D N2D P2D VDD VSS rovsig_clocks_inv wn=4u wp=8u
XP2DB H2 P2DB VDD VSS rovsig_clocks_inv wn=4u wp=8u
XCWA1  A1  VSS cparasitic c=3f
XCWB1  B1  VSS cparasitic c=3f
XCWE1  E1  VSS cparasitic c=5f
XCWN1  N1  VSS cparasitic c=3f
XCWF1  F1  VSS cparasitic c=3f
XCWH1  H1  VSS cparasitic c=5f
XCWN1D N1D VSS cparasitic c=3f
XCWA2  A2  VSS cparasitic c=3f
XCWB2  B2  VSS cparasitic c=3f
XCWE2  E2  VSS cparasitic c=5f
XCWN2  N2  VSS cparasitic c=3f
XCWF2  F2  VSS cparasitic c=3f
XCWH2  H2  VSS cparasitic c=5f
XCWN2D N2D VSS cparasitic c=3f
XDN D DN VDD VSS rovsig_clocks_inv wn=0.5u wp=1u
XSPN H2 D SPN VDD VSS rovsig_clocks_nand2 wn=1u wp=1u
XSNN H2 DN SNN VDD VSS rovsig_clocks_nand2 wn=1u wp=1u
XSELP SPN SELP VDD VSS rovsig_clocks_inv wn=2u wp=4u
XSELN SNN SELN VDD VSS rovsig_clocks_inv wn=2u wp=4u
XSPA SPN SPA VDD VSS rovsig_clocks_inv wn=0.5u wp=1u
XSNA SNN SNA VDD VSS rovsig_clocks_inv wn=0.5u wp=1u
XSELPB SPA SELPB VDD VSS rovsig_clocks_inv wn=2u wp=4u
XSELNB SNA SELNB VDD VSS rovsig_clocks_inv wn=2u wp=4u
XCWDN  DN  VSS cparasitic c=3f
XCWSPN SPN VSS cparasitic c=3f
XCWSNN SNN VSS cparasitic c=3f
XCWSPA SPA VSS cparasitic c=2f
XCWSNA SNA VSS cparasitic c=2f
XRNB RESET_N RNB VDD VSS rovsig_clocks_inv wn=0.5u wp=1u
XTM1 RESET_N MA CLKP CLKN VDD VSS rovsig_clocks_tg
XMB MA RESET_N MB VDD VSS rovsig_clocks_nand2 wn=0.5u wp=0.5u
XMF MB MF VDD VSS rovsig_clocks_inv wn=0.5u wp=1u
XTM2 MF MA CLKN CLKP VDD VSS rovsig_clocks_tg
XTS1 MB SA CLKN CLKP VDD VSS rovsig_clocks_tg
XSB SA RNB SB VDD VSS rovsig_clocks_nor2 wn=0.5u wp=1u
XSF SB SF VDD VSS rovsig_clocks_inv wn=0.5u wp=1u
XTS2 SF SA CLKP CLKN VDD VSS rovsig_clocks_tg
XCWMA MA VSS cparasitic c=2f
XCWMB MB VSS cparasitic c=2f
XCWSA SA VSS cparasitic c=2f
XCWSB SB VSS cparasitic c=3f
XRI SB RSTI VDD VSS rovsig_clocks_inv wn=1u wp=2u
XRBI RSTI RSTBI VDD VSS rovsig_clocks_inv wn=1u wp=2u
XRST RSTBI RST VDD VSS rovsig_clocks_inv wn=2u wp=4u
XRSTB RSTI RSTB VDD VSS rovsig_clocks_inv wn=2u wp=4u
XSTN A1 RSTBI STN VDD VSS rovsig_clocks_nand2 wn=1u wp=1u
XSTRB STN STRB VDD VSS rovsig_clocks_inv wn=1u wp=2u
XCWRSTI  RSTI  VSS cparasitic c=3f
XCWRSTBI RSTBI VSS cparasitic c=3f
XCWSTN   STN   VSS cparasitic c=2f
.ends rovsig_clocks

* rovsig_integ1
.subckt rovsig_ota1 VDD VSS INP INN OUTP OUTN FOLDP FOLDN CMC VOCM VBP VBNC P1 P1B P2 P2B
XLP NBL VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XLN NBL NBL VSS VSS sg13_lv_nmos w=40u l=8u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XLM PBL VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XLD PBL PBL VDD VDD sg13_lv_pmos w=128u l=4u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u
XLQ PCL VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLC PCL PCL VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT TAIL VBP VDD VDD sg13_lv_pmos w=100u l=1u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
XMTC TAIL CMC VDD VDD sg13_lv_pmos w=100u l=1u ng=10 as=20.4p ad=17p ps=124.1u pd=103.4u
XM1 FOLDN INP TAIL VDD sg13_lv_pmos w=960u l=1.2u ng=48 as=170p ad=163.2p ps=1017u pd=976.3u
XM2 FOLDP INN TAIL VDD sg13_lv_pmos w=960u l=1.2u ng=48 as=170p ad=163.2p ps=1017u pd=976.3u
XMSP FOLDP NBL VSS VSS sg13_lv_nmos w=190u l=8u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
XMSN FOLDN NBL VSS VSS sg13_lv_nmos w=190u l=8u ng=19 as=34p ad=34p ps=206.8u pd=206.8u
XMNP OUTP GBP FOLDP VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u
XMNN OUTN GBN FOLDN VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u
XMPP UPP PBL VDD VDD sg13_lv_pmos w=140u l=4u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
XMPN UPN PBL VDD VDD sg13_lv_pmos w=140u l=4u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
XMQP OUTP PCL UPP VDD sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
XMQN OUTN PCL UPN VDD sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
XBTP BTP VBP VDD VDD sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=4.25p ps=51.36u pd=25.68u
XBAP GBP FOLDP BTP VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XBRP BDP VBNC BTP VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XBDP BDP BDP VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBMP GBP BDP VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBTN BTN VBP VDD VDD sg13_lv_pmos w=25u l=1u ng=2 as=8.5p ad=4.25p ps=51.36u pd=25.68u
XBAN GBN FOLDN BTN VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XBRN BDN VBNC BTN VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XBDN BDN BDN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBMN GBN BDN VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCD OUTP OUTN cap_cmim w=40u l=40u
XCSP OUTP CMC cap_cmim w=10u l=10u
XCSN OUTN CMC cap_cmim w=10u l=10u
XCRP RTP RBP cap_cmim w=10u l=10u
XCRN RTN RBN cap_cmim w=10u l=10u
XS1PN RTP P1 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1PP RTP P1B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1NN RTN P1 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1NP RTN P1B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2PN RBP P1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2PP RBP P1B CMC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2NN RBN P1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2NP RBN P1B CMC VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3PN RTP P2 VOCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3PP RTP P2B VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3NN RTN P2 VOCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3NP RTN P2B VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4PN RBP P2 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4PP RBP P2B VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4NN RBN P2 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4NP RBN P2B VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWFP   FOLDP  VSS    cparasitic c=20f
XWFN   FOLDN  VSS    cparasitic c=20f
XWGP   GBP    VSS    cparasitic c=4f
XCBP GBP VSS cap_cmim w=8u l=8u
XWGN   GBN    VSS    cparasitic c=4f
XCBN GBN VSS cap_cmim w=8u l=8u
XWT    TAIL   VSS    cparasitic c=20f
XWC    CMC    VSS    cparasitic c=6f
.ends rovsig_ota1

.subckt rovsig_integ1 VDD VSS INP INN REFP REFN VCMI VOCM VBP VBNC P1 P1B P1D P1DB P2 P2B SELP SELPB SELN SELNB RST RSTB FOLDP FOLDN OUTP OUTN VGP VGN CMC
XOTA VDD VSS VGP VGN OUTP OUTN FOLDP FOLDN CMC VOCM VBP VBNC P1 P1B P2 P2B rovsig_ota1
XS1PN INP P1D BSP VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS1PP INP P1DB BSP VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS1NN INN P1D BSN VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS1NP INN P1DB BSN VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRPPN REFP SELP BSP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPPP REFP SELPB BSP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRNPN REFN SELN BSP VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRNPP REFN SELNB BSP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRNNN REFN SELP BSN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRNNP REFN SELPB BSN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPNN REFP SELN BSN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPNP REFP SELNB BSN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS2PN TSP P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2PP TSP P1B VCMI VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2NN TSN P1 VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2NP TSN P1B VCMI VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4PN TSP P2 VGN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4PP TSP P2B VGN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4NN TSN P2 VGP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4NP TSN P2B VGP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRGPN VGN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGPP VGN RSTB VCMI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGNN VGP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGNP VGP RSTB VCMI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XROUN OUTP RST OUTN VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XROUP OUTP RSTB OUTN VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
XCS1P0 TSP BSP cap_cmim w=10u l=10u
XCS1P1 TSP BSP cap_cmim w=10u l=10u
XCS1P2 TSP BSP cap_cmim w=10u l=10u
XCS1P3 TSP BSP cap_cmim w=10u l=10u
XCS1P4 TSP BSP cap_cmim w=10u l=10u
XCS1P5 TSP BSP cap_cmim w=10u l=10u
XCS1P6 TSP BSP cap_cmim w=10u l=10u
XCS1P7 TSP BSP cap_cmim w=10u l=10u
XCS1P8 TSP BSP cap_cmim w=10u l=10u
XCS1P9 TSP BSP cap_cmim w=10u l=10u
XCS1N0 TSN BSN cap_cmim w=10u l=10u
XCS1N1 TSN BSN cap_cmim w=10u l=10u
XCS1N2 TSN BSN cap_cmim w=10u l=10u
XCS1N3 TSN BSN cap_cmim w=10u l=10u
XCS1N4 TSN BSN cap_cmim w=10u l=10u
XCS1N5 TSN BSN cap_cmim w=10u l=10u
XCS1N6 TSN BSN cap_cmim w=10u l=10u
XCS1N7 TSN BSN cap_cmim w=10u l=10u
XCS1N8 TSN BSN cap_cmim w=10u l=10u
XCS1N9 TSN BSN cap_cmim w=10u l=10u
XCI1P00 VGN OUTP cap_cmim w=10u l=10u
XCI1P01 VGN OUTP cap_cmim w=10u l=10u
XCI1P02 VGN OUTP cap_cmim w=10u l=10u
XCI1P03 VGN OUTP cap_cmim w=10u l=10u
XCI1P04 VGN OUTP cap_cmim w=10u l=10u
XCI1P05 VGN OUTP cap_cmim w=10u l=10u
XCI1P06 VGN OUTP cap_cmim w=10u l=10u
XCI1P07 VGN OUTP cap_cmim w=10u l=10u
XCI1P08 VGN OUTP cap_cmim w=10u l=10u
XCI1P09 VGN OUTP cap_cmim w=10u l=10u
XCI1P10 VGN OUTP cap_cmim w=10u l=10u
XCI1P11 VGN OUTP cap_cmim w=10u l=10u
XCI1P12 VGN OUTP cap_cmim w=10u l=10u
XCI1P13 VGN OUTP cap_cmim w=10u l=10u
XCI1P14 VGN OUTP cap_cmim w=10u l=10u
XCI1P15 VGN OUTP cap_cmim w=10u l=10u
XCI1P16 VGN OUTP cap_cmim w=10u l=10u
XCI1P17 VGN OUTP cap_cmim w=10u l=10u
XCI1P18 VGN OUTP cap_cmim w=10u l=10u
XCI1P19 VGN OUTP cap_cmim w=10u l=10u
XCI1P20 VGN OUTP cap_cmim w=10u l=10u
XCI1P21 VGN OUTP cap_cmim w=10u l=10u
XCI1P22 VGN OUTP cap_cmim w=10u l=10u
XCI1P23 VGN OUTP cap_cmim w=10u l=10u
XCI1P24 VGN OUTP cap_cmim w=10u l=10u
XCI1P25 VGN OUTP cap_cmim w=10u l=10u
XCI1P26 VGN OUTP cap_cmim w=10u l=10u
XCI1P27 VGN OUTP cap_cmim w=10u l=10u
XCI1P28 VGN OUTP cap_cmim w=10u l=10u
XCI1P29 VGN OUTP cap_cmim w=10u l=10u
XCI1P30 VGN OUTP cap_cmim w=10u l=10u
XCI1P31 VGN OUTP cap_cmim w=10u l=10u
XCI1P32 VGN OUTP cap_cmim w=10u l=10u
XCI1P33 VGN OUTP cap_cmim w=10u l=10u
XCI1P34 VGN OUTP cap_cmim w=10u l=10u
XCI1P35 VGN OUTP cap_cmim w=10u l=10u
XCI1P36 VGN OUTP cap_cmim w=10u l=10u
XCI1P37 VGN OUTP cap_cmim w=10u l=10u
XCI1P38 VGN OUTP cap_cmim w=10u l=10u
XCI1P39 VGN OUTP cap_cmim w=10u l=10u
XCI1N00 VGP OUTN cap_cmim w=10u l=10u
XCI1N01 VGP OUTN cap_cmim w=10u l=10u
XCI1N02 VGP OUTN cap_cmim w=10u l=10u
XCI1N03 VGP OUTN cap_cmim w=10u l=10u
XCI1N04 VGP OUTN cap_cmim w=10u l=10u
XCI1N05 VGP OUTN cap_cmim w=10u l=10u
XCI1N06 VGP OUTN cap_cmim w=10u l=10u
XCI1N07 VGP OUTN cap_cmim w=10u l=10u
XCI1N08 VGP OUTN cap_cmim w=10u l=10u
XCI1N09 VGP OUTN cap_cmim w=10u l=10u
XCI1N10 VGP OUTN cap_cmim w=10u l=10u
XCI1N11 VGP OUTN cap_cmim w=10u l=10u
XCI1N12 VGP OUTN cap_cmim w=10u l=10u
XCI1N13 VGP OUTN cap_cmim w=10u l=10u
XCI1N14 VGP OUTN cap_cmim w=10u l=10u
XCI1N15 VGP OUTN cap_cmim w=10u l=10u
XCI1N16 VGP OUTN cap_cmim w=10u l=10u
XCI1N17 VGP OUTN cap_cmim w=10u l=10u
XCI1N18 VGP OUTN cap_cmim w=10u l=10u
XCI1N19 VGP OUTN cap_cmim w=10u l=10u
XCI1N20 VGP OUTN cap_cmim w=10u l=10u
XCI1N21 VGP OUTN cap_cmim w=10u l=10u
XCI1N22 VGP OUTN cap_cmim w=10u l=10u
XCI1N23 VGP OUTN cap_cmim w=10u l=10u
XCI1N24 VGP OUTN cap_cmim w=10u l=10u
XCI1N25 VGP OUTN cap_cmim w=10u l=10u
XCI1N26 VGP OUTN cap_cmim w=10u l=10u
XCI1N27 VGP OUTN cap_cmim w=10u l=10u
XCI1N28 VGP OUTN cap_cmim w=10u l=10u
XCI1N29 VGP OUTN cap_cmim w=10u l=10u
XCI1N30 VGP OUTN cap_cmim w=10u l=10u
XCI1N31 VGP OUTN cap_cmim w=10u l=10u
XCI1N32 VGP OUTN cap_cmim w=10u l=10u
XCI1N33 VGP OUTN cap_cmim w=10u l=10u
XCI1N34 VGP OUTN cap_cmim w=10u l=10u
XCI1N35 VGP OUTN cap_cmim w=10u l=10u
XCI1N36 VGP OUTN cap_cmim w=10u l=10u
XCI1N37 VGP OUTN cap_cmim w=10u l=10u
XCI1N38 VGP OUTN cap_cmim w=10u l=10u
XCI1N39 VGP OUTN cap_cmim w=10u l=10u
XWBSP  BSP    VSS    cparasitic c=25f
XWBSN  BSN    VSS    cparasitic c=25f
XWTSP  TSP    VSS    cparasitic c=10f
XWTSN  TSN    VSS    cparasitic c=10f
XWVGP  VGP    VSS    cparasitic c=15f
XWVGN  VGN    VSS    cparasitic c=15f
XWOP   OUTP   VSS    cparasitic c=90f
XWON   OUTN   VSS    cparasitic c=90f
.ends rovsig_integ1

* rovsig_integ2
.subckt rovsig_ota2 VDD VSS INP INN OUTP OUTN CMC VOCM VBP VBPC VBN VBNC P1 P1B P2 P2B
XMT TAIL VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XM1 FOLDN INP TAIL VDD sg13_lv_pmos w=28u l=0.5u ng=4 as=7.14p ad=4.76p ps=44u pd=29.4u
XM2 FOLDP INN TAIL VDD sg13_lv_pmos w=28u l=0.5u ng=4 as=7.14p ad=4.76p ps=44u pd=29.4u
XMSP FOLDP VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XMSN FOLDN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XMCP FOLDP CMC VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMCN FOLDN CMC VSS VSS sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMNP OUTP GBP FOLDP VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XMNN OUTN GBN FOLDN VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XMPP UPP VBP VDD VDD sg13_lv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.4u pd=41.4u
XMPN UPN VBP VDD VDD sg13_lv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.4u pd=41.4u
XMQP OUTP VBPC UPP VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32u pd=21.4u
XMQN OUTN VBPC UPN VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32u pd=21.4u
XBTP BTP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XBAP GBP FOLDP BTP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBRP BDP VBNC BTP VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBDP BDP BDP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBMP GBP BDP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBTN BTN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XBAN GBN FOLDN BTN VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBRN BDN VBNC BTN VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBDN BDN BDN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBMN GBN BDN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCSP OUTP CMC cap_cmim w=7u l=7u
XCSN OUTN CMC cap_cmim w=7u l=7u
XCRP RTP RBP cap_cmim w=7u l=7u
XCRN RTN RBN cap_cmim w=7u l=7u
XS1PN RTP P1 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1PP RTP P1B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1NN RTN P1 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1NP RTN P1B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2PN RBP P1 CMC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2NN RBN P1 CMC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3PN RTP P2 VOCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3PP RTP P2B VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3NN RTN P2 VOCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3NP RTN P2B VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4PN RBP P2 VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4NN RBN P2 VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWFP   FOLDP  VSS    cparasitic c=8f
XWFN   FOLDN  VSS    cparasitic c=8f
XWGP   GBP    VSS    cparasitic c=4f
XWGN   GBN    VSS    cparasitic c=4f
XWT    TAIL   VSS    cparasitic c=6f
XWC    CMC    VSS    cparasitic c=6f
.ends rovsig_ota2

.subckt rovsig_integ2 VDD VSS INP INN REFP REFN VCM VCMI VOCM VBP VBPC VBN VBNC P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB OUTP OUTN VGP VGN CMC
XOTA VDD VSS VGP VGN OUTP OUTN CMC VOCM VBP VBPC VBN VBNC P1 P1B P2 P2B rovsig_ota2
XS1PN INP P1D BSP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1PP INP P1DB BSP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS1NN INN P1D BSN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1NP INN P1DB BSN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSHN BSP P2D BSN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSHP BSP P2DB BSN VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDVPN VCM P1D DSP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDVPP VCM P1DB DSP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDVNN VCM P1D DSN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDVNP VCM P1DB DSN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDRPPN REFP SELP DSP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRPPP REFP SELPB DSP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDRNPN REFN SELN DSP VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDRNPP REFN SELNB DSP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRNNN REFN SELP DSN VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDRNNP REFN SELPB DSN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRPNN REFP SELN DSN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRPNP REFP SELNB DSN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2PN TSP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2PP TSP P1B VCMI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2NN TSN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2NP TSN P1B VCMI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4PN TSP P2 VGN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4PP TSP P2B VGN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4NN TSN P2 VGP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4NP TSN P2B VGP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGPN VGN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGPP VGN RSTB VCMI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGNN VGP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGNP VGP RSTB VCMI VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XROUN OUTP RST OUTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XROUP OUTP RSTB OUTN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCS2P0 TSP BSP cap_cmim w=10u l=10u
XCS2P1 TSP BSP cap_cmim w=10u l=10u
XCS2P2 TSP BSP cap_cmim w=10u l=10u
XCS2P3 TSP BSP cap_cmim w=10u l=10u
XCS2N0 TSN BSN cap_cmim w=10u l=10u
XCS2N1 TSN BSN cap_cmim w=10u l=10u
XCS2N2 TSN BSN cap_cmim w=10u l=10u
XCS2N3 TSN BSN cap_cmim w=10u l=10u
XCD2P0 TSP DSP cap_cmim w=10u l=10u
XCD2P1 TSP DSP cap_cmim w=10u l=10u
XCD2N0 TSN DSN cap_cmim w=10u l=10u
XCD2N1 TSN DSN cap_cmim w=10u l=10u
XCI2P0 VGN OUTP cap_cmim w=10u l=10u
XCI2P1 VGN OUTP cap_cmim w=10u l=10u
XCI2P2 VGN OUTP cap_cmim w=10u l=10u
XCI2P3 VGN OUTP cap_cmim w=10u l=10u
XCI2P4 VGN OUTP cap_cmim w=10u l=10u
XCI2P5 VGN OUTP cap_cmim w=10u l=10u
XCI2P6 VGN OUTP cap_cmim w=10u l=10u
XCI2P7 VGN OUTP cap_cmim w=10u l=10u
XCI2N0 VGP OUTN cap_cmim w=10u l=10u
XCI2N1 VGP OUTN cap_cmim w=10u l=10u
XCI2N2 VGP OUTN cap_cmim w=10u l=10u
XCI2N3 VGP OUTN cap_cmim w=10u l=10u
XCI2N4 VGP OUTN cap_cmim w=10u l=10u
XCI2N5 VGP OUTN cap_cmim w=10u l=10u
XCI2N6 VGP OUTN cap_cmim w=10u l=10u
XCI2N7 VGP OUTN cap_cmim w=10u l=10u
XWBSP  BSP    VSS    cparasitic c=10f
XWBSN  BSN    VSS    cparasitic c=10f
XWDSP  DSP    VSS    cparasitic c=6f
XWDSN  DSN    VSS    cparasitic c=6f
XWTSP  TSP    VSS    cparasitic c=8f
XWTSN  TSN    VSS    cparasitic c=8f
XWVGP  VGP    VSS    cparasitic c=10f
XWVGN  VGN    VSS    cparasitic c=10f
XWOP   OUTP   VSS    cparasitic c=25f
XWON   OUTN   VSS    cparasitic c=25f
.ends rovsig_integ2

* rovsig_quantizer
.subckt rovsig_quantizer_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rovsig_quantizer_inv

.subckt rovsig_quantizer_nor3 A B C Y VDD VSS wn=0.5u wp=2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMPA MID1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB MID2 B MID1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPC Y C MID2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends rovsig_quantizer_nor3

.subckt rovsig_quantizer VDD VSS INP INN STRB RST D BS
XSTRBB STRB STRBB VDD VSS rovsig_quantizer_inv wn=1u wp=2u
XMTAIL TAIL STRBB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINP XDOWN INP TAIL VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMINN XUP INN TAIL VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPD DOWN UP XDOWN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPU UP DOWN XUP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND DOWN UP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNU UP DOWN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT TAIL STRBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRD DOWN STRBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRU UP STRBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXD XDOWN STRBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRXU XUP STRBB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCWTAIL  TAIL  VSS cparasitic c=3f
XCWXDOWN XDOWN VSS cparasitic c=2f
XCWXUP   XUP   VSS cparasitic c=2f
XCWDOWN  DOWN  VSS cparasitic c=3f
XCWUP    UP    VSS cparasitic c=3f
XLQ DOWN RST QB Q VDD VSS rovsig_quantizer_nor3 wn=0.5u wp=2u
XLQB UP VSS Q QB VDD VSS rovsig_quantizer_nor3 wn=0.5u wp=2u
XCWQ  Q  VSS cparasitic c=2f
XCWQB QB VSS cparasitic c=2f
XDUMMY QB QBX VDD VSS rovsig_quantizer_inv wn=0.5u wp=1u
XDN Q DN VDD VSS rovsig_quantizer_inv wn=0.5u wp=1u
XD DN D VDD VSS rovsig_quantizer_inv wn=1u wp=2u
XBS DN BS VDD VSS rovsig_quantizer_inv wn=2u wp=4u
XCWDN DN VSS cparasitic c=3f
XCWD  D  VSS cparasitic c=5f
.ends rovsig_quantizer
