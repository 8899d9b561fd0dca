* ============================================================================
* rovsig_integ1.spice                First integrator, switches and arrays
* ============================================================================
.include rovsig_ota1.spice

.subckt rovsig_integ1 VDD VSS INP INN REFP REFN VCMI VOCM VBP VBNC
+ P1 P1B P1D P1DB P2 P2B SELP SELPB SELN SELNB RST RSTB
+ FOLDP FOLDN OUTP OUTN VGP VGN CMC

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
* The positive path sums at the OTA's INN (VGN), so Ci1 from VGN goes to OUTP.
XOTA   VDD VSS VGP VGN OUTP OUTN FOLDP FOLDN CMC VOCM VBP VBNC P1 P1B P2 P2B rovsig_ota1

* ----------------------------------------------------------------------------
* Input switches, phase 1 delayed
* ----------------------------------------------------------------------------
* 8u/16u keeps Ron near 4 kohm at mid-rail, ss_cold, so Cs1 samples in 30 tau
XS1PN  INP    P1D    BSP    VSS  sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mid-rail Ron, ss_cold
XS1PP  INP    P1DB   BSP    VDD  sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice NMOS for mobility
XS1NN  INN    P1D    BSN    VSS  sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mid-rail Ron, ss_cold
XS1NP  INN    P1DB   BSN    VDD  sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice NMOS for mobility

* ----------------------------------------------------------------------------
* Reference switches, phase 2 delayed
* ----------------------------------------------------------------------------
* REFP (0.9 V) passes through the PMOS, REFN (0.3 V) through the NMOS
XRPPN  REFP   SELP   BSP    VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ balances PMOS charge
XRPPP  REFP   SELPB  BSP    VDD  sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.4 kohm at 0.9 V
XRNPN  REFN   SELN   BSP    VSS  sg13_lv_nmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.4 kohm at 0.3 V
XRNPP  REFN   SELNB  BSP    VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ balances NMOS charge
XRNNN  REFN   SELP   BSN    VSS  sg13_lv_nmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.4 kohm at 0.3 V
XRNNP  REFN   SELPB  BSN    VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ balances NMOS charge
XRPNN  REFP   SELN   BSN    VSS  sg13_lv_nmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ balances PMOS charge
XRPNP  REFP   SELNB  BSN    VDD  sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 0.4 kohm at 0.9 V

* ----------------------------------------------------------------------------
* Top-plate switches
* ----------------------------------------------------------------------------
* Top plates sit near VCMI (0.3 V), where the NMOS conducts and the PMOS
* mainly cancels charge. They open first, so their charge is signal-free.
XS2PN  TSP    P1     VCMI   VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.5 kohm at 0.3 V
XS2PP  TSP    P1B    VCMI   VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ charge balance
XS2NN  TSN    P1     VCMI   VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.5 kohm at 0.3 V
XS2NP  TSN    P1B    VCMI   VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ charge balance
XS4PN  TSP    P2     VGN    VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.5 kohm at 0.3 V
XS4PP  TSP    P2B    VGN    VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ charge balance
XS4NN  TSN    P2     VGP    VSS  sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u $ 0.5 kohm at 0.3 V
XS4NP  TSN    P2B    VGP    VDD  sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u $ charge balance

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
* At mid-rail with 1.08 V both devices sit near threshold: a 2u/4u gate had
* 48 kohm at ss_cold, and the OTA's gain on its own offset held v1 at 65 mV
* through reset. 16u/32u has 2.3 kohm there and leaks 43 pA at ff_hot with
* 0.6 V across it; its channel charge at release is common mode.
XROUN  OUTP   RST    OUTN   VSS  sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ 2.3 kohm with the PMOS at ss_cold mid-rail
XROUP  OUTP   RSTB   OUTN   VDD  sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p  ad=5.44p ps=43.4u  pd=34.72u $ twice the NMOS width for the holes' mobility

* ----------------------------------------------------------------------------
* Sampling capacitors Cs1, 10 units a side
* ----------------------------------------------------------------------------
* The MIM top plate (PLUS, least parasitic) faces the summing node.
XCS1P0 TSP   BSP   cap_cmim w=10u l=10u
XCS1P1 TSP   BSP   cap_cmim w=10u l=10u
XCS1P2 TSP   BSP   cap_cmim w=10u l=10u
XCS1P3 TSP   BSP   cap_cmim w=10u l=10u
XCS1P4 TSP   BSP   cap_cmim w=10u l=10u
XCS1P5 TSP   BSP   cap_cmim w=10u l=10u
XCS1P6 TSP   BSP   cap_cmim w=10u l=10u
XCS1P7 TSP   BSP   cap_cmim w=10u l=10u
XCS1P8 TSP   BSP   cap_cmim w=10u l=10u
XCS1P9 TSP   BSP   cap_cmim w=10u l=10u
XCS1N0 TSN   BSN   cap_cmim w=10u l=10u
XCS1N1 TSN   BSN   cap_cmim w=10u l=10u
XCS1N2 TSN   BSN   cap_cmim w=10u l=10u
XCS1N3 TSN   BSN   cap_cmim w=10u l=10u
XCS1N4 TSN   BSN   cap_cmim w=10u l=10u
XCS1N5 TSN   BSN   cap_cmim w=10u l=10u
XCS1N6 TSN   BSN   cap_cmim w=10u l=10u
XCS1N7 TSN   BSN   cap_cmim w=10u l=10u
XCS1N8 TSN   BSN   cap_cmim w=10u l=10u
XCS1N9 TSN   BSN   cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Integrating capacitors Ci1, 40 units a side
* ----------------------------------------------------------------------------
XCI1P00 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P01 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P02 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P03 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P04 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P05 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P06 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P07 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P08 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P09 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P10 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P11 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P12 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P13 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P14 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P15 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P16 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P17 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P18 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P19 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P20 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P21 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P22 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P23 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P24 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P25 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P26 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P27 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P28 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P29 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P30 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P31 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P32 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P33 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P34 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P35 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P36 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P37 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P38 VGN   OUTP  cap_cmim w=10u l=10u
XCI1P39 VGN   OUTP  cap_cmim w=10u l=10u
XCI1N00 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N01 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N02 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N03 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N04 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N05 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N06 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N07 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N08 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N09 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N10 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N11 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N12 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N13 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N14 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N15 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N16 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N17 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N18 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N19 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N20 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N21 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N22 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N23 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N24 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N25 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N26 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N27 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N28 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N29 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N30 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N31 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N32 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N33 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N34 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N35 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N36 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N37 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N38 VGP   OUTN  cap_cmim w=10u l=10u
XCI1N39 VGP   OUTN  cap_cmim w=10u l=10u

.ends rovsig_integ1
