limit: rail held by the shunt limiter at +7 dBm with no load

.include $ROOT/benches/rf_drive.spice

.include $ROOT/cells/ldo.spice
.include $ROOT/cells/tag_supply.spice

* ----------------------------------------------------------------------------
* RF source and match
* ----------------------------------------------------------------------------

Xrf  RFP RFN rf_drive

* ----------------------------------------------------------------------------
* Chain with no load on VOUT
* ----------------------------------------------------------------------------

* reference and tie-offs, code 8 and enabled
Vref  REFSRC 0 {vref}
Rref  REFSRC VREF 10k
Rt3   VRECT TRIM3 10k
Rt2   TRIM2 0 10k
Rt1   TRIM1 0 10k
Rt0   TRIM0 0 10k
Ren   VRECT EN 10k

X1 RFP RFN VRECT VOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 EN RESET_N 0 tag_supply

* rail precharged near 5 V, the rest of the chain from its operating point
* VOUT is held at its regulated value while the operating point is found,
* because the divider string alone can settle on a false solution there.
.ic v(VRECT)=4.8 v(X1.Xrect.MID)=2.4 v(VOUT)=1.2

.tran 20p 200n 0 20p

.control
save v(VRECT)
run
linearize v(VRECT)
let last        = length(time) - 1
let skip        = 250
let window      = 2500
let vrect_max_v = maximum(v(VRECT)[skip, last])
let vrect_v     = mean(v(VRECT)[last - window + 1, last])
print vrect_max_v
print vrect_v
.endc

.end
