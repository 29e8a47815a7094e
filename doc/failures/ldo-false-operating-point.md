# False operating points of the regulator

The operating point of the regulator with its divider and the brown-out comparator landed on unphysical solutions at some corners, for example VOUT at -9.0 V in the step testbench at ff_hot, PGATE at 6.3 V on a 5.0 V rail in the loop testbench at ss_cold, and VOUT at 5.8 V on a 5.0 V rail in the loop testbench at ff_hot (schematic). The poly resistor model has a voltage coefficient that admits such solutions, the hysteretic power-good state adds a second stable state, and which solution the solver finds changed with every small edit. The transient testbenches (step, iq, enable, ldo_start) now raise the rail from zero and need no operating point. The AC testbenches (loop, psrr) tie PG high through 10 kOhm, give node sets down the divider string, check that VOUT lies between 1.1 and 1.3 V, and solve again with other solver settings until it does, and print no figure if no setting gives a plausible point.
