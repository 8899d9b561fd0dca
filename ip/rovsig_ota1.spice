* ============================================================================
* rovsig_ota1.spice                  First OTA, gain-boosted folded cascode
* ============================================================================
.subckt rovsig_ota1 VDD VSS INP INN OUTP OUTN FOLDP FOLDN CMC VOCM VBP VBNC
+ P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------------
* The sinks and PMOS sources are long for low flicker noise, so each gets a
* diode of its own length and finger. The two diodes run near 20 uA, because
* at 4 uA the sinks' gate lagged VBP by microseconds at power-up and the
* boosters held the NMOS cascodes off until the sinks caught up. Every
* branch current is taken from NBL, so the sources track the sinks and the
* tail over the corners. The PMOS cascode gate sits one strongly inverted
* cascode finger below VDD, which leaves about 0.17 V across the sources.
XLP    NBL    VBP    VDD    VDD  sg13_lv_pmos w=40u  l=1u   ng=4  as=10.2p  ad=6.8p   ps=62.04u pd=41.36u $ 18 uA, four reference-diode fingers
XLN    NBL    NBL    VSS    VSS  sg13_lv_nmos w=40u  l=8u   ng=4  as=10.2p  ad=6.8p   ps=62.04u pd=41.36u $ four sink fingers
XLM    PBL    NBL    VSS    VSS  sg13_lv_nmos w=40u  l=8u   ng=4  as=10.2p  ad=6.8p   ps=62.04u pd=41.36u $ 20 uA, four sink fingers
XLD    PBL    PBL    VDD    VDD  sg13_lv_pmos w=160u l=4u   ng=16 as=30.6p  ad=27.2p  ps=186.1u pd=165.4u $ 20 uA, sixteen source fingers
XLQ    PCL    NBL    VSS    VSS  sg13_lv_nmos w=50u  l=8u   ng=5  as=10.2p  ad=10.2p  ps=62.04u pd=62.04u $ 25 uA, five sink fingers
XLC    PCL    PCL    VDD    VDD  sg13_lv_pmos w=10u  l=0.5u ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ one cascode finger at 18 times its density

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* INP drains into FOLDN, so a positive input lowers OUTN and
* OUTP - OUTN = +A (INP - INN). The common-mode feedback steers two thirds
* of the tail. Its capacitors hold OUT - CMC at VOCM - VBP, so the output
* common mode moves by the shift of CMC that the sinks' mismatch to the
* sources needs. The sinks' finger count centres that shift between the
* cold corners and ss_hot.
XMT    TAIL   VBP    VDD    VDD  sg13_lv_pmos w=120u l=1u   ng=12 as=23.8p  ad=20.4p  ps=144.8u pd=124.1u $ 53 uA fixed
XMTC   TAIL   CMC    VDD    VDD  sg13_lv_pmos w=240u l=1u   ng=24 as=44.2p  ad=40.8p  ps=268.8u pd=248.2u $ 106 uA, CMC at VBP
XM1    FOLDN  INP    TAIL   VDD  sg13_lv_pmos w=960u l=1.2u ng=48 as=170p ad=163.2p ps=1017u pd=976.3u $ 1150 um2 for flicker, weak inversion
XM2    FOLDP  INN    TAIL   VDD  sg13_lv_pmos w=960u l=1.2u ng=48 as=170p ad=163.2p ps=1017u pd=976.3u $ 1150 um2 for flicker, weak inversion

* ----------------------------------------------------------------------------
* Folding sinks
* ----------------------------------------------------------------------------
* Each sink carries half the tail, the cascode branch and half of the trim
* (80, 102 and 20 uA at tt). The sources carry more than half the tail, so
* a fully steered pair never cuts a cascode off and both outputs slew at
* half the tail, which keeps the output common mode still while v1 slews.
XMSP   FOLDP  NBL    VSS    VSS  sg13_lv_nmos w=460u l=8u   ng=46 as=81.6p  ad=78.2p  ps=496.3u pd=475.6u $ 201 uA, long, low gm against the pair
XMSN   FOLDN  NBL    VSS    VSS  sg13_lv_nmos w=460u l=8u   ng=46 as=81.6p  ad=78.2p  ps=496.3u pd=475.6u $ 201 uA, long, low gm against the pair

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
XMNP   OUTP   GBP    FOLDP  VSS  sg13_lv_nmos w=180u l=0.5u ng=36 as=32.3p  ad=30.6p  ps=202.9u pd=192.2u $ boosted, near weak inversion for headroom
XMNN   OUTN   GBN    FOLDN  VSS  sg13_lv_nmos w=180u l=0.5u ng=36 as=32.3p  ad=30.6p  ps=202.9u pd=192.2u $ boosted, near weak inversion for headroom
XMPP   UPP    PBL    VDD    VDD  sg13_lv_pmos w=840u l=4u   ng=84 as=146.2p ad=142.8p ps=889.2u pd=868.6u $ 102 uA, long for flicker, wide for headroom
XMPN   UPN    PBL    VDD    VDD  sg13_lv_pmos w=840u l=4u   ng=84 as=146.2p ad=142.8p ps=889.2u pd=868.6u $ 102 uA, long for flicker, wide for headroom
XMQP   OUTP   PCL    UPP    VDD  sg13_lv_pmos w=760u l=0.5u ng=76 as=132.6p ad=129.2p ps=806.5u pd=785.8u $ weak inversion, 0.13 uA/um, leaves the sources their 0.17 V
XMQN   OUTN   PCL    UPN    VDD  sg13_lv_pmos w=760u l=0.5u ng=76 as=132.6p ad=129.2p ps=806.5u pd=785.8u $ weak inversion, 0.13 uA/um, leaves the sources their 0.17 V

