# bias_start stalls in the rectifier with the carrier absent

The bias_start testbench forces VRECT with RFP and RFN held at VSS, and in that state the rectifier's stage-2 floor (MID) has no DC path other than junction leakage. With the stage-2 p-well diode (XDW2, pw2dn to VRECT) in place, ngspice stops with "Timestep too small" at node rfp near 140 ns of the 1 us ramp, and with Gear integration it crawls after about 2.4 us and never finishes. The rectifier alone on the same ramp behaves the same way, and it runs in under a second once XDW2 is removed, so the cause lies in the rectifier cell and not in the bias. The testbench now instantiates the chain without the rectifier, as every forced-rail testbench does.
