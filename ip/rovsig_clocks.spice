* ============================================================================
* rovsig_clocks.spice                  Two-phase clocks, DAC selects and reset
* ============================================================================

.subckt rovsig_clocks VDD VSS CLK RESET_N D P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB STRB RST RSTB

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
.subckt rovsig_clocks_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ width from the instance
.ends rovsig_clocks_inv

.subckt rovsig_clocks_nand2 A B Y VDD VSS wn=1u wp=1u
XMNA Y   A MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ series pair, width from the instance
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ series pair, width from the instance
XMPA Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ width from the instance
XMPB Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ width from the instance
.ends rovsig_clocks_nand2

.subckt rovsig_clocks_nor2 A B Y VDD VSS wn=0.5u wp=2u
XMNA Y   A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMNB Y   B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}  $ width from the instance
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ series pair, width from the instance
XMPB Y   B MID VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}  $ series pair, width from the instance
.ends rovsig_clocks_nor2

.subckt rovsig_clocks_tg A Y EN ENB VDD VSS
XMN A EN  Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ flip-flop pass gate, logic speed only
XMP A ENB Y VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ flip-flop pass gate, logic speed only
.ends rovsig_clocks_tg

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
XCLKN CLK  CLKN VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ drives a NOR, an inverter and four pass gates
XCLKP CLKN CLKP VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ drives a NOR and four pass gates

XCWCLKN CLKN VSS cparasitic c=5f
XCWCLKP CLKP VSS cparasitic c=5f

* ----------------------------------------------------------------------------
* Non-overlap loop
* ----------------------------------------------------------------------------
* Each phase starts only after the other's delayed output has fallen, taken at
* the loaded pin. The gap and the delayed-phase lead are set by rppd/cap_cmim
* RC sections rather than gate chains, because an RC delay moves far less over
* process, supply and temperature than a chain of inverters does.
XA1 CLKN P2D A1 VDD VSS rovsig_clocks_nor2 wn=0.5u wp=2u  $ phase 1 request
XA2 CLKP P1D A2 VDD VSS rovsig_clocks_nor2 wn=0.5u wp=2u  $ phase 2 request

* ----------------------------------------------------------------------------
* Phase 1 chain
* ----------------------------------------------------------------------------
XB1  A1 B1   VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ drives the gap RC
XRG1 B1 C1   VSS rppd w=0.5u l=38u                  $ 20 kohm of the gap delay
XCG1 C1 VSS  cap_cmim w=11u l=11u                   $ 183 fF of the gap delay
XE1  C1 E1   VDD VSS rovsig_clocks_inv wn=2u wp=4u  $ RC receiver, fans out to 18 um
XN1  E1 N1   VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ pre-driver, fanout 4
XP1  N1 P1   VDD VSS rovsig_clocks_inv wn=4u wp=8u  $ 150 fF of gates plus wire
XP1B E1 P1B  VDD VSS rovsig_clocks_inv wn=4u wp=8u  $ 150 fF of gates plus wire

* Keep the lead receivers XH1 and XH2 at 4u of NMOS or less. From 4.75u up,
* the quantizer deck fails its operating point at ss_cold.
XF1  E1 F1   VDD VSS rovsig_clocks_inv wn=1u wp=2u   $ drives the lead RC
XRL1 F1 G1   VSS rppd w=0.5u l=18.2u                 $ 9.4 kohm, centres the lead (1.41 ns ff_hot, 2.58 ns ss_cold)
XCL1 G1 VSS  cap_cmim w=11u l=11u                    $ 183 fF of the lead delay
XH1  G1 H1   VDD VSS rovsig_clocks_inv wn=4u wp=8u   $ RC receiver, fanout 1.3 passes the slow RC edge on quickly
XN1D H1 N1D  VDD VSS rovsig_clocks_inv wn=1u wp=2u   $ pre-driver, fanout 4
XP1D N1D P1D VDD VSS rovsig_clocks_inv wn=4u wp=8u   $ 150 fF of gates plus wire
XP1DB H1 P1DB VDD VSS rovsig_clocks_inv wn=4u wp=8u  $ 150 fF of gates plus wire

* ----------------------------------------------------------------------------
* Phase 2 chain
* ----------------------------------------------------------------------------
XB2  A2 B2   VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ drives the gap RC
XRG2 B2 C2   VSS rppd w=0.5u l=38u                  $ 20 kohm of the gap delay
XCG2 C2 VSS  cap_cmim w=11u l=11u                   $ 183 fF of the gap delay
XE2  C2 E2   VDD VSS rovsig_clocks_inv wn=2u wp=4u  $ RC receiver, fans out to 18 um
XN2  E2 N2   VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ pre-driver, fanout 4
XP2  N2 P2   VDD VSS rovsig_clocks_inv wn=4u wp=8u  $ 150 fF of gates plus wire
XP2B E2 P2B  VDD VSS rovsig_clocks_inv wn=4u wp=8u  $ 150 fF of gates plus wire

XF2  E2 F2   VDD VSS rovsig_clocks_inv wn=1u wp=2u   $ drives the lead RC
XRL2 F2 G2   VSS rppd w=0.5u l=18.2u                 $ 9.4 kohm, centres the lead (1.41 ns ff_hot, 2.58 ns ss_cold)
XCL2 G2 VSS  cap_cmim w=11u l=11u                    $ 183 fF of the lead delay
XH2  G2 H2   VDD VSS rovsig_clocks_inv wn=4u wp=8u   $ RC receiver, fanout 1.6 passes the slow RC edge on quickly
XN2D H2 N2D  VDD VSS rovsig_clocks_inv wn=1u wp=2u   $ pre-driver, fanout 4
XP2D N2D P2D VDD VSS rovsig_clocks_inv wn=4u wp=8u   $ 150 fF of gates plus wire
XP2DB H2 P2DB VDD VSS rovsig_clocks_inv wn=4u wp=8u  $ 150 fF of gates plus wire

