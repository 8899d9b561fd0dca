* startup: bias and output common modes after the supply ramp
* ============================================================================
* startup.sp                         Start-up from fast and slow ramps
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.param tper  = {1/fclk}
.param tramp = 1u

.include ../ip/rovsig_bias.spice
.include ../ip/rovsig_trim.spice
.include ../ip/rovsig_clocks.spice
.include ../ip/rovsig_ota1.spice
.include ../ip/rovsig_integ1.spice
.include ../ip/rovsig_ota2.spice
.include ../ip/rovsig_integ2.spice
.include ../ip/rovsig_quantizer.spice
.include ../ip/rovsig.spice

* ----------------------------------------------------------------------------
* Supply ramp, with references and clock that follow it
* ----------------------------------------------------------------------------
VSUP   sup    0      pwl(0 0 {tramp} {vdd})
RSUP   sup    VDD    0.5
VGND   VSS    0      0
BRP    refp_s 0      v = {vcm+vref/2}*min(1, time/{tramp})
RRP    refp_s REFP   50
BRN    refn_s 0      v = {vcm-vref/2}*min(1, time/{tramp})
RRN    refn_s REFN   50
BCM    vcm_s  0      v = {vcm}*min(1, time/{tramp})
RVCM   vcm_s  VCM    50
RINP   vcm_s  INP    100
RINN   vcm_s  INN    100
VCLKN  clk_n  0      pulse(0 1 0 2n 2n {tper/2-2n} {tper})
BCLK   clk_s  0      v = v(clk_n)*v(VDD)
RCLK   clk_s  CLK    50
RRES   VDD    RESET_N 1k
RT5    VDD    TRIM5  1k
RT4    VSS    TRIM4  1k
RT3    VSS    TRIM3  1k
RT2    VSS    TRIM2  1k
RT1    VSS    TRIM1  1k
RT0    VSS    TRIM0  1k

XDUT   VDD VSS INP INN REFP REFN VCM CLK RESET_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      BS VG1P VG1N CMC1 VG2P VG2N CMC2 rovsig
CBS    BS     VSS    100f

VTR    tramp_v 0     {tramp}
.save v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vcmi) v(xdut.vocm)
+     v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(tramp_v)

.control
set worst = 0
foreach ramp 1e-6 20e-6
  alterparam tramp = $ramp
  reset
  let stop = $ramp + 12e-6
  tran 2n $&stop
  let last = length(time) - 1
  let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
  let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2
  let out = abs(v(xdut.vbp) - v(xdut.vbp)[last]) > 2e-3
  let out = out + (abs(v(xdut.vbn) - v(xdut.vbn)[last]) > 2e-3)
  let out = out + (abs(v(xdut.vbpc) - v(xdut.vbpc)[last]) > 2e-3)
  let out = out + (abs(v(xdut.vbnc) - v(xdut.vbnc)[last]) > 2e-3)
  let out = out + (abs(v(xdut.vcmi) - v(xdut.vcmi)[last]) > 2e-3)
  let out = out + (abs(v(xdut.vocm) - v(xdut.vocm)[last]) > 2e-3)
  let out = out + (abs(cm1 - cm1[last]) > 10e-3)
  let out = out + (abs(cm2 - cm2[last]) > 10e-3)
  let tin = -1
  meas tran tin when out=0.5 cross=last
  if tin < 0
    echo "Error: no settling point after the $ramp s ramp"
  end
  let x = (tin - $ramp)*1e6
  print x
  if x > $worst
    set worst = "$&x"
  end
end
let settle_us = $worst
print settle_us
.endc
.end
