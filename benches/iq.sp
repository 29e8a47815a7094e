iq testbench: quiescent current from the rail, no load
* ----------------------------------------------------------------------------
* iq.sp    quiescent current from the rail, no load
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      PWL(0 0 5u {vdd})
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

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The rail rises from zero and the current is averaged over the last 20 us.
.save i(vrail)
.tran 10n 60u 0 50n uic

.control
run
linearize i(vrail)
let irail = -i(vrail)
let npts  = length(irail)
let iq_ua = mean(irail[npts-2001,npts-1])*1e6
echo "iq_ua = $&iq_ua"
.endc

.end
