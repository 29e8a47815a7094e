chain testbench: field on from empty capacitors, +7 dBm, 12 kOhm load

.include $ROOT/benches/rf_drive.spice
.include $ROOT/cells/ldo.spice
.include $ROOT/cells/tag_supply.spice

* field and tie-offs
Xrf    rfp rfn rf_drive
Vref   refsrc 0 {vref}
Rref   refsrc vref 10k
Rt3    vrect trim3 10k
Rt2    trim2 0 10k
Rt1    trim1 0 10k
Rt0    trim0 0 10k
Ren    vrect en 10k
Rload  vout 0 12k

X1 rfp rfn vrect vout vref trim3 trim2 trim1 trim0 en reset_n 0 tag_supply

.save v(vout) v(reset_n) v(vrect)
.options interp
.tran 0.25n 8u 0 50p uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time totiter traniter tranpoints accept rejected
wrdata chain.txt v(vout) v(reset_n) v(vrect)
.endc
.end
