rectifier_drive: rectifier alone into 200 pF and 10 kOhm at +7 dBm
* ----------------------------------------------------------------------------
* rectifier_drive.sp    rectifier efficiency without the limiter
* ----------------------------------------------------------------------------

.include $ROOT/benches/rf_drive.spice

* ----------------------------------------------------------------------------
* RF source and match
* ----------------------------------------------------------------------------

Xrf    RFP RFN rf_drive

* ----------------------------------------------------------------------------
* Rectifier, storage and load
* ----------------------------------------------------------------------------

Xrect  RFP RFN VRECT 0 rectifier
Cstore VRECT 0 200p
Rload  VRECT 0 10k

* Precharged near the rail that the schematic settles to at tt without the
* limiter, so that the run of about one C_store time constant ends settled.
.ic v(VRECT)=4.7 v(Xrect.MID)=2.35

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 20p 2.5u 0 20p

.control
save v(VRECT)
run
linearize v(VRECT)
let last     = length(time) - 1
let window   = 5000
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
