* trim: offset before trim, best residual and trim range
* ============================================================================
* trim.sp                            Offset and trim DC sweep
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.include integ1_blocks.inc
.include integ1_fixture.inc

.include trim_null.inc

.control
* clocked transient for the operating point
* The figures move by under a microvolt for a millivolt of hold, so the
* clocked transient runs at reltol 1e-3.
option reltol=1e-3
tran 0.5n $&tstop_op 0 5n
option reltol=1e-4
let last = length(time) - 1
let x = 1000*abs(v(v1p)[last] - v(v1n)[last])
if x > 40
  echo "Error: the clocked transient ends with v1 at $&x mV"
end
let x = 2*v(vg1p)[last] - v(v1n)[last]
alterparam hold1p = $&x
let x = 2*v(vg1n)[last] - v(v1p)[last]
alterparam hold1n = $&x
let x = 3*v(cmc1)[last] - v(v1p)[last] - v(v1n)[last]
alterparam holdc1 = $&x
let x = 2*v(vg2p)[last] - v(v2n)[last]
alterparam hold2p = $&x
let x = 2*v(vg2n)[last] - v(v2p)[last]
alterparam hold2n = $&x
let x = 3*v(cmc2)[last] - v(v2p)[last] - v(v2n)[last]
alterparam holdc2 = $&x
let x = (v(vg1p)[last] + v(vg1n)[last])/2
alterparam vgcm = $&x
alterparam state = 2
alterparam rnull = 1k
reset

* every code, nulled through the summing nodes
* Only the first point of the sweep needs gmin stepping, where an op for
* each code would need it every time.
dc vcode 0 63 0.05
let vos = 1000*(v(vg1p) - v(vg1n))
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata trim_sweep.wrdata vos
let v1 = 1000*abs(v(v1p) - v(v1n))
set best = 1e9
set code = 0
repeat 64
  let k = 20*$code
  let x = abs(v(code_s)[k] - $code)
  if x > 0.01
    echo "Error: sweep point $&k is not code $code"
  end
  let x = abs(vos[k])
  if x < $best
    set best = "$&x"
    set bestcode = $code
  end
  let x = $code + 1
  set code = "$&x"
end

let offset_mv = vos[640]
let residual_mv = $best
let best_code = $bestcode
let down_mv = abs(vos[0] - vos[640])
let up_mv = abs(vos[1260] - vos[640])
let range_mv = (down_mv + up_mv - abs(down_mv - up_mv))/2
let step_mv = abs(vos[1260] - vos[0])/63
let null_residue_mv = v1[640]
print offset_mv residual_mv best_code range_mv down_mv up_mv step_mv null_residue_mv
.endc
.end
