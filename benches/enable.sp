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
* point unreliable. A 20 ns step let one mismatch sample at ff with passives
* high miss its recovery, which a 2 ns step does not. enable_post.py judges
* the run and holds its stop time, so a run that ends early gives no figure.
.save v(vout) v(reset_n) v(en)
.tran 10n 50u 0 2n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata enable.txt v(vout) v(reset_n) v(en)
.endc

.end
