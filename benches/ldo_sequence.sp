ldo_sequence: regulator start, EN, rail dip and load step sequences
* ----------------------------------------------------------------------------
* ldo_sequence.sp    start-up, reset and load sequences of the regulator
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

* Integration method: trapezoidal, or Gear's second order where a case sets
* gear = 1. On a 1 ms rail ramp at ss_cold, 2.5 V and 1 uA, a trapezoidal 50 ns
* step jumped into a false state as the start assist's hold-off ended (nodes
* 0.17 V above the rail, NBIAS at 1.39 V); Gear at 100 ns released with VOUT at
* 1.20026 V, where a trapezoidal 20 ns step gave 1.2003 V, in a seventh of the
* time.
.param gear  = 0

* Expected rises and falls of RESET_N. An EN pulse that ends inside the run
* adds a release, and a case with a brown-out names its own counts.
.param releases = {1 + (ten + toff < tstop)}
.param falls    = {releases - 1}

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

.csparam case_tstop    = {tstop}
.csparam case_tstep    = {tstep}
.csparam case_releases = {releases}
.csparam case_falls    = {falls}
.csparam case_gear     = {gear}

.control
set wr_singlescale
set wr_vecnames

* case for sequence_post.py, written first so that a stopped run still has it
echo "tstop = $&case_tstop" > sequence_case.txt
echo "tstep = $&case_tstep" >> sequence_case.txt
echo "releases = $&case_releases" >> sequence_case.txt
echo "falls = $&case_falls" >> sequence_case.txt

if case_gear > 0.5
  option method=gear
end
run
wrdata sequence.txt v(vout) v(vrect) v(en) v(pg) v(reset_n) v(xldo.pgate) v(xldo.xpass.cc) v(xldo.xpass.start) v(xldo.xpass.track) v(xldo.xpass.ready) v(xldo.xpass.low) v(xbor.pgd) v(nbias)
.endc

.end
