# bias_start stalls in the rectifier with the carrier absent

The bias_start testbench forces VRECT with RFP and RFN held at VSS, and in that state the rectifier's stage-2 floor (MID) has no DC path other than junction leakage. With the stage-2 p-well diode (XDW2, pw2dn to VRECT) in place, ngspice stops with "Timestep too small" at node rfp near 140 ns of the 1 us ramp, and with Gear integration it crawls after about 2.4 us and never finishes. The rectifier alone on the same ramp behaves the same way, and it runs in under a second once XDW2 is removed, so the cause lies in the rectifier cell and not in the bias. The rows with the 1 ms ramp run to the end with the rectifier as it is. The 1 us figures quoted for bias_start come from a diagnostic copy of the testbench in which XDW2 alone is removed, and the testbench itself stays as written until the rectifier gives MID a defined level without a carrier.
