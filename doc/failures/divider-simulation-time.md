# Divider of 200 separate units made the chain too slow

The first divider netlist had all 200 res_xhigh_po units as separate devices. The kit's res_xhigh_po body is a behavioural resistor, and with 200 of them the chain testbench at tt took 69 s of CPU for each 0.1 us of the run (about 90 minutes for the 8 us chain), against 6 s with the same string as plain resistors. The stretches below the lowest tap (93 units) and above FB_PG (90 units) are now one long device each, drawn as long as their units in series including the heads, and the 17 units from the lowest tap to FB_PG stay separate. A long device draws the same mismatch as its units in series, because the kit scales it with the inverse root of the area. The tap voltages at codes 0, 8 and 15 moved by less than 0.02 mV, and the chain now takes 9.3 s for each 0.1 us (short chain runs at tt, schematic).

In the layout each long stretch is split into two halves, placed on either side of the tap units for a common centroid, which adds two behavioural bodies.
