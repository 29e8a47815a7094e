# Error amplifier tail follows the bias overshoot

After the bias cell gained its 0.8 pF on NBIAS, VOUT peaked at 1.578 V on the 1 us rail ramp at tt against 1.32 V (schematic, ldo_start testbench). The bias now starts late, near 2 V of rail, and NBIAS overshoots to 0.90 V against 0.77 V at the end. The twelve tail copies followed it to 22 uA while FB was still near zero, so the amplifier pulled PGATE through the 200 kOhm start-up hold down to 0.33 V, and the pass transistor charged VOUT at about 15 V/us, faster than FB and power good could follow. Holding the amplifier's NBIAS at its final value in a scratch copy of the run removed the peak (1.30 V), while doing the same for the start-up seed left it at 1.53 V. The tail gates now take NBIAS through 1 MOhm, which with their own gate capacitance lags the bias by about 0.45 us, and the 1 us ramp peaks at 1.276 V and settles in 2.09 us at tt (schematic, ldo_start testbench).

The start-up hold on PGATE is now firm (no 200 kOhm), so the amplifier no longer moves PGATE while power good is low. The tail filter is kept, because the amplifier drives PGATE from the moment power good rises.
