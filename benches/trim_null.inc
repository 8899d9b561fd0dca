* ============================================================================
* trim_null.inc                      Offset nulling loop around ota1
* ============================================================================
* Bench servo: it moves the summing nodes apart until v1 is zero, so the
* difference VG1P - VG1N is the input-referred offset. Open in the transient.
.param rnull = 1T
.param vgcm  = 0.3
BNULL  null_v 0      v = 10*(v(V1N) - v(V1P))
BSGP   sgp    0      v = {vgcm} + 0.5*v(null_v)
BSGN   sgn    0      v = {vgcm} - 0.5*v(null_v)
RSGP   sgp    VG1P   {rnull}
RSGN   sgn    VG1N   {rnull}
