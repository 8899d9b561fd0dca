* ============================================================================
* rovsig_trim.spice                  Offset trim, steered binary current DAC
* ============================================================================
.subckt rovsig_trim VDD VSS VBP T5 T4 T3 T2 T1 T0 FOLDP FOLDN

* A unit is an 8u/6.5u PMOS finger at VBP, about 0.64 uA at tt, so one code
* step moves 1.28 uA from one folding node to the other, against the input
* pair's 1.8 mS. Bit k is one device of 2^k unit fingers. The kit's
* mismatch model scales with gate area, so its spread is that of 2^k
* separate units.

* ----------------------------------------------------------------------------
* Unit sources
* ----------------------------------------------------------------------------
XU5    D5     VBP    VDD    VDD  sg13_lv_pmos w=256u l=6.5u ng=32 as=46.24p ad=43.52p ps=283.6u pd=266.9u $ 32 units, 52 um2 each, under 2 % sigma
XU4    D4     VBP    VDD    VDD  sg13_lv_pmos w=128u l=6.5u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u $ 16 units, 52 um2 each, under 2 % sigma
XU3    D3     VBP    VDD    VDD  sg13_lv_pmos w=64u l=6.5u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ 8 units, 52 um2 each, under 2 % sigma
XU2    D2     VBP    VDD    VDD  sg13_lv_pmos w=32u l=6.5u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u $ 4 units, 52 um2 each, under 2 % sigma
XU1    D1     VBP    VDD    VDD  sg13_lv_pmos w=16u l=6.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ 2 units, 52 um2 each, under 2 % sigma
XU0    D0     VBP    VDD    VDD  sg13_lv_pmos w=8u l=6.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1 unit, 52 um2 each, under 2 % sigma

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------
* The switches conduct with their sources well above the 0.23 V folding
* nodes, so a gate at VSS turns each fully on.
XSP5   FOLDP  N5     D5     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN5   FOLDN  T5     D5     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XSP4   FOLDP  N4     D4     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN4   FOLDN  T4     D4     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XSP3   FOLDP  N3     D3     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN3   FOLDN  T3     D3     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XSP2   FOLDP  N2     D2     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN2   FOLDN  T2     D2     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XSP1   FOLDP  N1     D1     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN1   FOLDN  T1     D1     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0
XSP0   FOLDP  N0     D0     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 1
XSN0   FOLDN  T0     D0     VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on for a 0

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
XIN5   N5     T5     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static code, minimum size
XIP5   N5     T5     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code, twice the NMOS
XIN4   N4     T4     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static code, minimum size
XIP4   N4     T4     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code, twice the NMOS
XIN3   N3     T3     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static code, minimum size
XIP3   N3     T3     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code, twice the NMOS
XIN2   N2     T2     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static code, minimum size
XIP2   N2     T2     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code, twice the NMOS
XIN1   N1     T1     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static code, minimum size
XIP1   N1     T1     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code, twice the NMOS
XIN0   N0     T0     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static code, minimum size
XIP0   N0     T0     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code, twice the NMOS

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWP    FOLDP  VSS    cparasitic c=15f
XWN    FOLDN  VSS    cparasitic c=15f
.ends rovsig_trim
