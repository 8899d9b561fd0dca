* trim: offset before trim, best residual and trim range
* ============================================================================
* trim.sp                            Offset and trim DC sweep
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.include integ1_blocks.inc
.include integ1_fixture.inc

* Quantizer input load on integ2
CQP    V2P    VSS    20f
CQN    V2N    VSS    20f
.include trim_null.inc

.control
* clocked transient for the operating point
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
let x = (v(vg1p)[last] + v(vg1n)[last])/2
alterparam vgcm = $&x
alterparam hold1p = $g1p
alterparam hold1n = $g1n
alterparam holdc1 = $gc1
alterparam hold2p = $g2p
alterparam hold2n = $g2n
alterparam holdc2 = $gc2
alterparam state = 2
alterparam rnull = 1k

* every code, nulled through the summing nodes
set best = 1e9
set code = 0
repeat 64
  alterparam code = $code
  reset
  op
  let vos = 1000*(v(vg1p) - v(vg1n))
  let x = abs(vos)
  if x < $best
    set best = "$&x"
    set bestcode = $code
  end
  if $code = 0
    set off0 = "$&vos"
  end
  if $code = 32
    set off32 = "$&vos"
    let x = 1000*abs(v(v1p) - v(v1n))
    set nulled = "$&x"
  end
  if $code = 63
    set off63 = "$&vos"
  end
  let x = $code + 1
  set code = "$&x"
end

let offset_mv = $off32
let residual_mv = $best
let best_code = $bestcode
let down_mv = abs($off0 - $off32)
let up_mv = abs($off63 - $off32)
let range_mv = (down_mv + up_mv - abs(down_mv - up_mv))/2
let step_mv = (abs($off63 - $off0))/63
let null_residue_mv = $nulled
print offset_mv residual_mv best_code range_mv down_mv up_mv step_mv null_residue_mv
.endc
.end
