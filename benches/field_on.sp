field_on: rail from empty at +7 dBm, rectifier, limiter and storage
* ----------------------------------------------------------------------------
* field_on.sp    rail overshoot on field-on from empty
* ----------------------------------------------------------------------------

.include $ROOT/benches/rf_drive.spice

* ----------------------------------------------------------------------------
* RF source and match
* ----------------------------------------------------------------------------

Xrf    RFP RFN rf_drive

* ----------------------------------------------------------------------------
* Rectifier, limiter, storage and load
* ----------------------------------------------------------------------------

Xrect  RFP RFN VRECT 0 rectifier
Xlimit VRECT 0 limiter
Xstore VRECT 0 mim_200p

* The regulator with 12 kOhm on VOUT draws about 105 uA near the knee. A
* resistor draws less than that lower down, so the rail rises a little faster
* here than in the chain.
Rload  VRECT 0 47k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(VRECT) v(Xlimit.GATE)
.options interp
.tran 0.25n 4u 0 50p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata field_on.txt v(VRECT) v(Xlimit.GATE)
let vrect_max_v = maximum(v(VRECT))
let last        = length(time) - 1
let vrect_end_v = mean(v(VRECT)[last - 200, last])
print vrect_max_v
print vrect_end_v
.endc

.end
