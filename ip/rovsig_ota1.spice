* ============================================================================
* rovsig_ota1.spice                  First OTA, gain-boosted folded cascode
* ============================================================================
.subckt rovsig_ota1 VDD VSS INP INN OUTP OUTN FOLDP FOLDN CMC VOCM VBP VBN VBNC
+ P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------------
* The sinks and PMOS sources are long for low flicker noise, so each gets a
* diode of its own length. The two diodes run at 16 uA, because at 4 uA the
* sinks' 24 pF of gate lagged VBP by microseconds at power-up, the tail
* pulled both folding nodes to VDD and the boosters held the NMOS cascodes
* off until the sinks caught up. The PMOS cascode gate sits one strongly
* inverted diode below VDD, which leaves about 0.17 V across the sources
* with cascodes in weak inversion.
XLP    NBL    VBP    VDD    VDD  sg13_lv_pmos w=40u  l=1u   ng=4  as=10.2p  ad=6.8p   ps=62.04u pd=41.36u $ 16 uA, four reference-diode fingers
XLN    NBL    NBL    VSS    VSS  sg13_lv_nmos w=40u  l=8u   ng=4  as=10.2p  ad=6.8p   ps=62.04u pd=41.36u $ four sink fingers
XLM    PBL    VBN    VSS    VSS  sg13_lv_nmos w=16u  l=1u   ng=4  as=4.08p  ad=2.72p  ps=26.04u pd=17.36u $ 16 uA
XLD    PBL    PBL    VDD    VDD  sg13_lv_pmos w=128u l=4u   ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u $ 16 uA, source density
XLQ    PCL    VBN    VSS    VSS  sg13_lv_nmos w=4u   l=1u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA
XLC    PCL    PCL    VDD    VDD  sg13_lv_pmos w=2u   l=0.5u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 20 times the cascodes' density

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* INP drains into FOLDN, so a positive input lowers OUTN and
* OUTP - OUTN = +A (INP - INN). The common-mode feedback steers half the
* tail. Its capacitors hold OUT - CMC at VOCM - VBP, so the output common
* mode moves by the shift of CMC that the sinks' mismatch to the sources
* needs. With 24 uA on CMC that shift reached 19 mV at the hot corners.
XMT    TAIL   VBP    VDD    VDD  sg13_lv_pmos w=100u l=1u   ng=10 as=20.4p  ad=17p    ps=124.1u pd=103.4u $ 40 uA fixed
XMTC   TAIL   CMC    VDD    VDD  sg13_lv_pmos w=100u l=1u   ng=10 as=20.4p  ad=17p    ps=124.1u pd=103.4u $ 40 uA with CMC at VBP
XM1    FOLDN  INP    TAIL   VDD  sg13_lv_pmos w=960u l=1.2u ng=48 as=170p ad=163.2p ps=1017u pd=976.3u $ 1150 um2 for flicker, weak inversion
XM2    FOLDP  INN    TAIL   VDD  sg13_lv_pmos w=960u l=1.2u ng=48 as=170p ad=163.2p ps=1017u pd=976.3u $ 1150 um2 for flicker, weak inversion

* ----------------------------------------------------------------------------
* Folding sinks
* ----------------------------------------------------------------------------
* 76 uA a side carries the pair, the cascode branch and half of the trim.
XMSP   FOLDP  NBL    VSS    VSS  sg13_lv_nmos w=190u l=8u   ng=19 as=34p    ad=34p    ps=206.8u pd=206.8u $ long, low gm against the pair
XMSN   FOLDN  NBL    VSS    VSS  sg13_lv_nmos w=190u l=8u   ng=19 as=34p    ad=34p    ps=206.8u pd=206.8u $ long, low gm against the pair

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
XMNP   OUTP   GBP    FOLDP  VSS  sg13_lv_nmos w=40u  l=0.5u ng=8  as=8.5p   ad=6.8p   ps=53.4u  pd=42.72u $ boosted, weak inversion for headroom
XMNN   OUTN   GBN    FOLDN  VSS  sg13_lv_nmos w=40u  l=0.5u ng=8  as=8.5p   ad=6.8p   ps=53.4u  pd=42.72u $ boosted, weak inversion for headroom
XMPP   UPP    PBL    VDD    VDD  sg13_lv_pmos w=140u l=4u   ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u $ 20 uA, long for flicker, wide for 0.17 V
XMPN   UPN    PBL    VDD    VDD  sg13_lv_pmos w=140u l=4u   ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u $ 20 uA, long for flicker, wide for 0.17 V
XMQP   OUTP   PCL    UPP    VDD  sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u $ weak inversion, gm ro near 40 at 0.16 V
XMQN   OUTN   PCL    UPN    VDD  sg13_lv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u $ weak inversion, gm ro near 40 at 0.16 V

* ----------------------------------------------------------------------------
* Cascode boosters
* ----------------------------------------------------------------------------
* Each NMOS cascode gate is driven by a PMOS-input amplifier that holds its
* folding node at VBNC. The sensing device drains into the output side.
XBTP   BTP    VBP    VDD    VDD  sg13_lv_pmos w=25u  l=1u   ng=2  as=8.5p   ad=4.25p  ps=51.36u pd=25.68u $ 10 uA
XBAP   GBP    FOLDP  BTP    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p ad=2.72p ps=33.36u pd=16.68u $ senses FOLDP, area for flicker
XBRP   BDP    VBNC   BTP    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p ad=2.72p ps=33.36u pd=16.68u $ reference side
XBDP   BDP    BDP    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror diode, low gm
XBMP   GBP    BDP    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror output, low gm
XBTN   BTN    VBP    VDD    VDD  sg13_lv_pmos w=25u  l=1u   ng=2  as=8.5p   ad=4.25p  ps=51.36u pd=25.68u $ 10 uA
XBAN   GBN    FOLDN  BTN    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p ad=2.72p ps=33.36u pd=16.68u $ senses FOLDN, area for flicker
XBRN   BDN    VBNC   BTN    VDD  sg13_lv_pmos w=16u  l=2u   ng=2  as=5.44p ad=2.72p ps=33.36u pd=16.68u $ reference side
XBDN   BDN    BDN    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror diode, low gm
XBMN   GBN    BDN    VSS    VSS  sg13_lv_nmos w=4u   l=4u   ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror output, low gm

* ----------------------------------------------------------------------------
* Differential load
* ----------------------------------------------------------------------------
* Sets the loop's crossover near 10 MHz, well under the folding and booster
* poles, and narrows the band of the sampled thermal noise.
XCD    OUTP   OUTN   cap_cmim w=40u l=40u $ 2.4 pF, 4.8 pF a side differentially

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
* Wire loads
* ----------------------------------------------------------------------------
XWFP   FOLDP  VSS    cparasitic c=20f
XWFN   FOLDN  VSS    cparasitic c=20f
XWGP   GBP    VSS    cparasitic c=4f
XCBP   GBP    VSS    cap_cmim w=8u l=8u $ booster bandwidth under the folding pole
XWGN   GBN    VSS    cparasitic c=4f
XCBN   GBN    VSS    cap_cmim w=8u l=8u $ booster bandwidth under the folding pole
XWT    TAIL   VSS    cparasitic c=20f
XWC    CMC    VSS    cparasitic c=6f
.ends rovsig_ota1