XCWA1  A1  VSS cparasitic c=3f
XCWB1  B1  VSS cparasitic c=3f
XCWE1  E1  VSS cparasitic c=5f
XCWN1  N1  VSS cparasitic c=3f
XCWF1  F1  VSS cparasitic c=3f
XCWH1  H1  VSS cparasitic c=5f
XCWN1D N1D VSS cparasitic c=3f
XCWA2  A2  VSS cparasitic c=3f
XCWB2  B2  VSS cparasitic c=3f
XCWE2  E2  VSS cparasitic c=5f
XCWN2  N2  VSS cparasitic c=3f
XCWF2  F2  VSS cparasitic c=3f
XCWH2  H2  VSS cparasitic c=5f
XCWN2D N2D VSS cparasitic c=3f

* ----------------------------------------------------------------------------
* DAC selects
* ----------------------------------------------------------------------------
* D moves only after STRB, which follows the fall of P2D, so the selects
* break before they make without a further interlock.
XDN    D   DN    VDD VSS rovsig_clocks_inv   wn=0.5u wp=1u  $ light load on the quantizer
XSPN   H2  D   SPN VDD VSS rovsig_clocks_nand2 wn=1u wp=1u  $ pre-driver, fanout 4
XSNN   H2  DN  SNN VDD VSS rovsig_clocks_nand2 wn=1u wp=1u  $ pre-driver, fanout 4
XSELP  SPN SELP  VDD VSS rovsig_clocks_inv   wn=2u wp=4u    $ 40 um of switch gates plus wire
XSELN  SNN SELN  VDD VSS rovsig_clocks_inv   wn=2u wp=4u    $ 40 um of switch gates plus wire
XSPA   SPN SPA   VDD VSS rovsig_clocks_inv   wn=0.5u wp=1u  $ complement tap
XSNA   SNN SNA   VDD VSS rovsig_clocks_inv   wn=0.5u wp=1u  $ complement tap
XSELPB SPA SELPB VDD VSS rovsig_clocks_inv   wn=2u wp=4u    $ 40 um of switch gates plus wire
XSELNB SNA SELNB VDD VSS rovsig_clocks_inv   wn=2u wp=4u    $ 40 um of switch gates plus wire

XCWDN  DN  VSS cparasitic c=3f
XCWSPN SPN VSS cparasitic c=3f
XCWSNN SNN VSS cparasitic c=3f
XCWSPA SPA VSS cparasitic c=2f
XCWSNA SNA VSS cparasitic c=2f

* ----------------------------------------------------------------------------
* Reset flip-flop
* ----------------------------------------------------------------------------
* Samples RESET_N on the falling edge of CLK. RESET_N low clears it at once:
* the master NAND forces MB high and the slave NOR forces SB low.
XRNB RESET_N RNB VDD VSS rovsig_clocks_inv wn=0.5u wp=1u  $ logic speed only

XTM1 RESET_N MA CLKP CLKN VDD VSS rovsig_clocks_tg              $ master open while CLK is high
XMB  MA RESET_N MB VDD VSS rovsig_clocks_nand2 wn=0.5u wp=0.5u  $ logic speed only
XMF  MB MF VDD VSS rovsig_clocks_inv wn=0.5u wp=1u              $ logic speed only
XTM2 MF MA CLKN CLKP VDD VSS rovsig_clocks_tg                   $ master holds while CLK is low

XTS1 MB SA CLKN CLKP VDD VSS rovsig_clocks_tg            $ slave open while CLK is low
XSB  SA RNB SB VDD VSS rovsig_clocks_nor2 wn=0.5u wp=1u  $ logic speed only
XSF  SB SF VDD VSS rovsig_clocks_inv wn=0.5u wp=1u       $ logic speed only
XTS2 SF SA CLKP CLKN VDD VSS rovsig_clocks_tg            $ slave holds while CLK is high

XCWMA MA VSS cparasitic c=2f
XCWMB MB VSS cparasitic c=2f
XCWSA SA VSS cparasitic c=2f
XCWSB SB VSS cparasitic c=3f

* ----------------------------------------------------------------------------
* Reset and strobe outputs
* ----------------------------------------------------------------------------
XRI   SB   RSTI  VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ fans out to 8 um
XRBI  RSTI RSTBI VDD VSS rovsig_clocks_inv wn=1u wp=2u  $ fans out to 8 um
XRST  RSTBI RST  VDD VSS rovsig_clocks_inv wn=2u wp=4u  $ reset switches of both integrators
XRSTB RSTI RSTB  VDD VSS rovsig_clocks_inv wn=2u wp=4u  $ reset switches of both integrators

* STRB follows the phase 1 request, which rises only after P2D has fallen.
XSTN  A1 RSTBI STN VDD VSS rovsig_clocks_nand2 wn=1u wp=1u  $ logic speed only
XSTRB STN STRB VDD VSS rovsig_clocks_inv wn=1u wp=2u        $ quantizer strobe inverter plus wire

XCWRSTI  RSTI  VSS cparasitic c=3f
XCWRSTBI RSTBI VSS cparasitic c=3f
XCWSTN   STN   VSS cparasitic c=2f

.ends rovsig_clocks
