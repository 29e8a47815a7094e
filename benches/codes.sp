codes testbench: VOUT at every trim code, 10 uA load

.include $ROOT/cells/ldo.spice

* Code n is applied from 20 us + n x 10 us, each bit a square wave of the rail.
.param window = 10u
.param settle = 20u

* rail, reference and tie-offs
Vrail  supply 0 pwl(0 0 2u {vdd})
Rrail  supply vrect 2
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Vt0    t0 0 pulse(0 {vdd} {settle+1*window} 10n 10n {1*window} {2*window})
Vt1    t1 0 pulse(0 {vdd} {settle+2*window} 10n 10n {2*window} {4*window})
Vt2    t2 0 pulse(0 {vdd} {settle+4*window} 10n 10n {4*window} {8*window})
Vt3    t3 0 pulse(0 {vdd} {settle+8*window} 10n 10n {8*window} {16*window})
Rt0    t0 trim0 10k
Rt1    t1 trim1 10k
Rt2    t2 trim2 10k
Rt3    t3 trim3 10k
Ren    vrect en 10k
* resistive load, which draws nothing while the regulator is off
Rload  vout 0 120k

* chain without the rectifier, whose floating stage node stalls the solver
* while the rail is forced with no field
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor

.save v(vout)
.tran 20n 180u 0 10n uic

.control
run
let previous = 0
let rising = 1
let step_min = 1
let step_max = 0
let code = 0
while code < 16
  let start = 20u + (code + 0.7) * 10u
  let stop = 20u + (code + 1) * 10u
  meas tran vo avg v(vout) from=$&start to=$&stop
  echo "code $&code vout $&vo"
  if code > 0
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
  if code eq 0
    let vout_code0 = vo
  end
  if code eq 8
    let vout_code8 = vo
  end
  let previous = vo
  let code = code + 1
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
