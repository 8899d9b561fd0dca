* ============================================================================
* rovsig_bias.spice                  Constant-gm bias, cascode and CM levels
* ============================================================================
.subckt rovsig_bias VDD VSS VBP VBPC VBN VBNC VCMI VOCM

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* 4 uA a branch. XP2 is the 10u/1u diode that every PMOS source in the
* macro scales from, so VBP means 0.4 uA per um of width at L = 1 um.
XP1    CD     VBP    VDD    VDD  sg13_lv_pmos w=10u l=1u ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u $ mirror of the diode
XP2    VBP    VBP    VDD    VDD  sg13_lv_pmos w=10u l=1u ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u $ reference diode
XN1    CD     CD     VSS    VSS  sg13_lv_nmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ K = 1
XN2    VBP    CD     CS     VSS  sg13_lv_nmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50u   pd=33.4u $ K = 8, weak inversion
XR1    CS     VSS    VSS    rppd w=1u l=105u b=0 $ n Ut ln 8 over 4 uA

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The leaker keeps SU high while the core is off, so XS3 pulls current out
* of the PMOS diode. Once CD rises, XS2 grounds SU. Static cost is the
* leaker, under 0.1 uA.
XS1    SU     VSS    VDD    VDD  sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ leaker
XS2    SU     CD     VSS    VSS  sg13_lv_nmos w=2u   l=1u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overrides the leaker
XS3    VBP    SU     CD     VSS  sg13_lv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ kick

* ----------------------------------------------------------------------------
* NMOS sink reference
* ----------------------------------------------------------------------------
* VBN means 1 uA per um of width at L = 1 um, in fingers of 4 um.
XP3    VBN    VBP    VDD    VDD  sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u $ 8 uA
XN3    VBN    VBN    VSS    VSS  sg13_lv_nmos w=8u  l=1u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u $ 4u fingers, as the sinks

* ----------------------------------------------------------------------------
* PMOS cascode bias
* ----------------------------------------------------------------------------
* A narrow diode at the unit current sits one overdrive above the sources'
* Vsg, which leaves about 0.2 V across each PMOS source of ota2. ota1 biases
* its own cascodes.
XP4    VBPC   VBPC   VDD    VDD  sg13_lv_pmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ density x20 of the sources
XN4    VBPC   VBN    VSS    VSS  sg13_lv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 uA

* ----------------------------------------------------------------------------
* Common-mode levels
* ----------------------------------------------------------------------------
* rhigh string, 20 units of 3.75 kohm at 16 uA: VOCM = VDD/2 and VCMI = VDD/4.
* The string is stiff so that the charge the integrators' summing nodes take
* at power-up does not pull VCMI and VOCM, and the output common modes with
* them, for several microseconds.
XRS1   VDD    VOCM   VSS    rhigh w=1u l=27.5u  b=0 $ 10 units
XRS2   VOCM   VCMI   VSS    rhigh w=1u l=13.75u b=0 $ 5 units
XRS3   VCMI   VSS    VSS    rhigh w=1u l=13.75u b=0 $ 5 units

* ----------------------------------------------------------------------------
* Folding-node reference
* ----------------------------------------------------------------------------
* VBNC is the unit current in an rppd of 1.5 times XR1, so it follows the
* reference's n Ut ln 8 with temperature, as the sinks' saturation voltage
* does, and not the supply.
XP5    VBNC   VBP    VDD    VDD  sg13_lv_pmos w=10u l=1u ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u $ 4 uA
XR2    VBNC   VSS    VSS    rppd w=1u l=158u b=0 $ 0.18 V at 27 C

* ----------------------------------------------------------------------------
* Filter capacitors
* ----------------------------------------------------------------------------
XCF1   VOCM   VSS    cap_cmim w=20u l=20u $ 0.6 pF
XCF2   VCMI   VSS    cap_cmim w=40u l=40u $ 2.4 pF, takes the top-plate charge
XCF3   VBNC   VSS    cap_cmim w=20u l=20u $ 0.6 pF
XCF4   VBP    VDD    cap_cmim w=20u l=20u $ 0.6 pF, to the PMOS sources' rail
XCF5   VBN    VSS    cap_cmim w=20u l=20u $ 0.6 pF
XCF6   VBPC   VDD    cap_cmim w=10u l=10u $ 0.15 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWBP   VBP    VSS    cparasitic c=40f
XWBN   VBN    VSS    cparasitic c=40f
XWBPC  VBPC   VSS    cparasitic c=40f
XWBNC  VBNC   VSS    cparasitic c=40f
.ends rovsig_bias
