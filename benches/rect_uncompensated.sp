rect_uncompensated: reference rectifier without gate compensation, 10 kOhm at +7 dBm

.include $ROOT/benches/rf_drive.spice

.include $ROOT/benches/rectifier_uncompensated.spice

* ----------------------------------------------------------------------------
* RF source and match
* ----------------------------------------------------------------------------

Xrf  RFP RFN rf_drive

* ----------------------------------------------------------------------------
* Rectifier, limiter, storage and load
* ----------------------------------------------------------------------------

Xrect  RFP RFN VRECT 0 rectifier_uncompensated
Xlimit VRECT 0 limiter
Xstore VRECT 0 mim_200p
Rload  VRECT 0 10k

* precharged near the settled rail at tt
.ic v(VRECT)=4.36 v(Xrect.MID)=2.18

.tran 20p 330n 0 20p

.control
save v(VRECT)
run
linearize v(VRECT)
let last     = length(time) - 1
let window   = 2750
let late     = v(VRECT)[last - window + 1, last]
let early    = v(VRECT)[last - 2 * window + 1, last - window]
let vrect_v  = mean(late)
let vrect_drift_mv = 1000 * (vrect_v - mean(early))
let efficiency_pct = 100 * vrect_v * vrect_v / 10k / 4.9m
print vrect_v
print vrect_drift_mv
print efficiency_pct
.endc

.end
