* ota2: second OTA loop margins in its integrator
* ============================================================================
* ota2.sp                            Second OTA loop margins
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.include integ1_fixture.inc

.include ../ip/rovsig_quantizer.spice

* ----------------------------------------------------------------------------
* Quantizer as the load of integ2
* ----------------------------------------------------------------------------
* Strobed in phase 1 of the transient, held in reset for the AC states
VSTRB  strb_s 0 pulse(0 {state==0 ? vdd : 0} 3n 1n 1n {tper/2-7n} {tper})
RSTRB  strb_s STRB   50
XQ     VDD VSS V2P V2N STRB RST D BS rovsig_quantizer
CBS    BS     VSS    100f

* Ci2 and the CMFB sense capacitance, from the capacitor corner
VCI1   ci1_v  0      {8*(100*cap_carea+1.6e-15)*1e12}
VCSNS  csns_v 0      {2*cmfb2_units*(100*cap_carea+1.6e-15)*1e12}

* ----------------------------------------------------------------------------
* Test currents
* ----------------------------------------------------------------------------
* Differential current into the summing nodes, common-mode current into CMC2
.param dmode = 1
IDP    0      VG2N   dc 0 ac {0.5*dmode}
IDN    0      VG2P   dc 0 ac {-0.5*dmode}
ICM    0      CMC2   dc 0 ac {1-dmode}

.control
* clocked transient, ending after an even number of integrations
tran 0.5n {24*tper-5n}
let last = length(time) - 1
let x = v(vg1p)[last]
set g1p = "$&x"
let x = v(vg1n)[last]
set g1n = "$&x"
let x = v(cmc1)[last]
set gc1 = "$&x"
let x = v(vg2p)[last]
set g2p = "$&x"
let x = v(vg2n)[last]
set g2n = "$&x"
let x = v(cmc2)[last]
set gc2 = "$&x"
let x = (v(v1p)[last] + v(v1n)[last])/2
set tcm1 = "$&x"
alterparam hold1p = $g1p
alterparam hold1n = $g1n
alterparam holdc1 = $gc1
alterparam hold2p = $g2p
alterparam hold2n = $g2n
alterparam holdc2 = $gc2

* operating point in phase 2, with its guard
alterparam state = 2
reset
op
let x = v(ci1_v)*1e-12
set ci1 = "$&x"
let x = v(csns_v)*1e-12
set csns = "$&x"
let op_v1_mv = 1000*abs(v(v1p) - v(v1n))
let op_cm_shift_mv = 1000*abs((v(v1p) + v(v1n))/2 - $tcm1)
print op_v1_mv op_cm_shift_mv
if op_v1_mv > 5
  echo "Error: operating point puts v1 at $&op_v1_mv mV"
end
if op_cm_shift_mv > 10
  echo "Error: operating point moves the output common mode by $&op_cm_shift_mv mV"
end

* each switch state: differential then common-mode loop
foreach st 2 1
  alterparam state = $st
  alterparam dmode = 1
  reset
  ac dec 20 10 1e10
  let vd = v(vg2n) - v(vg2p)
  let vo = v(v2p) - v(v2n)
  let aota = -vo/vd
  let yin = (j(2*pi*frequency)*$ci1*vo + 1)/vd
  let tloop = aota*j(2*pi*frequency)*$ci1/yin
  let tmag = mag(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let x = 180 + phu
  set pm$st = "$&x"
  let x = db(mag(aota[0]))
  set gain$st = "$&x"
  alterparam dmode = 0
  reset
  ac dec 20 10 1e10
  let vcmc = v(cmc2)
  let vocm = (v(v2p) + v(v2n))/2
  let acm = -vocm/vcmc
  let ycm = (j(2*pi*frequency)*$csns*vocm + 1)/vcmc
  let tcm = acm*j(2*pi*frequency)*$csns/ycm
  let tcmag = mag(tcm)
  let tcph = 180/pi*cph(tcm)
  meas ac fcm when tcmag=1 fall=1
  meas ac phcm find tcph at=fcm
  let x = 180 + phcm
  set cm$st = "$&x"
end

let dc_gain_db = $gain2
let dc_gain_phase1_db = $gain1
let pm_phase2_deg = $pm2
let pm_phase1_deg = $pm1
let pm_deg = (pm_phase2_deg + pm_phase1_deg - abs(pm_phase2_deg - pm_phase1_deg))/2
let cm_pm_phase2_deg = $cm2
let cm_pm_phase1_deg = $cm1
let cm_pm_deg = (cm_pm_phase2_deg + cm_pm_phase1_deg - abs(cm_pm_phase2_deg - cm_pm_phase1_deg))/2
print dc_gain_db dc_gain_phase1_db
print pm_deg pm_phase2_deg pm_phase1_deg fu
print cm_pm_deg cm_pm_phase2_deg cm_pm_phase1_deg
.endc
.end
