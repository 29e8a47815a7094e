# Rail-ramp testbenches started from a false operating point

The trim, codes and bor testbenches ramp the rail from zero, but ngspice first solved an operating point at zero rail, and the res_xhigh_po voltage coefficient let that solution land on internal states far from rest. Powered up from those states, the regulator settled at -2.76 V at code 0 and at 3.96 V at code 9 in the trim-code sweep (make sweeps at tt, schematic), two trim samples at tt gave 3.96 V, and at ss_cold the regulator in the bor sweep never started, so RESET_N never rose. Every rail-ramp testbench now starts its transient from zero with uic, which is the physical power-up. The same sweep then gave 1.112 to 1.291 V over the codes, and bor at ss_cold released at 2.304 V and asserted at 2.123 V (nominal runs, schematic).
