rect: rectifier, limiter and storage capacitor into 10 kOhm at +7 dBm

.include $ROOT/benches/rf_drive.spice

* ----------------------------------------------------------------------------
* RF source and match
* ----------------------------------------------------------------------------

Xrf  RFP RFN rf_drive

* ----------------------------------------------------------------------------
* Rectifier, limiter, storage and load
* ----------------------------------------------------------------------------

Xrect  RFP RFN VRECT 0 rectifier
Xlimit VRECT 0 limiter
Xstore VRECT 0 mim_200p
Rload  VRECT 0 10k

* Precharged near the settled rail at tt. The run lasts about three rail
* time constants (C_store against the rectifier's output resistance and the
* load), so that a rail that settles elsewhere has arrived before the window.
.ic v(VRECT)=4.36 v(Xrect.MID)=2.18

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
