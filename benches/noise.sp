* noise: first integrator in-band input-referred noise estimate
* ============================================================================
* noise.sp                           In-band noise estimate, integ1
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.include integ1_fixture.inc
.param refp_ac = 1

* Quantizer input load on integ2
CQP    V2P    VSS    20f
CQN    V2N    VSS    20f


* Cs1 from the capacitor corner, and the temperature in kelvin
VCS1   cs1_v  0      {10*(100*cap_carea+1.6e-15)*1e12}
VOSR   osr_v  0      {fclk/(2*10e3)}
BTK    tk_v   0      v = temper + 273.15

.control
* clocked transient, ending after an even number of integrations
tran 0.5n $&tstop_op
let last = length(time) - 1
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
let x = v(v1p)[last] - v(v1n)[last]
set tv1 = "$&x"
alterparam hold1p = $g1p
alterparam hold1n = $g1n
alterparam holdc1 = $gc1
alterparam hold2p = $g2p
alterparam hold2n = $g2n
alterparam holdc2 = $gc2

* phase 2 operating point, with its guard
alterparam state = 2
reset
op
let x = v(cs1_v)*1e-12
set cs1 = "$&x"
let x = v(tk_v)
set tk = "$&x"
let x = v(osr_v)
set osr = "$&x"
let op_v1_mv = 1000*abs(v(v1p) - v(v1n) - $tv1)
let op_cm_shift_mv = 1000*abs((v(v1p) + v(v1n))/2 - $tcm1)
print op_v1_mv op_cm_shift_mv
if op_v1_mv > 5
  echo "Error: operating point moves v1 by $&op_v1_mv mV"
end
if op_cm_shift_mv > 10
  echo "Error: operating point moves the output common mode by $&op_cm_shift_mv mV"
end

* The loop holds the summing nodes at minus the OTA's input noise, so their
* noise is the OTA's (with the trim and bias currents at the folding nodes)
* referred to its input. In the band it enters the charge directly, with the
* small Cp/Cs1 term left out. Above the band the sampling folds it, so its
* power is divided by the OSR. The REFP source is only the analysis's input.
noise v(vg1n,vg1p) vrp dec 20 1 10e3
let x = onoise_total
set inband = "$&x"
noise v(vg1n,vg1p) vrp dec 20 10e3 1e10
let x = onoise_total
set wide = "$&x"

let vn_inband_uvrms = 1e6*$inband
let vn_sampled_uvrms = 1e6*$wide/sqrt($osr)
let vn_ktc_uvrms = 1e6*sqrt(4*1.380649e-23*$tk/($cs1*$osr))
let vn_uvrms = sqrt(vn_inband_uvrms^2 + vn_sampled_uvrms^2 + vn_ktc_uvrms^2)
print vn_inband_uvrms vn_sampled_uvrms vn_ktc_uvrms
echo "Estimate from .noise plus kT/C; ngspice has no periodic noise analysis."
print vn_uvrms
.endc
.end
