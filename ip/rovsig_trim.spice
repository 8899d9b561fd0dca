* ============================================================================
* rovsig_trim.spice                  Offset trim, steered binary current DAC
* ============================================================================
.subckt rovsig_trim VDD VSS VBP T5 T4 T3 T2 T1 T0 FOLDP FOLDN

* Each unit is a 2u/4u PMOS at VBP, about 0.2 uA, so one code step moves
* two units from one folding node to the other, 0.4 uA against the input
* pair's 0.6 mS. Bit k is 2^k units, repeated rather than scaled, so every
* unit sees the same layout and the step stays monotonic.

* ----------------------------------------------------------------------------
* Bit 5, 32 units
* ----------------------------------------------------------------------------
XU5_0   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 % sigma needs 8 um2
XU5_1   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_2   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_3   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_4   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_5   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_6   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_7   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_8   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_9   D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_10  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_11  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_12  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_13  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_14  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_15  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_16  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_17  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_18  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_19  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_20  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_21  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_22  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_23  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_24  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_25  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_26  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_27  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_28  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_29  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_30  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU5_31  D5     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP5   FOLDP  N5     D5     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN5   FOLDN  T5     D5     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XIN5   N5     T5     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP5   N5     T5     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Bit 4, 16 units
* ----------------------------------------------------------------------------
XU4_0   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 % sigma needs 8 um2
XU4_1   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_2   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_3   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_4   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_5   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_6   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_7   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_8   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_9   D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_10  D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_11  D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_12  D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_13  D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_14  D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4_15  D4     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP4   FOLDP  N4     D4     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN4   FOLDN  T4     D4     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XIN4   N4     T4     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP4   N4     T4     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Bit 3, 8 units
* ----------------------------------------------------------------------------
XU3_0   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 % sigma needs 8 um2
XU3_1   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_2   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_3   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_4   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_5   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_6   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3_7   D3     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP3   FOLDP  N3     D3     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN3   FOLDN  T3     D3     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XIN3   N3     T3     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3   N3     T3     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Bit 2, 4 units
* ----------------------------------------------------------------------------
XU2_0   D2     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 % sigma needs 8 um2
XU2_1   D2     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_2   D2     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2_3   D2     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2   FOLDP  N2     D2     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN2   FOLDN  T2     D2     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XIN2   N2     T2     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2   N2     T2     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Bit 1, 2 units
* ----------------------------------------------------------------------------
XU1_0   D1     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 % sigma needs 8 um2
XU1_1   D1     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP1   FOLDP  N1     D1     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN1   FOLDN  T1     D1     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XIN1   N1     T1     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1   N1     T1     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Bit 0, 1 unit
* ----------------------------------------------------------------------------
XU0_0   D0     VBP    VDD    VDD  sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 % sigma needs 8 um2
XSP0   FOLDP  N0     D0     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN0   FOLDN  T0     D0     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XIN0   N0     T0     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP0   N0     T0     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWP    FOLDP  VSS    cparasitic c=15f
XWN    FOLDN  VSS    cparasitic c=15f
.ends rovsig_trim
