* bias start-up on a rising rail
* ----------------------------------------------------------------------------
* bias_start.sp    bias start-up on a rising rail
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0     PWL(0 0 {ramp} {vdd})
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
RLOAD  vout   0     12k

* ----------------------------------------------------------------------------
* Bias current probe
* ----------------------------------------------------------------------------

* copy of the bias unit nfet on the inner NBIAS line
VPROBE rail   probe 0
XPROBE probe  nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.param settle = 10u

.save i(vprobe)
.tran 10n {ramp+settle} 0 {min(ramp/100, 200n)} uic

.control
run
let ibias  = i(vprobe)
let npts   = length(ibias)
let final  = ibias[npts-1]
let thresh = 0.8*final

* last rising crossing of 80 percent, interpolated
let index  = vector(npts)
let below  = ibias lt thresh
let last   = vecmax(below*index)
let t0     = time[last]
let t1     = time[last+1]
let i0     = ibias[last]
let i1     = ibias[last+1]
let tcross = t0 + (thresh - i0)*(t1 - t0)/(i1 - i0)
let settle = (tcross - @vrail[pwl][2])*1e6
let settle = abs(settle*(settle gt 0))

* a core that never started reads as the whole 10 us after the ramp
let dead   = final lt 50n
let settle = settle*(1 - dead) + dead*10
let ua     = final*1e6
echo "settle_us = $&settle"
echo "ibias_ua = $&ua"
.endc

.end
