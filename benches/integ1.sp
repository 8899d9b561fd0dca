* integ1: first OTA DC gain in its integrator
* ============================================================================
* integ1.sp                          First OTA gain in its integrator
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.include integ1_blocks.inc
.include integ1_fixture.inc

* Ci1
VCI1   ci1_v  0      {40*(100*cap_carea+1.6e-15)*1e12}

* ----------------------------------------------------------------------------
* Test currents
* ----------------------------------------------------------------------------
* inject: 1 differential into the summing nodes, 2 differential into the
* outputs
.param inject = 1
IDP    0      VG1N   dc 0 ac {inject==1 ? 0.5 : 0}
IDN    0      VG1P   dc 0 ac {inject==1 ? -0.5 : 0}
IOP    0      V1P    dc 0 ac {inject==2 ? 0.5 : 0}
ION    0      V1N    dc 0 ac {inject==2 ? -0.5 : 0}

.control
* clocked transient, ending after an even number of integrations
let good = 1
tran 0.5n $&tstop_op 0 5n
let last = length(time) - 1
let x = 1000*abs(v(v1p)[last] - v(v1n)[last])
if x > 40
  echo "Error: the clocked transient ends with v1 at $&x mV"
  let good = 0
end

* holds at the transient's values
let x = 2*v(vg1p)[last] - v(v1n)[last]
set g1p = "$&x"
let x = 2*v(vg1n)[last] - v(v1p)[last]
set g1n = "$&x"
let x = 3*v(cmc1)[last] - v(v1p)[last] - v(v1n)[last]
set gc1 = "$&x"
let x = 2*v(vg2p)[last] - v(v2n)[last]
set g2p = "$&x"
let x = 2*v(vg2n)[last] - v(v2p)[last]
set g2n = "$&x"
let x = 3*v(cmc2)[last] - v(v2p)[last] - v(v2n)[last]
set gc2 = "$&x"
let x = (v(v1p)[last] + v(v1n)[last])/2
set tcm1 = "$&x"
let x = (v(v2p)[last] + v(v2n)[last])/2
set tcm2 = "$&x"
let x = v(v1p)[last] - v(v1n)[last]
set tv1 = "$&x"
alterparam hold1p = $g1p
alterparam hold1n = $g1n
alterparam holdc1 = $gc1
alterparam hold2p = $g2p
alterparam hold2n = $g2n
alterparam holdc2 = $gc2

* operating point in phase 2
alterparam state = 2
reset
op
source benches/hold_cm.ngs
let x = v(ci1_v)*1e-12
set ci = "$&x"
let op_v1_mv = 1000*abs(v(v1p) - v(v1n) - $tv1)
let op_cm_shift_mv = 1000*abs((v(v1p) + v(v1n))/2 - $tcm1)
print op_v1_mv op_cm_shift_mv
if op_v1_mv > 5
  echo "Error: operating point moves v1 by $&op_v1_mv mV"
  let good = 0
end
if op_cm_shift_mv > 10
  echo "Error: operating point moves the output common mode by $&op_cm_shift_mv mV"
  let good = 0
end

* differential gain from the two test currents
if good
  alterparam inject = 1
  reset
  ac dec 2 10 100
  let vga = v(vg1n) - v(vg1p)
  let voa = v(v1p) - v(v1n)
  set pa = "$curplot"
  alterparam inject = 2
  reset
  ac dec 2 10 100
  let vga = {$pa}.vga
  let voa = {$pa}.voa
  let vgb = v(vg1n) - v(vg1p)
  let vob = v(v1p) - v(v1n)
  let yf = j(2*pi*frequency)*$ci + $&ghold
  source benches/loop_gain.ngs
  let dc_gain_db = db(mag(gota[0]/yo[0]))
  print dc_gain_db
end
.endc
.end
