* ============================================================================
* integ1_fixture.inc                 First integrator testbench fixture
* ============================================================================
* Blocks: bias, trim, integ1 and integ2. A deck includes them from
* integ1_blocks.inc ahead of this file, while a command bench takes them from
* its netlist. Each deck adds the load of integ2. Clock phases come from
* bench sources through 50 ohm with 1 ns edges. The parameter state picks
* the DC level of every phase: 0 clocked transient (reset first), 1 holds
* phase 1, 2 holds phase 2 with SELP (D = 1).

.param state = 0
.param code  = 32
.param tper  = {1/fclk}
.param hold1p = 0    hold1n = 0    holdc1 = -0.3
.param hold2p = 0    hold2n = 0    holdc2 = -0.3
.param xin   = 0
.param refp_ac = 0
.param rhold = 100Meg
.csparam ghold = {1/rhold}
.csparam tstop_op = {16*tper-5n}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
VSUP   sup    0      {vdd}
RSUP   sup    VDD    0.5
VGND   VSS    0      0
VRP    refp_s 0      {vcm+vref/2} ac {refp_ac}
RRP    refp_s REFP   50
VRN    refn_s 0      {vcm-vref/2}
RRN    refn_s REFN   50
VCMS   vcm_s  0      {vcm}
RVCM   vcm_s  VCM    50
VINP   inp_s  0      {vcm+xin*vref/2}
RINP   inp_s  INP    100
VINN   inn_s  0      {vcm-xin*vref/2}
RINN   inn_s  INN    100

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
VP1    p1_s   0 pulse({state==1 ? vdd : 0} {vdd} 3n 1n 1n {tper/2-7n} {tper})
VP1B   p1b_s  0 pulse({state==1 ? 0 : vdd} 0 3n 1n 1n {tper/2-7n} {tper})
VP1D   p1d_s  0 pulse({state==1 ? vdd : 0} {vdd} 4n 1n 1n {tper/2-6n} {tper})
VP1DB  p1db_s 0 pulse({state==1 ? 0 : vdd} 0 4n 1n 1n {tper/2-6n} {tper})
VP2    p2_s   0 pulse({state==2 ? vdd : 0} {vdd} {tper/2+3n} 1n 1n {tper/2-7n} {tper})
VP2B   p2b_s  0 pulse({state==2 ? 0 : vdd} 0 {tper/2+3n} 1n 1n {tper/2-7n} {tper})
VP2D   p2d_s  0 pulse({state==2 ? vdd : 0} {vdd} {tper/2+4n} 1n 1n {tper/2-6n} {tper})
VP2DB  p2db_s 0 pulse({state==2 ? 0 : vdd} 0 {tper/2+4n} 1n 1n {tper/2-6n} {tper})
* D runs +1, -1, -1, +1, so v1 returns to zero every four cycles
VSPA   selp_s  selp_a pulse({state==2 ? vdd : 0} {vdd} {tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSPB   selp_a  0      pulse(0 {state==0 ? vdd : 0} {7*tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSPBA  selpb_s selpb_a pulse({state==2 ? 0 : vdd} 0 {tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSPBB  selpb_a 0      pulse(0 {state==0 ? -vdd : 0} {7*tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSNA   seln_s  seln_a pulse(0 {state==0 ? vdd : 0} {3*tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSNB   seln_a  0      pulse(0 {state==0 ? vdd : 0} {5*tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSNBA  selnb_s selnb_a pulse({vdd} {state==0 ? 0 : vdd} {3*tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VSNBB  selnb_a 0      pulse(0 {state==0 ? -vdd : 0} {5*tper/2+4n} 1n 1n {tper/2-6n} {4*tper})
VRST   rst_s  0 pulse({state==0 ? vdd : 0} 0 {4*tper+tper/2} 1n 1n 1 2)
VRSTB  rstb_s 0 pulse({state==0 ? 0 : vdd} {vdd} {4*tper+tper/2} 1n 1n 1 2)
RP1    p1_s   P1     50
RP1B   p1b_s  P1B    50
RP1D   p1d_s  P1D    50
RP1DB  p1db_s P1DB   50
RP2    p2_s   P2     50
RP2B   p2b_s  P2B    50
RP2D   p2d_s  P2D    50
RP2DB  p2db_s P2DB   50
RSP    selp_s SELP   50
RSPB   selpb_s SELPB 50
RSN    seln_s SELN   50
RSNB   selnb_s SELNB 50
RRST   rst_s  RST    50
RRSTB  rstb_s RSTB   50

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
VT5    t5_s   0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4    t4_s   0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3    t3_s   0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2    t2_s   0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1    t1_s   0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0    t0_s   0 {vdd*(floor(code)-2*floor(code/2))}
RT5    t5_s   T5     1k
RT4    t4_s   T4     1k
RT3    t3_s   T3     1k
RT2    t2_s   T2     1k
RT1    t1_s   T1     1k
RT0    t0_s   T0     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XBIAS  VDD VSS VBP VBPC VBN VBNC VCMI VOCM rovsig_bias
XTRIM  VDD VSS VBP T5 T4 T3 T2 T1 T0 FOLDP FOLDN rovsig_trim
XINT1  VDD VSS INP INN REFP REFN VCMI VOCM VBP VBN VBNC
+      P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB
+      FOLDP FOLDN V1P V1N VG1P VG1N CMC1 rovsig_integ1
XINT2  VDD VSS V1P V1N REFP REFN VCM VCMI VOCM VBP VBPC VBN VBNC
+      P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB
+      V2P V2N VG2P VG2N CMC2 rovsig_integ2

* ----------------------------------------------------------------------------
* Operating-point holds
* ----------------------------------------------------------------------------
* Charge-defined nodes have no DC path, so each is held at its value from
* the clocked transient. The holds are 100 Mohm, because 1 Tohm equals
* ngspice's gmin and the switches leak tens of pA at 85 C. A summing node
* also sees rhold across its Ci, and a CMC node rhold to each output, so the
* decks set each hold to put the node back at its transient value
* (2 vg - vout, 3 cmc - voutp - voutn). The holds make no noise.
RH1P   VG1P   h1p    {rhold} noisy=0
RH1N   VG1N   h1n    {rhold} noisy=0
RHC1   CMC1   hc1    {rhold} noisy=0
RH2P   VG2P   h2p    {rhold} noisy=0
RH2N   VG2N   h2n    {rhold} noisy=0
RHC2   CMC2   hc2    {rhold} noisy=0
VH1P   h1p    0      {hold1p}
VH1N   h1n    0      {hold1n}
VHC1   hc1    0      {holdc1}
VH2P   h2p    0      {hold2p}
VH2N   h2n    0      {hold2n}
VHC2   hc2    0      {holdc2}
RCI1P  VG1N   V1P    {rhold} noisy=0
RCI1N  VG1P   V1N    {rhold} noisy=0
RCI2P  VG2N   V2P    {rhold} noisy=0
RCI2N  VG2P   V2N    {rhold} noisy=0
RCS1P  CMC1   V1P    {rhold} noisy=0
RCS1N  CMC1   V1N    {rhold} noisy=0
RCS2P  CMC2   V2P    {rhold} noisy=0
RCS2N  CMC2   V2N    {rhold} noisy=0
