# Spurious reset edges while VOUT is near zero

The first bor testbench took release and assertion where RESET_N crosses half of VOUT, and found crossings while both were a few millivolts above VSS early in the sweep, which made a measurement fail at ss_cold. The crossing level is now never below 50 mV, release is the last rising crossing before the top of the sweep and assertion is the last falling crossing after it. The reset edge itself is sharp, so the floor moves neither threshold by a measurable amount.
