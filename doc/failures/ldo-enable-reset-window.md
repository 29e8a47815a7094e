# RESET_N stays high while VOUT falls out of regulation after EN

When EN falls at 3.3 V and 100 uA, VOUT leaves the 1.2 V +- 1.5% window at once, but RESET_N follows VOUT down to about 0.84 V before it falls (schematic, enable testbench at tt), so reset_low_ok is 0. Power good falls only near 1.03 V by design, and the comparator adds its own delay at a 0.5 V/us slope. Meeting this figure needs a change in bor (a falling power-good trip inside the window, or EN taken into the reset), which is outside the regulator.
