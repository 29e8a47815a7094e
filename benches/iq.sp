iq testbench: quiescent current from the rail, no load
* ----------------------------------------------------------------------------
* iq.sp    quiescent current from the rail, no load
* ----------------------------------------------------------------------------

.include $ROOT/benches/rf_drive.spice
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

* The field starts after 1 s, so RFP and RFN rest on the source resistors and
* the matching inductor for the whole run.
Xrf    rfp    rfn    rf_drive delay=1

* ----------------------------------------------------------------------------
* Chain and load
* ----------------------------------------------------------------------------

* VRECTIFIER reads the rectifier's reverse leakage alone.
VRECTIFIER vrect vrect_in 0
Xrect  rfp rfn vrect_in 0                                       rectifier
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The rail rises from zero and the currents are averaged over the last 20 us.
.save i(vrail) i(vrectifier)
.tran 10n 60u 0 50n uic

.control
run
linearize i(vrail) i(vrectifier)
let irail  = -i(vrail)
let ileak  = i(vrectifier)
let npts   = length(irail)
let iq_ua  = mean(irail[npts-2001,npts-1])*1e6
let rectifier_leak_na = mean(ileak[npts-2001,npts-1])*1e9
echo "iq_ua = $&iq_ua"
echo "rectifier_leak_na = $&rectifier_leak_na"
.endc

.end