* ----------------------------------------------------------------------------
* Cascode boosters
* ----------------------------------------------------------------------------
* Each NMOS cascode gate is driven by a PMOS-input amplifier that holds its
* folding node at VBNC. The sensing device drains into the output side.
XBTP   BTP    VBP    VDD    VDD  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p   ad=3.4p   ps=41.36u pd=20.68u $ 9 uA
XBAP   GBP    FOLDP  BTP    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p  ad=2.72p  ps=33.36u pd=16.68u $ senses FOLDP, area for flicker
XBRP   BDP    VBNC   BTP    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p  ad=2.72p  ps=33.36u pd=16.68u $ reference side
XBDP   BDP    BDP    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror diode, low gm
XBMP   GBP    BDP    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror output, low gm
XBTN   BTN    VBP    VDD    VDD  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p   ad=3.4p   ps=41.36u pd=20.68u $ 9 uA
XBAN   GBN    FOLDN  BTN    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p  ad=2.72p  ps=33.36u pd=16.68u $ senses FOLDN, area for flicker
XBRN   BDN    VBNC   BTN    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p  ad=2.72p  ps=33.36u pd=16.68u $ reference side
XBDN   BDN    BDN    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror diode, low gm
XBMN   GBN    BDN    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror output, low gm

* ----------------------------------------------------------------------------
* Differential load
* ----------------------------------------------------------------------------
* 3.6 pF sets the loop's crossover near 11 MHz, well under the folding and
* booster poles, and narrows the band of the sampled thermal noise. Half the
* units face each way, so both outputs carry the same lower-plate load.
XCDP00 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP01 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP02 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP03 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP04 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP05 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP06 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP07 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP08 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP09 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP10 OUTP   OUTN   cap_cmim w=10u l=10u
XCDP11 OUTP   OUTN   cap_cmim w=10u l=10u
XCDN00 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN01 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN02 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN03 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN04 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN05 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN06 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN07 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN08 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN09 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN10 OUTN   OUTP   cap_cmim w=10u l=10u
XCDN11 OUTN   OUTP   cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* Sense capacitors hold OUTP/OUTN - CMC. The refresh capacitors charge to
* VOCM - VBP in phase 2 and join the sense capacitors in phase 1, while the
* integrator only holds, so the refresh steps stay out of the settling phase.
XCSP   OUTP   CMC    cap_cmim w=10u l=10u $ one unit, a small load beside Ci1
XCSN   OUTN   CMC    cap_cmim w=10u l=10u $ one unit, a small load beside Ci1
XCRP   RTP    RBP    cap_cmim w=10u l=10u $ equal to the sense cap, the CM error halves each cycle
XCRN   RTN    RBN    cap_cmim w=10u l=10u $ equal to the sense cap, the CM error halves each cycle
XS1PN  RTP    P1     OUTP   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1PP  RTP    P1B    OUTP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1NN  RTN    P1     OUTN   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1NP  RTN    P1B    OUTN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS2PN  RBP    P1     CMC    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMC near VBP, TG
XS2PP  RBP    P1B    CMC    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMC near VBP, TG
XS2NN  RBN    P1     CMC    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMC near VBP, TG
XS2NP  RBN    P1B    CMC    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMC near VBP, TG
XS3PN  RTP    P2     VOCM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3PP  RTP    P2B    VOCM   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3NN  RTN    P2     VOCM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3NP  RTN    P2B    VOCM   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS4PN  RBP    P2     VBP    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBP, TG
XS4PP  RBP    P2B    VBP    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBP, TG
XS4NN  RBN    P2     VBP    VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBP, TG
XS4NP  RBN    P2B    VBP    VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ VBP, TG

* ----------------------------------------------------------------------------
* Booster compensation
* ----------------------------------------------------------------------------
XCBP   GBP    VSS    cap_cmim w=8u l=8u $ booster bandwidth under the folding pole
XCBN   GBN    VSS    cap_cmim w=8u l=8u $ booster bandwidth under the folding pole
.ends rovsig_ota1
