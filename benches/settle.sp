* settle: first integrator settling 180 ns into phase 2
* ============================================================================
* settle.sp                          First integrator settling
* ============================================================================
* Each case stretches the CLK low of one phase 2 to 1.1 us and compares v1
* 180 ns in with its value at 600 ns. Both cases leave reset at the same
* edge. Case 1 stretches the first phase 2, with x = 0.5 FS and the held
* D = -1, the largest step from zero. Case 2 stretches the third, with
* x = -0.51 FS, so the decisions -1, +1, +1 end the step at -0.6325 FS, the
* peak v1 of a -0.43 FS run.
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.param tper = {1/fclk}
.param case = 1
.param xedge = -0.51
.param xin  = {case == 1 ? 0.5 : xedge}
.param trel = {6.25*tper}
.param tstretch = {case == 1 ? 6.5*tper : 8.5*tper}
.csparam v1edge = {(0.75*xedge - 0.25)*vref}

.include ../ip/rovsig_bias.spice
.include ../ip/rovsig_trim.spice
.include ../ip/rovsig_clocks.spice
.include ../ip/rovsig_integ1.spice
.include ../ip/rovsig_ota2.spice
.include ../ip/rovsig_integ2.spice
.include ../ip/rovsig_quantizer.spice

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------
VSUP   sup    0      {vdd}
RSUP   sup    VDD    0.5
VGND   VSS    0      0
VRP    refp_s 0      {vcm+vref/2}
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
* Clock, reset and trim
* ----------------------------------------------------------------------------
* CLK starts high, so the operating point has phase 1, and stops low after
* the falling edge that starts the measured phase 2
VCLKN  clk_n  0      pulse(1 0 {tper/2} 2n 2n {tper/2-2n} {tper})
BCLK   clk_s  0      v = {vdd}*v(clk_n)*(time < {tstretch+10n} ? 1 : 0)
RCLK   clk_s  CLK    50
VRES   res_s  0      pwl(0 0 {trel} 0 {trel+2n} {vdd})
RRES   res_s  RESET_N 50
VT5    t5_s   0      {vdd}
RT5    t5_s   T5     1k
RT4    0      T4     1k
RT3    0      T3     1k
RT2    0      T2     1k
RT1    0      T1     1k
RT0    0      T0     1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XBIAS  VDD VSS VBP VBPC VBN VBNC VCMI VOCM rovsig_bias
XTRIM  VDD VSS VBP T5 T4 T3 T2 T1 T0 FOLDP FOLDN rovsig_trim
XCLK   VDD VSS CLK RESET_N D P1 P1B P1D P1DB P2 P2B P2D P2DB
+      SELP SELPB SELN SELNB STRB RST RSTB rovsig_clocks
XINT1  VDD VSS INP INN REFP REFN VCMI VOCM VBP VBNC
+      P1 P1B P1D P1DB P2 P2B SELP SELPB SELN SELNB RST RSTB
+      FOLDP FOLDN V1P V1N VG1P VG1N CMC1 rovsig_integ1
XINT2  VDD VSS V1P V1N REFP REFN VCM VCMI VOCM VBP VBPC VBN VBNC
+      P1 P1B P1D P1DB P2 P2B P2D P2DB SELP SELPB SELN SELNB RST RSTB
+      V2P V2N VG2P VG2N CMC2 rovsig_integ2
XQ     VDD VSS V2P V2N STRB RST D BS rovsig_quantizer
CBS    BS     VSS    100f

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

.save v(v1p) v(v1n) v(p2) v(VDD) v(tper_v)
VTPER  tper_v 0      {tper}

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The CMC nodes have no DC path, and with them floating the operating point
* fails. The leaks set them and carry under 0.1 nA, against the 5 Mohm that
* the refresh capacitors make at 2.56 MHz. The point starts with gmin
* stepping, as in the loop bench, because a plain Newton pass at tt diverges.
RLEAK1 CMC1   VBP    1G
RLEAK2 CMC2   VBN    1G
.option noopiter

.control
* At ss_cold the gmin and source stepping fail on the quantizer's load, and
* the transient operating point with ngspice's default 100 ns steps stops
* with "timestep too small". Steps of 10 ns over at most 50 us find it.
optran 0 1 1 10n 50u 0

* case 1, step from zero
tran 0.2n 3.65u
let half = v(vdd)[0]/2
let period = v(tper_v)[0]
let v1 = v(v1p) - v(v1n)
let t = 4.5*period
meas tran p2norm_r when v(p2)=$&half rise=1 from=$&t
meas tran p2norm_f when v(p2)=$&half fall=1 from=$&t
let t = 6.5*period
meas tran p2rise_zero when v(p2)=$&half rise=1 from=$&t
meas tran v1start_zero find v1 at=$&t
let t = p2rise_zero + 180e-9
meas tran v1at180_zero find v1 at=$&t
let t = p2rise_zero + 600e-9
meas tran v1at600_zero find v1 at=$&t
let t = p2rise_zero + 1e-6
meas tran v1at1000_zero find v1 at=$&t
let step_zero_v = v1at600_zero - v1start_zero
let error_zero_pct = 100*abs(v1at180_zero - v1at600_zero)/abs(step_zero_v)
let drift_zero_pct = 100*abs(v1at1000_zero - v1at600_zero)/abs(step_zero_v)
let p2_width_ns = (p2norm_f - p2norm_r)*1e9
print p2_width_ns step_zero_v error_zero_pct drift_zero_pct
set zero = "$curplot"

* case 2, step to the swing edge
alterparam case = 2
reset
tran 0.2n 4.43u
let half = v(vdd)[0]/2
let period = v(tper_v)[0]
let v1 = v(v1p) - v(v1n)
let t = 8.5*period
meas tran p2rise_edge when v(p2)=$&half rise=1 from=$&t
meas tran v1start_edge find v1 at=$&t
let t = p2rise_edge + 180e-9
meas tran v1at180_edge find v1 at=$&t
let t = p2rise_edge + 600e-9
meas tran v1at600_edge find v1 at=$&t
let t = p2rise_edge + 1e-6
meas tran v1at1000_edge find v1 at=$&t
let step_edge_v = v1at600_edge - v1start_edge
let error_edge_pct = 100*abs(v1at180_edge - v1at600_edge)/abs(step_edge_v)
let drift_edge_pct = 100*abs(v1at1000_edge - v1at600_edge)/abs(step_edge_v)
print step_edge_v error_edge_pct drift_edge_pct

* worse case
let zero_error = {$zero}.error_zero_pct
let zero_step = abs({$zero}.step_zero_v)
let edge_step = abs(step_edge_v)
let error_pct = (zero_error + error_edge_pct + abs(zero_error - error_edge_pct))/2
let step_abs_v = (zero_step + edge_step - abs(zero_step - edge_step))/2
print error_pct step_abs_v

* checks
* A reference that still moves after 600 ns makes the error meaningless, and
* an edge step that misses -0.6325 FS took a wrong decision or gain.
let zero_drift = {$zero}.drift_zero_pct
if zero_drift > 0.01
  echo "Error: case 1 moves by $&zero_drift % of its step from 600 ns to 1 us"
end
if drift_edge_pct > 0.01
  echo "Error: case 2 moves by $&drift_edge_pct % of its step from 600 ns to 1 us"
end
let edge_miss = abs(v1at600_edge - v1edge)/abs(v1edge)
if edge_miss > 0.05
  echo "Error: case 2 ends at $&v1at600_edge V against $&v1edge V"
end
.endc
.end
