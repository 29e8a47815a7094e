# Error amplifier input pair out of weak inversion

The first amplifier had a 1.0 uA tail, a native pair of W = 2 um and L = 4 um and a 250 kOhm Rc, and the 1 to 50 uA load step undershot by 154 mV (schematic, step testbench at tt, 2.0 V). At 0.5 uA a side that pair sits in moderate inversion, so its transconductance, and with it the light-load crossover that sets the undershoot, was well below I/(n Vt). Raising Rc instead moved the PGATE pole down and cut the full-load phase margin to 43 degrees at ss_cold, 5.0 V. The tail was raised to 3.0 uA (twelve bias units), the pair widened to W = 6 um at L = 2 um to put it in weak inversion, the mirror widened to W = 6 um, and Rc lowered to 120 kOhm with Cc at 30 pF, which gives 93 mV of undershoot at tt and 86 mV at ss_cold (schematic, step testbench at 2.0 V) with at least 50 degrees of phase margin at the four loop points.
