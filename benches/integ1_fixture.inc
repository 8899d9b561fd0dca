* ============================================================================
* integ1_fixture.inc                 First integrator testbench fixture
* ============================================================================
* Blocks: bias, trim, clocks, integ1, integ2 and the quantizer. A deck
* includes them from integ1_blocks.inc ahead of this file, while a command
* bench takes them from its netlist. The parameter state picks the phases:
* 0 clocked transient from CLK and RESET_N (reset first), with the
* quantizer's D driving the DAC selects, 1 holds phase 1, 2 holds phase 2
* with SELP (D = 1).

.param state = 0
.param code  = 32
.param tper  = {1/fclk}
.param hold1p = 0    hold1n = 0    holdc1 = -0.3
.param hold2p = 0    hold2n = 0    holdc2 = -0.3
.param xin   = 0
.param xclocked = -0.5
.param xstate = {state==0 ? xclocked : xin}
.param xsecond = {xstate}
.param xswitch = 1
.param release = 8.25
.param refp_ac = 0
.param rhold = 100Meg
.param rlink  = {state==0 ? 1m : 1T}
.param rlevel = {state==0 ? 1T : 50}
.csparam ghold = {1/rhold}
.csparam tstop_op = {16*tper-5n}

* Every operating point starts with gmin stepping. A plain Newton pass fails
* on this fixture, and at ss_cold the first point of the clocked transient
* then fails every later method as well.
.option noopiter

* The clocked transient runs at x = -0.5 FS. Its decisions are -1 (from
* reset), +1, +1, -1, -1, -1, -1, -1, and v1 and v2 are back at zero after
* the eighth integration. In the loop equations each decision is taken on
* at least 38 mV of v2, and still on 13 mV with v2 drifting by 12 mV a cycle
* from offsets, whereas at x = 0 the fourth and eighth fall on v2 = 0. A
* deck fails if v1 ends more than 40 mV from zero, since a wrong decision
* leaves it a multiple of 75 mV away. At ss_cold the first integration out
* of reset alone leaves about 23 mV.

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
VINP   inp_s  0      pwl(0 {vcm+xstate*vref/2} {xswitch} {vcm+xstate*vref/2} {xswitch+2n} {vcm+xsecond*vref/2})
RINP   inp_s  INP    100
VINN   inn_s  0      pwl(0 {vcm-xstate*vref/2} {xswitch} {vcm-xstate*vref/2} {xswitch+2n} {vcm-xsecond*vref/2})
RINN   inn_s  INN    100

