pass_dropout testbench: pass device dropout at 100 uA, gate at the amplifier's floor
* ----------------------------------------------------------------------------
* pass_dropout.sp    pass device dropout at 100 uA
* ----------------------------------------------------------------------------

.include $ROOT/cells/pass_device.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

VRAIL  rail   0      {vdd}
RRAIL  rail   vrect  2

* The gate is held at 0.55 V rather than VSS. Once VOUT falls 10 mV short,
* the error amplifier pulls PGATE to 0.37 to 0.50 V at 2.0 V, so the pass
* device never has less drive than this in dropout.
VGATE  gsrc   0      0.55
RGATE  gsrc   pgate  10k

* bias unit at 0.25 uA
IBIAS  vrect  nbias  0.25u
XMB    nbias  nbias  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* EN high throughout, PG rises at 1 us and ends the start-up phase
REN    vrect  en     10k
VPG    pgsrc  0      PWL(0 0 1u 0 1.1u {vdd})
RPG    pgsrc  pg     10k

* ----------------------------------------------------------------------------
* Pass device and load
* ----------------------------------------------------------------------------

Xpass  vrect pgate vout en pg nbias 0 0 assist ben act_n 0  pass_device

* 100 uA sink that collapses below about 0.3 V, so the load never pulls VOUT
* below ground
BLOAD  vout   0      I = 100u * tanh(max(v(vout), 0) / 0.1)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vrect) v(vout) v(pgate) v(xpass.ready) v(xpass.act) v(xpass.low)
.tran 10n 8u 0 20n

.control
run
meas tran vrect_v   avg v(vrect)        from=7u to=8u
meas tran vout_v    avg v(vout)         from=7u to=8u
meas tran pgate_v   avg v(pgate)        from=7u to=8u
meas tran ready_v   find v(xpass.ready) at=8u
meas tran act_v     find v(xpass.act)   at=8u
meas tran low_v     find v(xpass.low)   at=8u
let dropout = vrect_v - vout_v
let iload   = 100u * tanh(vout_v / 0.1) * 1e6
echo "dropout_v = $&dropout"
echo "iload_ua = $&iload"
.endc

.end
