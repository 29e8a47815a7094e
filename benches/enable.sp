enable testbench: EN low for 20 us and high again, 100 uA
* ----------------------------------------------------------------------------
* enable.sp    EN low for 20 us and high again, 100 uA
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

* low from 10 us to 30 us, 10 ns edges
VEN    ensrc  0      PWL(0 {vdd} 10u {vdd} 10.01u 0 30u 0 30.01u {vdd})
REN    ensrc  en     10k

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

* The rail rises from zero and the regulator starts on its own, because the
* poly resistors and the hysteretic power-good state make a plain operating
* point unreliable. The output is checked before EN falls. A 20 ns step let
* one mismatch sample at ff with passives high miss its recovery, which a 2 ns
* step does not.
.save v(vout) v(reset_n)
.tran 10n 50u 0 2n uic

.control
run
linearize v(vout) v(reset_n)
let vout   = v(vout)
let resetn = v(reset_n)
let npts   = length(vout)
let index  = vector(npts)

* regulation window, and the samples from the falling edge of EN on
let ifall  = 1000
let irise  = 3000
let outside = (vout lt 1.182) | (vout gt 1.218)
let after  = index ge ifall
let fault  = outside & after & (resetn gt 0.6)
let reset_low_ok = 1 - vecmax(fault)
let vout_min_v   = vecmin(vout[ifall,npts-1])

* last sample out of regulation after the rising edge of EN
let lastout    = vecmax(outside*index)
let recover_us = (lastout - irise)*10n*1e6
let settled    = mean(vout[900,1000])

if (settled gt 1.182) & (settled lt 1.218)
  echo "reset_low_ok = $&reset_low_ok"
  echo "recover_us = $&recover_us"
  echo "vout_min_v = $&vout_min_v"
else
  echo "output not in regulation before EN falls, no figure"
end
.endc

.end