* ----------------------------------------------------------------------------
* Clock, reset and held phases
* ----------------------------------------------------------------------------
* CLK starts high (phase 1), falls at (k + 1/2) periods and rises at whole
* periods, through 2 ns ramps. RESET_N rises a quarter period before the
* CLK fall at 8.5 periods (release), where the clock block releases RST, and
* the input can step once, at xswitch, to xsecond. Every ramp is
* cut into 0.2 ns segments, and CLK holds a corner every 0.5 ns for 20 ns
* after each edge, so that no step across a switching latch is longer than
* that. ngspice restarts a rejected step of the kit's OSDI devices from the
* diverged iterate, and one long step there stops the transient.
VCLK   clk_s  0      pwl(
+ 0 {vdd}  {tper/2} {vdd}  {tper/2+0.2n} {0.9*vdd}  {tper/2+0.4n} {0.8*vdd}  {tper/2+0.6n} {0.7*vdd}  {tper/2+0.8n} {0.6*vdd}
+ {tper/2+1.0n} {0.5*vdd}  {tper/2+1.2n} {0.4*vdd}  {tper/2+1.4n} {0.3*vdd}  {tper/2+1.6n} {0.2*vdd}  {tper/2+1.8n} {0.1*vdd}  {tper/2+2.0n} 0
+ {tper/2+2.5n} 0  {tper/2+3n} 0  {tper/2+3.5n} 0  {tper/2+4n} 0  {tper/2+4.5n} 0  {tper/2+5n} 0
+ {tper/2+5.5n} 0  {tper/2+6n} 0  {tper/2+6.5n} 0  {tper/2+7n} 0  {tper/2+7.5n} 0  {tper/2+8n} 0
+ {tper/2+8.5n} 0  {tper/2+9n} 0  {tper/2+9.5n} 0  {tper/2+10n} 0  {tper/2+10.5n} 0  {tper/2+11n} 0
+ {tper/2+11.5n} 0  {tper/2+12n} 0  {tper/2+12.5n} 0  {tper/2+13n} 0  {tper/2+13.5n} 0  {tper/2+14n} 0
+ {tper/2+14.5n} 0  {tper/2+15n} 0  {tper/2+15.5n} 0  {tper/2+16n} 0  {tper/2+16.5n} 0  {tper/2+17n} 0
+ {tper/2+17.5n} 0  {tper/2+18n} 0  {tper/2+18.5n} 0  {tper/2+19n} 0  {tper/2+19.5n} 0  {tper/2+20n} 0
+ {tper/2+20.5n} 0  {tper/2+21n} 0  {tper/2+21.5n} 0  {tper/2+22n} 0  {tper} 0  {tper+0.2n} {0.1*vdd}
+ {tper+0.4n} {0.2*vdd}  {tper+0.6n} {0.3*vdd}  {tper+0.8n} {0.4*vdd}  {tper+1.0n} {0.5*vdd}  {tper+1.2n} {0.6*vdd}  {tper+1.4n} {0.7*vdd}
+ {tper+1.6n} {0.8*vdd}  {tper+1.8n} {0.9*vdd}  {tper+2.0n} {vdd}  {tper+2.5n} {vdd}  {tper+3n} {vdd}  {tper+3.5n} {vdd}
+ {tper+4n} {vdd}  {tper+4.5n} {vdd}  {tper+5n} {vdd}  {tper+5.5n} {vdd}  {tper+6n} {vdd}  {tper+6.5n} {vdd}
+ {tper+7n} {vdd}  {tper+7.5n} {vdd}  {tper+8n} {vdd}  {tper+8.5n} {vdd}  {tper+9n} {vdd}  {tper+9.5n} {vdd}
+ {tper+10n} {vdd}  {tper+10.5n} {vdd}  {tper+11n} {vdd}  {tper+11.5n} {vdd}  {tper+12n} {vdd}  {tper+12.5n} {vdd}
+ {tper+13n} {vdd}  {tper+13.5n} {vdd}  {tper+14n} {vdd}  {tper+14.5n} {vdd}  {tper+15n} {vdd}  {tper+15.5n} {vdd}
+ {tper+16n} {vdd}  {tper+16.5n} {vdd}  {tper+17n} {vdd}  {tper+17.5n} {vdd}  {tper+18n} {vdd}  {tper+18.5n} {vdd}
+ {tper+19n} {vdd}  {tper+19.5n} {vdd}  {tper+20n} {vdd}  {tper+20.5n} {vdd}  {tper+21n} {vdd}  {tper+21.5n} {vdd}
+ {tper+22n} {vdd}  {3*tper/2} {vdd})
+ r={tper/2}
RCLK   clk_s  CLK    50
VRES   res_s  0      pwl(
+ 0 0  {release*tper} 0  {release*tper+0.2n} {state==0 ? 0.1*vdd : 0}  {release*tper+0.4n} {state==0 ? 0.2*vdd : 0}
+ {release*tper+0.6n} {state==0 ? 0.3*vdd : 0}  {release*tper+0.8n} {state==0 ? 0.4*vdd : 0}  {release*tper+1.0n} {state==0 ? 0.5*vdd : 0}  {release*tper+1.2n} {state==0 ? 0.6*vdd : 0}
+ {release*tper+1.4n} {state==0 ? 0.7*vdd : 0}  {release*tper+1.6n} {state==0 ? 0.8*vdd : 0}  {release*tper+1.8n} {state==0 ? 0.9*vdd : 0}  {release*tper+2.0n} {state==0 ? 1.0*vdd : 0})
RRES   res_s  RESET_N 50

* The clock block drives the lines in the clocked transient through links of
* 1 mohm. A held phase needs no clock block, because nothing switches and
* every gate sits at a rail, which the bench levels hold through 50 ohm as
* the block's output inverters would. The block is left out there, since
* with it the trim deck's held-phase operating point failed on three of
* twenty mismatch samples.
VP1    p1_s   0      {state==1 ? vdd : 0}
VP1B   p1b_s  0      {state==1 ? 0 : vdd}
VP2    p2_s   0      {state==2 ? vdd : 0}
VP2B   p2b_s  0      {state==2 ? 0 : vdd}
VSP    selp_s 0      {state==2 ? vdd : 0}
VSPB   selpb_s 0     {state==2 ? 0 : vdd}
VOFF   off_s  0      0
VON    on_s   0      {vdd}

