chain testbench: field on from empty capacitors, +7 dBm, 12 kOhm load
* ----------------------------------------------------------------------------
* chain.sp    field-on of the whole supply on transistors
* ----------------------------------------------------------------------------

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
* run time
* The carrier sets the step for the whole run. A 100 ps limit with trtol=14
* lets the truncation error choose the step, which took 57% of the CPU time
* of the former 50 ps limit at tt and moved release_us by 0.2% and vout_v by
* 0.5 mV. bypass=1 is left out because it moved release_us by 3%.
.options interp trtol=14
.tran   0.25n 8u 0 100p uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time totiter traniter tranpoints accept rejected
wrdata chain.txt v(vout) v(reset_n) v(vrect)
.endc
.end
