ldo_sequence: regulator start, EN, rail dip and load step sequences
* ----------------------------------------------------------------------------
* ldo_sequence.sp    start-up and reset sequences at light load
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Case parameters
* ----------------------------------------------------------------------------

* Times past tstop leave an event out. The defaults give the start on a 1 us
* ramp at 100 uA.
.param ramp  = 1u
.param iload = 100u
.param istep = 0
.param tstep = 1
.param ten   = 1
.param toff  = 2u
.param tdip  = 1
.param vdip  = 1.5
.param tdipw = 1u
.param tedge = 0.2u
.param vend  = {vdd}
.param tstop = 8u
.param tmax  = 2n

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      PWL(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tdip+tedge+tdipw} {vdip} {tdip+2*tedge+tdipw} {vend})
RRAIL  rail   vrect  2

VREF0  vsrc   0      {vref}
RREF   vsrc   vref   10k

RT3    vrect  trim3  10k
RT2    trim2  0      10k
RT1    trim1  0      10k
RT0    trim0  0      10k

* EN follows the rail through 10 kOhm and is pulled low from ten for toff
VEN    enctl  0      PWL(0 0 {ten} 0 {ten+10n} 1 {ten+toff} 1 {ten+toff+10n} 0)
SEN    en     0      enctl 0 enswitch
REN    vrect  en     10k
.model enswitch sw vt=0.5 vh=0 ron=10 roff=1e12

* ----------------------------------------------------------------------------
* Chain without the rectifier, and load
* ----------------------------------------------------------------------------

Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor
RLOAD  vout   0      {1.2/iload}
ISTEP  vout   0      PWL(0 0 {tstep} 0 {tstep+1u} {istep})
CRST   reset_n 0     50f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vout) v(vrect) v(en) v(pg) v(reset_n) v(xldo.pgate) v(xldo.xpass.cc)
+ v(xldo.xpass.start) v(xldo.xpass.track) v(xldo.xpass.ready) v(xldo.xpass.low)
+ v(xbor.pgd) v(nbias)
.tran {tmax} {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata sequence.txt v(vout) v(vrect) v(en) v(pg) v(reset_n) v(xldo.pgate) v(xldo.xpass.cc) v(xldo.xpass.start) v(xldo.xpass.track) v(xldo.xpass.ready) v(xldo.xpass.low) v(xbor.pgd) v(nbias)
linearize v(vout) v(reset_n)
let vout   = v(vout)
let high   = v(reset_n) gt 0.6
let npts   = length(vout)
let step   = time[1] - time[0]

* last rising edge of RESET_N
let before = high[0,npts-2]
let after  = high[1,npts-1]
let index  = vector(npts-1)
let irise  = vecmax(after*(1-before)*index) + 1
set irise  = $&irise

* time out of the 1.2 V +- 1.5% window while RESET_N is high
let outside   = high*((vout lt 1.182) | (vout gt 1.218))
let window_us = mean(outside)*npts*step*1e6
let vout_peak_v = vecmax(vout)

echo "vout_peak_v = $&vout_peak_v"
if $irise gt 1
  let vout_at_release_v = vout[$irise]
  let release_us = time[$irise]*1e6
  echo "vout_at_release_v = $&vout_at_release_v"
  echo "release_us = $&release_us"
  echo "window_us = $&window_us"
else
  echo "RESET_N never rises, no release figure"
end
.endc

.end