.if (state == 0)
XCLK   VDD VSS CLK RESET_N D p1_c p1b_c p1d_c p1db_c p2_c p2b_c p2d_c p2db_c
+      selp_c selpb_c seln_c selnb_c strb_c rst_c rstb_c rovsig_clocks

RKP1   p1_c    P1     {rlink}  noisy=0
RKP1B  p1b_c   P1B    {rlink}  noisy=0
RKP1D  p1d_c   P1D    {rlink}  noisy=0
RKP1DB p1db_c  P1DB   {rlink}  noisy=0
RKP2   p2_c    P2     {rlink}  noisy=0
RKP2B  p2b_c   P2B    {rlink}  noisy=0
RKP2D  p2d_c   P2D    {rlink}  noisy=0
RKP2DB p2db_c  P2DB   {rlink}  noisy=0
RKSP   selp_c  SELP   {rlink}  noisy=0
RKSPB  selpb_c SELPB  {rlink}  noisy=0
RKSN   seln_c  SELN   {rlink}  noisy=0
RKSNB  selnb_c SELNB  {rlink}  noisy=0
RKSTRB strb_c  STRB   {rlink}  noisy=0
RKRST  rst_c   RST    {rlink}  noisy=0
RKRSTB rstb_c  RSTB   {rlink}  noisy=0
.endif

RLP1   p1_s    P1     {rlevel}
RLP1B  p1b_s   P1B    {rlevel}
RLP1D  p1_s    P1D    {rlevel}
RLP1DB p1b_s   P1DB   {rlevel}
RLP2   p2_s    P2     {rlevel}
RLP2B  p2b_s   P2B    {rlevel}
RLP2D  p2_s    P2D    {rlevel}
RLP2DB p2b_s   P2DB   {rlevel}
RLSP   selp_s  SELP   {rlevel}
RLSPB  selpb_s SELPB  {rlevel}
RLSN   off_s   SELN   {rlevel}
RLSNB  on_s    SELNB  {rlevel}
RLSTRB off_s   STRB   {rlevel}
RLRST  off_s   RST    {rlevel}
RLRSTB on_s    RSTB   {rlevel}

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
* The code drives each bit through a ramp 0.8 codes wide between codes, so
* that a DC sweep of VCODE in steps of 0.05 passes every code. A plain step
* of the bits sends each point of the sweep back to gmin stepping.
.func trimbit(x, s) = 0.5 + (floor(x) - 2*floor(x/2) - 0.5)*min(1, s*min(x - floor(x), 1 - x + floor(x)))
VCODE  code_s 0      {code}
BT5    t5_s   0      v = {vdd}*trimbit((v(code_s)+0.5)/32, 80)
BT4    t4_s   0      v = {vdd}*trimbit((v(code_s)+0.5)/16, 40)
BT3    t3_s   0      v = {vdd}*trimbit((v(code_s)+0.5)/8, 20)
BT2    t2_s   0      v = {vdd}*trimbit((v(code_s)+0.5)/4, 10)
BT1    t1_s   0      v = {vdd}*trimbit((v(code_s)+0.5)/2, 5)
BT0    t0_s   0      v = {vdd}*trimbit((v(code_s)+0.5)/1, 2.5)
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
XINT1  VDD VSS INP INN REFP REFN VCMI VOCM VBP VBNC
+      P1 P1B P1D P1DB P2 P2B SELP SELPB SELN SELNB RST RSTB
+      FOLDP FOLDN V1P V1N VG1P VG1N CMC1 rovsig_integ1
XINT2  VDD VSS V1P V1N REFP REFN VCM VCMI VOCM VBP VBPC VBN VBNC
+      P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB
+      V2P V2N VG2P VG2N CMC2 rovsig_integ2

* The held phases keep the quantizer in reset (STRB low). That is its state
* through phase 2, while integ2 settles, and a strobed StrongARM would leave
* the operating point a bistable latch to resolve.
XQ     VDD VSS V2P V2N STRB RST D BS rovsig_quantizer
CBS    BS     VSS    100f

* Its SR latch holds in the held phases, and the nodeset puts it at D = 0,
* the state that reset leaves, so that the point has one solution to find.
.if (state != 0)
.nodeset v(xq.q)=0 v(xq.qb)={vdd}
.endif

* ----------------------------------------------------------------------------
* Wire loads between blocks, as in the top level
* ----------------------------------------------------------------------------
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
