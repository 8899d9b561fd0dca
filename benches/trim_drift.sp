* trim_drift: trimmed offset from -40 to 85 C
* ============================================================================
* trim_drift.sp                      Trimmed offset over temperature
* ============================================================================
.param vdd=1.2 vcm=0.6 vref=0.6 fclk=2.56e6
.include integ1_blocks.inc
.include integ1_fixture.inc

* Quantizer input load on integ2
CQP    V2P    VSS    20f
CQN    V2N    VSS    20f
.include trim_null.inc

.control
* trim at the corner temperature, as production does
set pass = 0
set drift = 0
foreach temperature none -40 85
  if $pass > 0
    option temp=$temperature
  end
  alterparam state = 0
  alterparam rnull = 1T
  reset
  if $pass > 0
    option temp=$temperature
  end
  tran 0.5n $&tstop_op
  let last = length(time) - 1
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
  if $pass = 0
    set best = 1e9
    set code = 0
    repeat 64
      alterparam code = $code
      reset
      op
      let x = abs(1000*(v(vg1p) - v(vg1n)))
      if x < $best
        set best = "$&x"
        set bestcode = $code
      end
      let x = $code + 1
      set code = "$&x"
    end
    set trimmed = "$best"
  else
    alterparam code = $bestcode
    reset
    option temp=$temperature
    op
    let x = abs(1000*(v(vg1p) - v(vg1n)))
    print x
    if x > $drift
      set drift = "$&x"
    end
  end
  let x = $pass + 1
  set pass = "$&x"
end

let residual_27c_mv = $trimmed
let best_code = $bestcode
let drift_mv = $drift
print residual_27c_mv best_code drift_mv
.endc
.end
