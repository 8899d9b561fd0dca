* ============================================================================
* rovsig_ota1.spice                  First OTA, gain-boosted folded cascode
* ============================================================================
.subckt rovsig_ota1 VDD VSS INP INN OUTP OUTN FOLDP FOLDN CMC VOCM VBP VBPC VBN VBNC
+ P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* VBP sets 0.4 uA per um of width in PMOS of L = 1 um, so widths below scale
* the bias block's 10u/1u diode. INP drains into FOLDN, so a positive input
* lowers OUTN and OUTP - OUTN = +A (INP - INN).
XMT    TAIL   VBP    VDD    VDD  sg13_lv_pmos w=120u l=1u   ng=12 as=23.8p ad=20.4p ps=145u  pd=124u  $ 48 uA tail
XM1    FOLDN  INP    TAIL   VDD  sg13_lv_pmos w=80u  l=0.5u ng=8  as=17p   ad=13.6p ps=103u  pd=82.7u $ weak inversion, large area for 1/f
XM2    FOLDP  INN    TAIL   VDD  sg13_lv_pmos w=80u  l=0.5u ng=8  as=17p   ad=13.6p ps=103u  pd=82.7u $ weak inversion, large area for 1/f

* ----------------------------------------------------------------------------
* Folding sinks
* ----------------------------------------------------------------------------
* Seven tenths of each sink is fixed by VBN, the rest is steered by the
* common-mode feedback, which also absorbs the trim currents.
XMSP   FOLDP  VBN    VSS    VSS  sg13_lv_nmos w=40u  l=1u   ng=10 as=8.16p ad=6.8p ps=52.1u pd=43.4u $ 40 uA at VBN, 4u fingers as the bias diode
XMSN   FOLDN  VBN    VSS    VSS  sg13_lv_nmos w=40u  l=1u   ng=10 as=8.16p ad=6.8p ps=52.1u pd=43.4u $ 40 uA at VBN, 4u fingers as the bias diode
XMCP   FOLDP  CMC    VSS    VSS  sg13_lv_nmos w=16u  l=1u   ng=4  as=4.08p ad=2.72p ps=26u pd=17.4u $ 16 uA with CMC at VBN
XMCN   FOLDN  CMC    VSS    VSS  sg13_lv_nmos w=16u  l=1u   ng=4  as=4.08p ad=2.72p ps=26u pd=17.4u $ 16 uA with CMC at VBN

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
XMNP   OUTP   GBP    FOLDP  VSS  sg13_lv_nmos w=20u  l=0.5u ng=4  as=5.1p  ad=3.4p  ps=32u   pd=21.4u $ boosted, short for a fast booster
XMNN   OUTN   GBN    FOLDN  VSS  sg13_lv_nmos w=20u  l=0.5u ng=4  as=5.1p  ad=3.4p  ps=32u   pd=21.4u $ boosted, short for a fast booster
XMPP   UPP    VBP    VDD    VDD  sg13_lv_pmos w=80u  l=1u   ng=8  as=17p ad=13.6p ps=103u pd=82.7u $ 32 uA
XMPN   UPN    VBP    VDD    VDD  sg13_lv_pmos w=80u  l=1u   ng=8  as=17p ad=13.6p ps=103u pd=82.7u $ 32 uA
XMQP   OUTP   VBPC   UPP    VDD  sg13_lv_pmos w=50u  l=0.5u ng=10 as=10.2p ad=8.5p  ps=64.1u pd=53.4u $ gm ro near 120 unboosted
XMQN   OUTN   VBPC   UPN    VDD  sg13_lv_pmos w=50u  l=0.5u ng=10 as=10.2p ad=8.5p  ps=64.1u pd=53.4u $ gm ro near 120 unboosted

* ----------------------------------------------------------------------------
* Cascode boosters
* ----------------------------------------------------------------------------
* The lv NMOS reaches a gm ro of only 25 to 35 at the 0.2 V left for it, so
* each NMOS cascode gate is driven by a PMOS-input amplifier that holds its
* folding node at VBNC. The sensing device drains into the output side.
XBTP   BTP    VBP    VDD    VDD  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p  ad=3.4p  ps=41.4u pd=20.7u $ 8 uA
XBAP   GBP    FOLDP  BTP    VDD  sg13_lv_pmos w=8u   l=0.5u ng=2  as=2.72p ad=1.36p ps=17.4u pd=8.68u $ senses FOLDP
XBRP   BDP    VBNC   BTP    VDD  sg13_lv_pmos w=8u   l=0.5u ng=2  as=2.72p ad=1.36p ps=17.4u pd=8.68u $ reference side
XBDP   BDP    BDP    VSS    VSS  sg13_lv_nmos w=3u   l=1u   ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror diode
XBMP   GBP    BDP    VSS    VSS  sg13_lv_nmos w=3u   l=1u   ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror output
XBTN   BTN    VBP    VDD    VDD  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p  ad=3.4p  ps=41.4u pd=20.7u $ 8 uA
XBAN   GBN    FOLDN  BTN    VDD  sg13_lv_pmos w=8u   l=0.5u ng=2  as=2.72p ad=1.36p ps=17.4u pd=8.68u $ senses FOLDN
XBRN   BDN    VBNC   BTN    VDD  sg13_lv_pmos w=8u   l=0.5u ng=2  as=2.72p ad=1.36p ps=17.4u pd=8.68u $ reference side
XBDN   BDN    BDN    VSS    VSS  sg13_lv_nmos w=3u   l=1u   ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror diode
XBMN   GBN    BDN    VSS    VSS  sg13_lv_nmos w=3u   l=1u   ng=1  as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror output

* ----------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* Sense capacitors hold OUTP/OUTN - CMC. The refresh capacitors charge to
* VOCM - VBN in phase 2 and join the sense capacitors in phase 1, while the
* integrator only holds, so the refresh steps stay out of the settling phase.
XCSP   OUTP   CMC    cap_cmim w=10u l=10u $ one unit, a small load beside Ci1
XCSN   OUTN   CMC    cap_cmim w=10u l=10u $ one unit, a small load beside Ci1
XCRP   RTP    RBP    cap_cmim w=7u  l=7u  $ half the sense cap, CM settles in about 8 cycles
XCRN   RTN    RBN    cap_cmim w=7u  l=7u  $ half the sense cap, CM settles in about 8 cycles
XS1PN  RTP    P1     OUTP   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1PP  RTP    P1B    OUTP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1NN  RTN    P1     OUTN   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1NP  RTN    P1B    OUTN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS2PN  RBP    P1     CMC    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMC near 0.3 V
XS2NN  RBN    P1     CMC    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMC near 0.3 V
XS3PN  RTP    P2     VOCM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3PP  RTP    P2B    VOCM   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3NN  RTN    P2     VOCM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3NP  RTN    P2B    VOCM   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS4PN  RBP    P2     VBN    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBN near 0.3 V
XS4NN  RBN    P2     VBN    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBN near 0.3 V

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWFP   FOLDP  VSS    cparasitic c=8f
XWFN   FOLDN  VSS    cparasitic c=8f
XWGP   GBP    VSS    cparasitic c=4f
XWGN   GBN    VSS    cparasitic c=4f
XWT    TAIL   VSS    cparasitic c=6f
XWC    CMC    VSS    cparasitic c=6f
.ends rovsig_ota1
