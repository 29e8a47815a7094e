loop testbench: regulator loop gain broken at FB
* ----------------------------------------------------------------------------
* loop.sp    regulator loop gain broken at FB
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      {vdd}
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
* Regulator leaves and load
* ----------------------------------------------------------------------------

Xbias  vrect nbias 0                                        bias
Xamp   vrect vref fb pgate nbias dn up assist ben act_n 0   error_amp
Xpass  vrect pgate vout en pg nbias dn up assist ben act_n 0 pass_device
Xdiv   vsense fb fb_pg trim3 trim2 trim1 trim0 vrect 0      divider
Xbor   vrect vout vref fb_pg nbias en pg_bor reset_n 0         bor
Xout   vout 0                                               mim_200p
RLOAD  vout   0      {1.2/iload}

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------

* Voltage injection between the output node and the divider top. C_out makes
* the source side a few hundred ohms at the crossover while the divider side
* is 800 kOhm, so -v(vout)/v(vsense) is the loop gain without correction.
VINJ   vsense vout   dc 0 ac 1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The poly resistors admit false solutions, so the operating point is led to
* the regulating state, along the divider taps, and checked before use.
.nodeset v(vout)=1.2 v(vsense)=1.2 v(fb)=0.6 v(fb_pg)=0.66 v(nbias)=0.8
+ v(pgate)={vdd-1.0} v(xpass.cc)={vdd-1.0} v(pg_bor)={vdd} v(reset_n)=1.2
+ v(xpass.low)=0 v(xpass.low_n)={vdd} v(xpass.sense)={vdd-1.2} v(xpass.start)=0 v(xpass.start_n)={vdd}
+ v(xpass.act)=0 v(act_n)={vdd} v(xpass.track)=0 v(xpass.ready)={vdd} v(xpass.timer)=0
+ v(xpass.sink)=0 v(xpass.seedp)={vdd} v(xpass.repa)={vdd} v(xpass.repb)={vdd} v(xpass.fd)={vdd}
+ v(assist)=0 v(ben)={vdd} v(xpass.hr)={vdd} v(xpass.cutn)={vdd} v(xpass.ad)=0
+ v(xdiv.u093)=0.558 v(xdiv.u100)=0.600
+ v(up)=0 v(dn)=0 v(xamp.cmpd)={vdd}

.save v(vsense) v(vout) v(pgate) v(pg) v(vrect) v(fb) v(vref)

.control
* The solver lands on a false operating point at some corners, so the point
* is checked and solved again with other settings until it is plausible. A
* point with FB more than 10 mV from VREF is no regulating state, even with
* VOUT near 1.2 V, because an error comparator then holds it.
* The first attempt goes straight to gmin stepping, because a plain Newton
* start can overflow a poly resistor body and print an error.
set plausible = 0
foreach setting noopiter sparse klu gmin=1e-12 gmin=1e-14 gminsteps=50
  if $plausible = 0
    option $setting
    op
    let vout_op = v(vout)
    let pg_op   = v(pg)
    let rail_op = v(vrect)
    let error_op = v(fb) - v(vref)
    echo "operating point with $setting: VOUT $&vout_op V, PG $&pg_op V, VRECT $&rail_op V, FB less VREF $&error_op V"
    let plausible = (vout_op gt 1.1) & (vout_op lt 1.3) & (pg_op gt 0.5*rail_op) & (abs(error_op) lt 0.01)
    set plausible = $&plausible
  end
end

ac dec 40 1 1e9
let gain  = -v(vout)/v(vsense)
let gdb   = db(gain)
let gph   = 180/pi*cph(gain)
let freq  = real(frequency)
let npts  = length(gdb)
let index = vector(npts)

* last point above 0 dB, then interpolation to the crossing in log frequency
let k     = vecmax((gdb gt 0)*index)
set k     = $&k
let j     = k + 1
set j     = $&j
let frac  = gdb[$k]/(gdb[$k] - gdb[$j])
let ugf_hz     = freq[$k]*(freq[$j]/freq[$k])^frac
let pm_deg     = 180 + gph[$k] + frac*(gph[$j] - gph[$k])
let dc_gain_db = gdb[0]

if $plausible
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm_deg"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "no plausible operating point, no figure"
end

* curve for the datasheet
if $plausible
  set wr_singlescale
  set wr_vecnames
  wrdata loop_curve.txt gdb gph
end
.endc

.end
