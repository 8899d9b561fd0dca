* Loop gain case: two-pole transconductor loops with known margins
* ============================================================================
* loop_gain_two_pole.sp              Known-answer case for loop_margins.ngs
* ============================================================================
* tests/test_loop_gain.py runs it in a scratch folder whose sourcepath holds
* the project root. The summing nodes and CMFB are loaded with the same time
* constant as their feedback branch, so the branch's zero cancels and both
* loops have exactly two poles. Values are per side, and swap = 1 trades the
* state 2 and state 1 values.
.param swap      = 0
.param rhold     = 10Meg
.param cf        = 1p
.param cg_a      = 1p
.param cg_b      = 0.25p
.param csense_a  = 0.6p
.param csense_b  = 0.05p
.param go        = 0.2u
.param co        = 0.5p
.param gm        = 0.12m
.param fpole     = 15Meg
.param gcm       = 0.25m
.param fcmpole   = 20Meg
.param cc        = 0.3p

.param state   = 2
.param cg2     = {swap == 0 ? cg_a : cg_b}
.param cg1     = {swap == 0 ? cg_b : cg_a}
.param csense2 = {swap == 0 ? csense_a : csense_b}
.param csense1 = {swap == 0 ? csense_b : csense_a}
.param cg      = {state == 2 ? cg2 : cg1}
.param csense  = {state == 2 ? csense2 : csense1}
.csparam ghold    = {1/rhold}
.csparam ci_f     = {cf}
.csparam csns2_f  = {2*csense2}
.csparam csns1_f  = {2*csense1}

* ----------------------------------------------------------------------------
* Test currents, as in the ota decks
* ----------------------------------------------------------------------------
.param inject = 1
IDP    0      SUMN   dc 0 ac {inject==1 ? 0.5 : 0}
IDN    0      SUMP   dc 0 ac {inject==1 ? -0.5 : 0}
IOP    0      OUTP   dc 0 ac {inject==2 ? 0.5 : (inject==4 ? 0.5 : 0)}
ION    0      OUTN   dc 0 ac {inject==2 ? -0.5 : (inject==4 ? 0.5 : 0)}
ICM    0      CMFB   dc 0 ac {inject==3 ? 1 : 0}

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
* feedback with its hold
CFP    SUMN   OUTP   {cf}
RFP    SUMN   OUTP   {rhold}
CFN    SUMP   OUTN   {cf}
RFN    SUMP   OUTN   {rhold}

* summing node load
CGP    SUMP   0      {cg}
RGP    SUMP   0      {rhold*cf/cg}
CGN    SUMN   0      {cg}
RGN    SUMN   0      {rhold*cf/cg}

* output load
COP    OUTP   0      {co}
ROP    OUTP   0      {1/go}
CON    OUTN   0      {co}
RON    OUTN   0      {1/go}

* common-mode sense with its hold
CSP    OUTP   CMFB   {csense}
RSP    OUTP   CMFB   {rhold}
CSN    OUTN   CMFB   {csense}
RSN    OUTN   CMFB   {rhold}
CCM    CMFB   0      {cc}
RCM    CMFB   0      {rhold*csense/cc}

* differential transconductor, second pole at fpole
GD     0      DIFF   SUMN   SUMP   1m
RD     DIFF   0      1k
CD     DIFF   0      {1/(2*3.141592653589793*1k*fpole)}
GOP    OUTP   0      DIFF   0      {gm/2}
GON    0      OUTN   DIFF   0      {gm/2}

* common-mode transconductor, second pole at fcmpole
GC     0      CMX    CMFB   0      1m
RC     CMX    0      1k
CC     CMX    0      {1/(2*3.141592653589793*1k*fcmpole)}
GCP    OUTP   0      CMX    0      {gcm/2}
GCN    OUTN   0      CMX    0      {gcm/2}

.control
set sump = sump
set sumn = sumn
set outp = outp
set outn = outn
set cmc = cmfb
set ci = "$&ci_f"
set csns2 = "$&csns2_f"
set csns1 = "$&csns1_f"
source benches/loop_margins.ngs
let dc_gain_db = $gain2
let dc_gain_phase1_db = $gain1
print dc_gain_db dc_gain_phase1_db
.endc
.end
