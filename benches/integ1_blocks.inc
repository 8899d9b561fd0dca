* ============================================================================
* integ1_blocks.inc                  Blocks of the first integrator fixture
* ============================================================================
.include ../ip/rovsig_bias.spice
.include ../ip/rovsig_trim.spice
.include ../ip/rovsig_clocks.spice
.include ../ip/rovsig_integ1.spice
.include ../ip/rovsig_ota2.spice
.include ../ip/rovsig_integ2.spice
.include ../ip/rovsig_quantizer.spice
