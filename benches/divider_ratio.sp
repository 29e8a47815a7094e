divider_ratio testbench: FB / VOUT at code 8

.include $ROOT/cells/divider.spice

* rail, output and code 8 (TRIM3 high)
Vrail  vrect 0 {vdd}
Vout   vsrc 0 1.2
Rout   vsrc vout 100
Rt3    vrect trim3 10k
Rt2    trim2 0 10k
Rt1    trim1 0 10k
Rt0    trim0 0 10k

* FB drives a gate only, so no load
Xdiv   vout fb fb_pg trim3 trim2 trim1 trim0 vrect 0 divider

.control
op
let ratio = v(fb) / v(vout)
let ratio_pg = v(fb_pg) / v(vout)
echo "ratio_code8 = $&ratio"
echo "ratio_pg = $&ratio_pg"
.endc

.end
