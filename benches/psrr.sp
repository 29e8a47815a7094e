psrr testbench: rail to output rejection at 1 kHz, 50 uA
* ----------------------------------------------------------------------------
* psrr.sp    rail to output rejection at 1 kHz, 50 uA
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      dc {vdd} ac 1
RRAIL  rail   vrect  2

VREF0  vsrc   0      {vref}
RREF   vsrc   vref   10k

RT3    vrect  trim3  10k
RT2    trim2  0      10k
RT1    trim1  0      10k
RT0    trim0  0      10k
REN    vrect  en     10k

* Power good is tied high as in regulation. The start-up path it gates and
* the hysteresis of the comparator would otherwise admit false operating
* points; bor stays in place as the load on VOUT and FB_PG.
RPG    vrect  pg     10k

* ----------------------------------------------------------------------------
* Chain without the rectifier, and load
* ----------------------------------------------------------------------------

* The rectifier is left out, which only unloads the forced rail. Every other
* block of tag_supply is in place.
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg_bor reset_n 0             bor

* 1.2 V / 50 uA
RLOAD  vout   0      24k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The poly resistors admit false solutions, so the operating point is led to
* the regulating state, along the divider taps, and checked before use.
.nodeset v(pg_bor)={vdd} v(vout)=1.2 v(reset_n)=1.2 v(xldo.fb)=0.6 v(fb_pg)=0.66
+ v(nbias)=0.8 v(xldo.pgate)={vdd-1.1} v(xldo.xpass.cc)={vdd-1.1}
+ v(xldo.xpass.low)=0 v(xldo.xpass.low_n)={vdd} v(xldo.xpass.sense)={vdd-1.2}
+ v(xldo.xpass.start)=0 v(xldo.xpass.start_n)={vdd}
+ v(xldo.xdiv.u093)=0.558 v(xldo.xdiv.u100)=0.600 v(xldo.xdiv.u109)=0.654
+ v(xldo.up)=0 v(xldo.dn)=0 v(xldo.xamp.cmpd)={vdd}

.save v(vout) v(vrect) v(pg) v(xldo.fb) v(vref)

.control
* The solver lands on a false operating point at some corners, so the point
* is checked and solved again with other settings until it is plausible. A
* point with FB more than 10 mV from VREF is no regulating state, even with
* VOUT near 1.2 V, because an error comparator then holds it.
set plausible = 0
foreach setting sparse klu gmin=1e-12 noopiter gmin=1e-14 gminsteps=50
  if $plausible = 0
    option $setting
    op
    let vout_op = v(vout)
    let pg_op   = v(pg)
    let rail_op = v(vrect)
    let error_op = v(xldo.fb) - v(vref)
    echo "operating point with $setting: VOUT $&vout_op V, PG $&pg_op V, VRECT $&rail_op V, FB less VREF $&error_op V"
    let plausible = (vout_op gt 1.1) & (vout_op lt 1.3) & (pg_op gt 0.5*rail_op) & (abs(error_op) lt 0.01)
    set plausible = $&plausible
  end
end

ac lin 1 1k 1k
let psrr_db = -db(v(vout)/v(vrect))
if $plausible
  echo "psrr_db = $&psrr_db"
else
  echo "no plausible operating point, no figure"
end

* curve for the datasheet
* A second sweep after the judged point, so that the figure keeps its own
* single-point analysis.
if $plausible
  ac dec 20 10 10meg
  let rejection_db = -db(v(vout)/v(vrect))
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_curve.txt rejection_db
end
.endc

.end
