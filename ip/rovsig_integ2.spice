* ============================================================================
* rovsig_integ2.spice                Second integrator, switches and arrays
* ============================================================================
.subckt rovsig_integ2 VDD VSS INP INN REFP REFN VCM VCMI VOCM VBP VBPC VBN VBNC
+ P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB
+ OUTP OUTN VGP VGN CMC

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
XOTA   VDD VSS VGP VGN OUTP OUTN CMC VOCM VBP VBPC VBN VBNC P1 P1B P2 P2B rovsig_ota2

* ----------------------------------------------------------------------------
* Sampling of v1, phase 1 delayed
* ----------------------------------------------------------------------------
* v1 sits at VOCM, mid-rail, so both devices share the work
XS1PN  INP    P1D    BSP    VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 8 kohm x 0.6 pF, ss_cold
XS1PP  INP    P1DB   BSP    VDD  sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice NMOS for mobility
XS1NN  INN    P1D    BSN    VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 8 kohm x 0.6 pF, ss_cold
XS1NP  INN    P1DB   BSN    VDD  sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice NMOS for mobility

* Cs2 bottom plates shorted in phase 2 delayed
XSHN   BSP    P2D    BSN    VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ mid-rail, as sampling
XSHP   BSP    P2DB   BSN    VDD  sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice NMOS for mobility

* ----------------------------------------------------------------------------
* DAC capacitors Cd2, VCM in phase 1, reference in phase 2
* ----------------------------------------------------------------------------
XDVPN  VCM    P1D    DSP    VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ 0.3 pF, slow is fine
XDVPP  VCM    P1DB   DSP    VDD  sg13_lv_pmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ twice NMOS for mobility
XDVNN  VCM    P1D    DSN    VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ 0.3 pF, slow is fine
XDVNP  VCM    P1DB   DSN    VDD  sg13_lv_pmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ twice NMOS for mobility
XDRPPN REFP   SELP   DSP    VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ balances PMOS charge
XDRPPP REFP   SELPB  DSP    VDD  sg13_lv_pmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.8 kohm at 0.9 V
XDRNPN REFN   SELN   DSP    VSS  sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u $ 0.8 kohm at 0.3 V
XDRNPP REFN   SELNB  DSP    VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ balances NMOS charge
XDRNNN REFN   SELP   DSN    VSS  sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u $ 0.8 kohm at 0.3 V
XDRNNP REFN   SELPB  DSN    VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ balances NMOS charge
XDRPNN REFP   SELN   DSN    VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ balances PMOS charge
XDRPNP REFP   SELNB  DSN    VDD  sg13_lv_pmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.8 kohm at 0.9 V

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------
XS2PN  TSP    P1     VCMI   VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ 1 kohm at 0.3 V
XS2PP  TSP    P1B    VCMI   VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ charge balance
XS2NN  TSN    P1     VCMI   VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ 1 kohm at 0.3 V
XS2NP  TSN    P1B    VCMI   VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ charge balance
XS4PN  TSP    P2     VGN    VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ 1 kohm at 0.3 V
XS4PP  TSP    P2B    VGN    VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ charge balance
XS4NN  TSN    P2     VGP    VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ 1 kohm at 0.3 V
XS4NP  TSN    P2B    VGP    VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ charge balance

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XRGPN  VGN    RST    VCMI   VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ reset only, low leakage
XRGPP  VGN    RSTB   VCMI   VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ reset only, low leakage
XRGNN  VGP    RST    VCMI   VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ reset only, low leakage
XRGNP  VGP    RSTB   VCMI   VDD  sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u $ reset only, low leakage
* The outputs are shorted, not tied to VOCM, because the weak VOCM divider
* cannot sink the OTA's common-mode current. The common-mode feedback keeps
* running through reset.
XROUN  OUTP   RST    OUTN   VSS  sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears 1.2 pF in a cycle
XROUP  OUTP   RSTB   OUTN   VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mid-rail, with NMOS

* ----------------------------------------------------------------------------
* Capacitors: Cs2 4, Cd2 2 and Ci2 8 units a side
* ----------------------------------------------------------------------------
XCS2P0 TSP   BSP   cap_cmim w=10u l=10u
XCS2P1 TSP   BSP   cap_cmim w=10u l=10u
XCS2P2 TSP   BSP   cap_cmim w=10u l=10u
XCS2P3 TSP   BSP   cap_cmim w=10u l=10u
XCS2N0 TSN   BSN   cap_cmim w=10u l=10u
XCS2N1 TSN   BSN   cap_cmim w=10u l=10u
XCS2N2 TSN   BSN   cap_cmim w=10u l=10u
XCS2N3 TSN   BSN   cap_cmim w=10u l=10u
XCD2P0 TSP   DSP   cap_cmim w=10u l=10u
XCD2P1 TSP   DSP   cap_cmim w=10u l=10u
XCD2N0 TSN   DSN   cap_cmim w=10u l=10u
XCD2N1 TSN   DSN   cap_cmim w=10u l=10u
XCI2P0 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P1 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P2 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P3 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P4 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P5 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P6 VGN   OUTP  cap_cmim w=10u l=10u
XCI2P7 VGN   OUTP  cap_cmim w=10u l=10u
XCI2N0 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N1 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N2 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N3 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N4 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N5 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N6 VGP   OUTN  cap_cmim w=10u l=10u
XCI2N7 VGP   OUTN  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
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
