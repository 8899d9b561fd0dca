* ============================================================================
* hold_cm_linear.sp          Known-answer case for benches/hold_cm.ngs
* ============================================================================
* Two held integrators reduced to their common mode: each CMC node sits
* between its hold and the two outputs through rhold, a controlled source
* stands in for the CMFB loop and keeps CMC at cmreq, and a current leaks
* into CMC. Without the leak the outputs' common mode is
* (3 cmreq - holdc)/2, the transient value that the case gives the script;
* the leak moves it by -rhold ileak/2, -10 mV for the first and +5 mV for
* the second. After the correction both are back within a microvolt.

.param holdc1 = -0.3   holdc2 = -0.2
.param cmreq1 = 0.2    cmreq2 = 0.25
.param ileak1 = 2e-10  ileak2 = -1e-10
.param rhold  = 100Meg

VHC1   hc1    0      {holdc1}
RHC1   CMC1   hc1    {rhold}
RCS1P  CMC1   V1P    {rhold}
RCS1N  CMC1   V1N    {rhold}
ILK1   0      CMC1   {ileak1}
VREQ1  req1   0      {cmreq1}
ECM1   cm1    0      req1   CMC1   1e5
VDP1   V1P    cm1    0.05
VDN1   cm1    V1N    0.05
VT1    t1     0      {(3*cmreq1 - holdc1)/2}

VHC2   hc2    0      {holdc2}
RHC2   CMC2   hc2    {rhold}
RCS2P  CMC2   V2P    {rhold}
RCS2N  CMC2   V2N    {rhold}
ILK2   0      CMC2   {ileak2}
VREQ2  req2   0      {cmreq2}
ECM2   cm2    0      req2   CMC2   1e5
VDP2   V2P    cm2    0.02
VDN2   cm2    V2N    0.02
VT2    t2     0      {(3*cmreq2 - holdc2)/2}

.control
op
let x = v(hc1)
set gc1 = "$&x"
let x = v(hc2)
set gc2 = "$&x"
let x = v(t1)
set tcm1 = "$&x"
let x = v(t2)
set tcm2 = "$&x"
source benches/hold_cm.ngs
let after_cm1_mv = 1000*((v(v1p) + v(v1n))/2 - $tcm1)
let after_cm2_mv = 1000*((v(v2p) + v(v2n))/2 - $tcm2)
print after_cm1_mv after_cm2_mv
quit
.endc
.end
