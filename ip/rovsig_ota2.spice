* ============================================================================
* rovsig_ota2.spice                  Second OTA, gain-boosted folded cascode
* ============================================================================
.subckt rovsig_ota2 VDD VSS INP INN OUTP OUTN CMC VOCM VBP VBPC VBN VBNC
+ P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* A third of the first OTA. INP drains into FOLDN, so OUTP - OUTN =
* +A (INP - INN).
XMT    TAIL   VBP    VDD    VDD  sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u $ 16 uA tail
XM1    FOLDN  INP    TAIL   VDD  sg13_lv_pmos w=28u l=0.5u ng=4 as=7.14p ad=4.76p ps=44u pd=29.4u $ weak inversion
XM2    FOLDP  INN    TAIL   VDD  sg13_lv_pmos w=28u l=0.5u ng=4 as=7.14p ad=4.76p ps=44u pd=29.4u $ weak inversion

* ----------------------------------------------------------------------------
* Folding sinks
* ----------------------------------------------------------------------------
* Two fifths of each sink is fixed by VBN, the rest is steered by the
* common-mode feedback. The output common mode moves by the shift of CMC
* that the sinks' mismatch to the sources needs, and with 8 uA on CMC that
* shift reached 19 mV at ss_cold.
XMSP   FOLDP  VBN    VSS    VSS  sg13_lv_nmos w=8u  l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ 8 uA at VBN, 4u fingers as the bias diode
XMSN   FOLDN  VBN    VSS    VSS  sg13_lv_nmos w=8u  l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ 8 uA at VBN, 4u fingers as the bias diode
XMCP   FOLDP  CMC    VSS    VSS  sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ 12 uA with CMC at VBN
XMCN   FOLDN  CMC    VSS    VSS  sg13_lv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ 12 uA with CMC at VBN

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
XMNP   OUTP   GBP    FOLDP  VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ boosted
XMNN   OUTN   GBN    FOLDN  VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ boosted
XMPP   UPP    VBP    VDD    VDD  sg13_lv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ 12 uA
XMPN   UPN    VBP    VDD    VDD  sg13_lv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.4u pd=41.4u $ 12 uA
XMQP   OUTP   VBPC   UPP    VDD  sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32u pd=21.4u $ same density as the first OTA
XMQN   OUTN   VBPC   UPN    VDD  sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32u pd=21.4u $ same density as the first OTA

* ----------------------------------------------------------------------------
* Cascode boosters
* ----------------------------------------------------------------------------
XBTP   BTP    VBP    VDD    VDD  sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 4 uA
XBAP   GBP    FOLDP  BTP    VDD  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ senses FOLDP
XBRP   BDP    VBNC   BTP    VDD  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference side
XBDP   BDP    BDP    VSS    VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror diode
XBMP   GBP    BDP    VSS    VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror output
XBTN   BTN    VBP    VDD    VDD  sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 4 uA
XBAN   GBN    FOLDN  BTN    VDD  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ senses FOLDN
XBRN   BDN    VBNC   BTN    VDD  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference side
XBDN   BDN    BDN    VSS    VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror diode
XBMN   GBN    BDN    VSS    VSS  sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror output

* ----------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* Sense capacitors hold OUTP/OUTN - CMC. The refresh capacitors charge to
* VOCM - VBN in phase 2 and join the sense capacitors in phase 1, while the
* integrator only holds, so the refresh steps stay out of the settling phase.
* The NMOS-only switches on CMC and VBN are 0.3 um wide, because the charge
* that 1 um switches left on CMC each cycle raised the output common mode by
* 12 to 28 mV.
XCSP   OUTP   CMC    cap_cmim w=7u l=7u  $ half a unit, beside the 1.2 pF Ci2
XCSN   OUTN   CMC    cap_cmim w=7u l=7u  $ half a unit, beside the 1.2 pF Ci2
XCRP   RTP    RBP    cap_cmim w=7u l=7u  $ equal to the sense cap, as in ota1
XCRN   RTN    RBN    cap_cmim w=7u l=7u  $ equal to the sense cap, as in ota1
XS1PN  RTP    P1     OUTP   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1PP  RTP    P1B    OUTP   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1NN  RTN    P1     OUTN   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS1NP  RTN    P1B    OUTN   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge, mid-rail TG
XS2PN  RBP    P1     CMC    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CMC near 0.3 V, narrow for little channel charge
XS2NN  RBN    P1     CMC    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ CMC near 0.3 V, narrow for little channel charge
XS3PN  RTP    P2     VOCM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3PP  RTP    P2B    VOCM   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3NN  RTN    P2     VOCM   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS3NP  RTN    P2B    VOCM   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mid-rail TG
XS4PN  RBP    P2     VBN    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ VBN near 0.3 V, narrow for little channel charge
XS4NN  RBN    P2     VBN    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ VBN near 0.3 V, narrow for little channel charge

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWFP   FOLDP  VSS    cparasitic c=8f
XWFN   FOLDN  VSS    cparasitic c=8f
XWGP   GBP    VSS    cparasitic c=4f
XWGN   GBN    VSS    cparasitic c=4f
XWT    TAIL   VSS    cparasitic c=6f
XWC    CMC    VSS    cparasitic c=6f
.ends rovsig_ota2
