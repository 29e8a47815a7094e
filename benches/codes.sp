codes testbench: VOUT at every trim code, 10 uA load

.include $ROOT/cells/ldo.spice
.include $ROOT/cells/tag_supply.spice

.param b0=0 b1=0 b2=0 b3=1

* rail, reference and tie-offs
Vrail  supply 0 {vdd}
Rrail  supply vrect 2
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Vt0    t0 0 {b0*vdd}
Vt1    t1 0 {b1*vdd}
Vt2    t2 0 {b2*vdd}
Vt3    t3 0 {b3*vdd}
Rt0    t0 trim0 10k
Rt1    t1 trim1 10k
Rt2    t2 trim2 10k
Rt3    t3 trim3 10k
Ren    vrect en 10k
Rrfp   rfp 0 25
Rrfn   rfn 0 25
Iload  vout 0 10u

X1 rfp rfn vrect vout vref trim3 trim2 trim1 trim0 en reset_n 0 tag_supply

.control
let previous = 0
let rising = 1
let step_min = 1
let step_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  op
  let vo = v(vout)
  echo "code $code vout $&vo"
  if $code > 0
    let step = vo - previous
    if step <= 0
      let rising = 0
    end
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  if $code = 0
    let vout_code0 = vo
  end
  if $code = 8
    let vout_code8 = vo
  end
  let previous = vo
end
let step_min_mv = step_min * 1000
let step_max_mv = step_max * 1000
echo "rising = $&rising"
echo "vout_code0_v = $&vout_code0"
echo "vout_code8_v = $&vout_code8"
echo "vout_code15_v = $&previous"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
.endc
.end
