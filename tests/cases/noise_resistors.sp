* Noise grouping case: resistor divider with a known thermal noise
* ============================================================================
* noise_resistors.sp                 Writes noise_resistors.wrdata for tests
* ============================================================================
* tests/test_noise_groups.py runs it in a scratch folder: ngspice -b noise_resistors.sp
* XCHAIN holds 6 kohm in three resistors from the input to out, XSHUNT 10 kohm
* from out to ground. At 27 C the chain gives 4kT 6k (10/16)^2 at out and the
* shunt 4kT 10k (6/16)^2, both white from 1 Hz to 10 kHz.
.temp 27

VIN    in     0      dc 0 ac 1
XCHAIN in     out    chain
XSHUNT out    0      shunt

.subckt chain top bottom
R1     top    a      1k
R2     a      b      2k
R3     b      bottom 3k
.ends chain

.subckt shunt top bottom
R4     top    bottom 10k
.ends shunt

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(out) vin dec 20 1 10e3 1
setplot previous
wrdata noise_resistors.wrdata all
quit
.endc
.end
