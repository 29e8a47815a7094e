gap testbench: 1 us field gap at 50 uA from a 2.5 V rail

.include $ROOT/benches/rf_drive.spice
.include $ROOT/cells/ldo.spice
.include $ROOT/cells/tag_supply.spice

* field returns after 1 us
Xrf    rfp rfn rf_drive delay=1u
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Rt3    vrect trim3 10k
Rt2    trim2 0 10k
Rt1    trim1 0 10k
Rt0    trim0 0 10k
Ren    vrect en 10k
Rload  vout 0 24k

X1 rfp rfn vrect vout vref trim3 trim2 trim1 trim0 en reset_n 0 tag_supply

.ic v(vrect)=2.5 v(vout)=1.2
.save v(vout) v(reset_n) v(vrect)
.options interp
.tran 0.25n 2u 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata gap.txt v(vout) v(reset_n) v(vrect)
.endc
.end
