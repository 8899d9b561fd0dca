* ============================================================================
* rovsig_trim.spice                  Offset trim, steered binary current DAC
* ============================================================================
.subckt rovsig_trim VDD VSS VBP T5 T4 T3 T2 T1 T0 FOLDP FOLDN

* A unit is a 5.5u/6.5u PMOS finger at VBP, about 0.33 uA, so one code step
* moves two units from one folding node to the other, 0.66 uA against the
* input pair's 1 mS. Bit k is one device of 2^k unit fingers. The kit's
* mismatch model scales with gate area, so its spread is that of 2^k
* separate units.

* ----------------------------------------------------------------------------
* Unit sources
* ----------------------------------------------------------------------------
XU5    D5     VBP    VDD    VDD  sg13_lv_pmos w=176u l=6.5u ng=32 as=31.79p ad=29.92p ps=198.6u pd=186.9u $ 32 units, 36 um2 each for 2 % sigma
XU4    D4     VBP    VDD    VDD  sg13_lv_pmos w=88u l=6.5u ng=16 as=16.83p ad=14.96p ps=105.1u pd=93.44u $ 16 units, 36 um2 each for 2 % sigma
XU3    D3     VBP    VDD    VDD  sg13_lv_pmos w=44u l=6.5u ng=8 as=9.35p ad=7.48p ps=58.4u pd=46.72u $ 8 units, 36 um2 each for 2 % sigma
XU2    D2     VBP    VDD    VDD  sg13_lv_pmos w=22u l=6.5u ng=4 as=5.61p ad=3.74p ps=35.04u pd=23.36u $ 4 units, 36 um2 each for 2 % sigma
XU1    D1     VBP    VDD    VDD  sg13_lv_pmos w=11u l=6.5u ng=2 as=3.74p ad=1.87p ps=23.36u pd=11.68u $ 2 units, 36 um2 each for 2 % sigma
XU0    D0     VBP    VDD    VDD  sg13_lv_pmos w=5.5u l=6.5u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u $ 1 unit, 36 um2 each for 2 % sigma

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
