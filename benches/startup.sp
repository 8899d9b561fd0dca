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
VTP    tper_v 0      {tper}
.save v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vcmi) v(xdut.vocm)
+     v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(tramp_v) v(tper_v)

.control
* The nodes are compared with their final values once a cycle, just before
* CLK rises, so the switching ripple inside a cycle is not read as settling.
* A measure that fails leaves its sample at 1e9, which counts as unsettled.
set worst = 0
foreach ramp 1e-6 20e-6
  alterparam tramp = $ramp
  reset
  let stop = $ramp + 12e-6
  tran 2n $&stop
  let period = v(tper_v)[0]
  let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
  let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2
  let kend = floor(stop/period) - 1
  let tend = kend*period - 20e-9
  meas tran f1 find v(xdut.vbp) at=$&tend
  meas tran f2 find v(xdut.vbn) at=$&tend
  meas tran f3 find v(xdut.vbpc) at=$&tend
  meas tran f4 find v(xdut.vbnc) at=$&tend
  meas tran f5 find v(xdut.vcmi) at=$&tend
  meas tran f6 find v(xdut.vocm) at=$&tend
  meas tran f7 find cm1 at=$&tend
  meas tran f8 find cm2 at=$&tend
  let lastbad = 0
  let k = 1
  while k < kend
    let tk = k*period - 20e-9
    let s1 = 1e9
    let s2 = 1e9
    let s3 = 1e9
    let s4 = 1e9
    let s5 = 1e9
    let s6 = 1e9
    let s7 = 1e9
    let s8 = 1e9
    meas tran s1 find v(xdut.vbp) at=$&tk
    meas tran s2 find v(xdut.vbn) at=$&tk
    meas tran s3 find v(xdut.vbpc) at=$&tk
    meas tran s4 find v(xdut.vbnc) at=$&tk
    meas tran s5 find v(xdut.vcmi) at=$&tk
    meas tran s6 find v(xdut.vocm) at=$&tk
    meas tran s7 find cm1 at=$&tk
    meas tran s8 find cm2 at=$&tk
    let bad = 0
    if abs(s1 - f1) > 2e-3
      let bad = 1
    end
    if abs(s2 - f2) > 2e-3
      let bad = 1
    end
    if abs(s3 - f3) > 2e-3
      let bad = 1
    end
    if abs(s4 - f4) > 2e-3
      let bad = 1
    end
    if abs(s5 - f5) > 2e-3
      let bad = 1
    end
    if abs(s6 - f6) > 2e-3
      let bad = 1
    end
    if abs(s7 - f7) > 10e-3
      let bad = 1
    end
    if abs(s8 - f8) > 10e-3
      let bad = 1
    end
    if bad > 0.5
      let lastbad = k
    end
    let k = k + 1
  end
  let x = ((lastbad + 1)*period - 20e-9 - $ramp)*1e6
  print lastbad kend x
  if x > $worst
    set worst = "$&x"
  end
end
let settle_us = $worst
print settle_us
.endc
.end
