divider_lift testbench: FB lift on a climbing rail with VOUT held

.include $ROOT/cells/divider.spice

* ----------------------------------------------------------------------------
* Rail ramp at code 8 (TRIM3 on the rail)
* ----------------------------------------------------------------------------

* The rail climbs from 2.0 to 5.0 V at 5 V/us, faster than any field-on edge
* of the chain, with VOUT held at 1.2 V behind the 100 Ohm of a regulator.
Vrail  vrect 0 pwl(0 2.0 1u 2.0 1.6u 5.0)
Vout   vsrc  0 1.2
Rout   vsrc  vout 100
Rt3    vrect trim3 10k
Rt2    trim2 0 10k
Rt1    trim1 0 10k
Rt0    trim0 0 10k

* gate loads of the error amplifier's pair and the power-good comparator
Cfb    fb    0 20f
Cfbpg  fb_pg 0 20f

Xdiv   vout fb fb_pg trim3 trim2 trim1 trim0 vrect 0 divider

.control
tran 1n 3u
meas tran fb_rest avg v(fb) from=0.8u to=1u
meas tran fb_peak max v(fb) from=1u to=3u
meas tran pg_rest avg v(fb_pg) from=0.8u to=1u
meas tran pg_peak max v(fb_pg) from=1u to=3u
let fb_lift_mv = 1000 * (fb_peak - fb_rest)
let pg_lift_mv = 1000 * (pg_peak - pg_rest)
echo "fb_lift_mv = $&fb_lift_mv"
echo "pg_lift_mv = $&pg_lift_mv"
.endc

.end
