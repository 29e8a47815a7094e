limiter_clamp testbench: rail held by the limiter at 10 uA and 1 mA
* ----------------------------------------------------------------------------
* limiter_clamp.sp    limiter alone with its current forced
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Rail source and decoupling
* ----------------------------------------------------------------------------

* The rectifier is a current source into the rail, so the limiter gets a
* current with 1 us edges, 10 uA and then 1 mA.
IRAIL  0      vrect  PWL(0 0 1u 10u 8u 10u 9u 1m)
XCR    vrect  0      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ----------------------------------------------------------------------------
* Limiter and run
* ----------------------------------------------------------------------------

Xlimit vrect  0      limiter

.save v(vrect) v(xlimit.sense) v(xlimit.gate)
.tran 10n 16u 0 20n

.control
run
meas tran vrect_10ua_v avg v(vrect) from=7u  to=8u
meas tran vrect_1ma_v  avg v(vrect) from=15u to=16u
meas tran vrect_max_v  max v(vrect)
wrdata limiter_clamp.txt v(vrect) v(xlimit.sense) v(xlimit.gate)
.endc

.end
