step testbench: load step from 1 to 50 uA and back
* ----------------------------------------------------------------------------
* step.sp    load step from 1 to 50 uA and back
* ----------------------------------------------------------------------------

.include $ROOT/cells/ldo.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      PWL(0 0 2u {vdd})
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

* 1 uA, 50 uA from 100 us, back to 1 uA from 140 us, 1 us edges. The step
* comes after the start assist has ended, whose cut came up to 62 us after a
* 1 us ramp at ss_cold, so that the row judges the regulator as it runs in
* regulation.
ILOAD  vout   0      PWL(0 1u 100u 1u 101u 50u 140u 50u 141u 1u)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The rail rises from zero and the regulator starts on its own, because the
* poly resistors and the hysteretic power-good state make a plain operating
* point unreliable. The output is checked before the step.
.save v(vout)
.tran 20n 180u 0 50n uic

.control
run
linearize v(vout)
let vout = v(vout)
let settled = mean(vout[4750,5000])
let lowest  = vecmin(vout[5000,7000])
let undershoot_mv = (settled - lowest)*1000
if (settled gt 1.1) & (settled lt 1.3)
  echo "undershoot_mv = $&undershoot_mv"
else
  echo "output not in regulation before the step, no figure"
end
.endc

.end
