* ============================================================================
* rovsig.spice                       Modulator top level
* ============================================================================
.subckt rovsig VDD VSS INP INN REFP REFN VCM CLK RESET_N
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BS VG1P VG1N CMC1 VG2P VG2N CMC2

* ----------------------------------------------------------------------------
* Bias and trim
* ----------------------------------------------------------------------------
XBIAS  VDD VSS VBP VBPC VBN VBNC VCMI VOCM rovsig_bias
XTRIM  VDD VSS VBP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOLDP FOLDN rovsig_trim

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
XCLK   VDD VSS CLK RESET_N D P1 P1B P1D P1DB P2 P2B P2D P2DB
+      SELP SELPB SELN SELNB STRB RST RSTB rovsig_clocks

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
XINT1  VDD VSS INP INN REFP REFN VCMI VOCM VBP VBNC
+      P1 P1B P1D P1DB P2 P2B SELP SELPB SELN SELNB RST RSTB
+      FOLDP FOLDN V1P V1N VG1P VG1N CMC1 rovsig_integ1
XINT2  VDD VSS V1P V1N REFP REFN VCM VCMI VOCM VBP VBPC VBN VBNC
+      P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB
+      V2P V2N VG2P VG2N CMC2 rovsig_integ2
XQ     VDD VSS V2P V2N STRB RST D BS rovsig_quantizer

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------
* The switch drivers draw about 1.5 pC from VDD at each CLK edge (loop bench,
* tt), so 350 pF holds the step under 5 mV with no help from the supply pin.
XDEC   VDD    VSS    cap_cmim w=70u l=70u m=48 $ 48 units of 7.4 pF, 0.24 mm2

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
* Clock lines run across both integrators, about 1 mm of Metal2 each.
XWP1   P1     VSS    cparasitic c=60f
XWP1B  P1B    VSS    cparasitic c=60f
XWP1D  P1D    VSS    cparasitic c=60f
XWP1DB P1DB   VSS    cparasitic c=60f
XWP2   P2     VSS    cparasitic c=60f
XWP2B  P2B    VSS    cparasitic c=60f
XWP2D  P2D    VSS    cparasitic c=60f
XWP2DB P2DB   VSS    cparasitic c=60f
XWSP   SELP   VSS    cparasitic c=50f
XWSPB  SELPB  VSS    cparasitic c=50f
XWSN   SELN   VSS    cparasitic c=50f
XWSNB  SELNB  VSS    cparasitic c=50f
XWRST  RST    VSS    cparasitic c=30f
XWRSTB RSTB   VSS    cparasitic c=30f
XWV1P  V1P    VSS    cparasitic c=20f
XWV1N  V1N    VSS    cparasitic c=20f
XWV2P  V2P    VSS    cparasitic c=10f
XWV2N  V2N    VSS    cparasitic c=10f
XWD    D      VSS    cparasitic c=10f
XWFP   FOLDP  VSS    cparasitic c=10f
XWFN   FOLDN  VSS    cparasitic c=10f
XWCMI  VCMI   VSS    cparasitic c=30f
XWOCM  VOCM   VSS    cparasitic c=30f
.ends rovsig
