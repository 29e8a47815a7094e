# Limiter releases slowly after a high rail

The rail fell from a 4.36 V precharge to 4.06 V and took about 2 us to settle at 4.16 V at ff_hot with 10 kOhm, and from a 4.8 V precharge with no load the limit testbench still read 3.85 V at ff_hot after 200 ns against a settled no-load rail of 4.40 V (schematic). SENSE carries about 1.5 pF of shunt gate capacitance and is discharged only through the 1.4 MOhm sense resistor, so the shunt keeps sinking current for about a microsecond after the rail drops. A shorter shunt with less gate capacitance leaks too much at ff_hot, so this first cut keeps it, and the testbenches report the drift and end values as they are.

The gate driver added for the field-on edge (Rail passes 5.0 V on field-on from empty) also ends this case, because the shunt gate is now discharged by its 20/1 diode and not by the sense resistor. The limit testbench then ends at 4.694 V at ss_cold, 4.539 V at tt and 4.357 V at ff_hot, and the rect testbench drifts by -5.6 mV at ff_hot (schematic).
