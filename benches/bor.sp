* brown-out thresholds on a slow rail sweep
* ----------------------------------------------------------------------------
* bor.sp    brown-out thresholds on a slow rail sweep
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* 3.3 mV/us through both thresholds, so the comparator delay costs under 2 mV.
* Between them the rail visits the corner's own rail (at least 2.7 V), so the
* assertion is taken on the way down from it. The measurement windows below
* follow these corner times.
.param top = {max(vdd, 2.7)}
VRAIL  rail   0     PWL(0 0 40u 1.9 280u 2.7 285u {top} 295u {top} 300u 2.7 570u 1.8)
RRAIL  rail   vrect 2


VREF0  vsrc   0     {vref}
RREF   vsrc   vref  10k

RT3    vrect  trim3 10k
RT2    trim2  0     10k
RT1    trim1  0     10k
RT0    trim0  0     10k
REN    vrect  en    10k

* ----------------------------------------------------------------------------
* Chain and load
* ----------------------------------------------------------------------------

* chain without the rectifier, whose floating stage node stalls the solver
* while the rail is forced with no field
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor
RLOAD  vout    0    12k
CRST   reset_n 0    50f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A 500 ns step let ss_cold sample 7 jump into a false state in which the
* regulator never starts, and 100 ns or less starts it. At 100 ns all 60
* samples read their release, assertion and hysteresis within 0.7 mV of a
* 50 ns step, in less than half the time. Gear's method at 200 ns never
* regulated tt sample 9.
.save v(vrect) v(vout) v(reset_n)
.tran 100n 570u 0 100n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata bor.txt v(vrect) v(vout) v(reset_n)
.endc

.end
