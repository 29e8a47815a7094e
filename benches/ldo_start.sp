ldo_start testbench: regulator start on a rising rail, 12 kOhm load
* ----------------------------------------------------------------------------
* ldo_start.sp    regulator start on a rising rail
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      PWL(0 0 {ramp} {vdd})
RRAIL  rail   vrect  2

VREF0  vsrc   0      {vref}
RREF   vsrc   vref   10k

RT3    vrect  trim3  10k
RT2    trim2  0      10k
RT1    trim1  0      10k
RT0    trim0  0      10k
REN    vrect  en     10k

* ----------------------------------------------------------------------------
* Chain without the rectifier, and load
* ----------------------------------------------------------------------------

* The rectifier is left out because its isolated wells stall the solver on a
* rail rising from zero. Every other block of tag_supply is in place.
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0                 bor
RLOAD  vout   0      12k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.param settle = 12u
.param tstop  = {ramp+settle}
.csparam ramp_s = {ramp}
.save v(vout)
.tran 10n {tstop} 0 {min(ramp/100, 20n)} uic

.control
run
linearize v(vout)
let vout   = v(vout)
let npts   = length(vout)
let step   = time[1] - time[0]

* final value over the last 0.5 us
let nlast  = floor(0.5u/step)
let final  = mean(vout[npts-1-nlast,npts-1])

* last sample outside 1.5% of the final value
let index  = vector(npts)
let outside = abs(vout - final) gt 0.015*final
let lastout = vecmax(outside*index)
let settle_us = (lastout*step - ramp_s)*1e6
if settle_us lt 0
  let settle_us = 0
end
let vout_peak_v = vecmax(vout)
echo "settle_us = $&settle_us"
echo "vout_peak_v = $&vout_peak_v"
.endc

.end
