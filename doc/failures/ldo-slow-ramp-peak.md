# VOUT peaks at 1.40 V on a 1 ms rail ramp

On the 1 ms rail ramp VOUT followed VRECT to 1.40 V before the regulator took hold (schematic, ldo_start testbench at tt), against 1.32 V. Below about 1.6 V of rail the amplifier mirror has no headroom while its tail already sinks current from PGATE, and power good does not rise until about 1.5 V, so the start-up path and the amplifier both held the pass transistor on. A rail hold-off was added to pass_device: a sense pfet at the current density of the amplifier mirror and a native detector keep PGATE at VRECT, and the start-up path idle, until the rail exceeds the mirror source-gate voltage plus about 0.4 V. The peak then fell to 1.24 V on the 1 ms ramp and 1.29 V on the 1 us ramp (schematic, ldo_start testbench at tt), at a cost of 0.5 uA of quiescent current. The 1 ms ramp still peaks at 1.42 V at ff_hot, where the hold-off releases near 1.5 V of rail before the amplifier has headroom. After later revisions of the bias and brown-out cells the 1 us ramp peaked at 1.58 V at tt, which is described under Error amplifier tail follows the bias overshoot. A denser sense pfet (W = 1 um) fixed the ff_hot case (1.23 V) but delayed the start so that VOUT settled 4.0 us after the 1 us ramp at ff_hot, so it was not kept.

With the two-phase start (VOUT overshoots when power good ends the start-up drive) the 1 us ramp settles within 0.55 us at ff_hot, so the denser sense pfet (W = 1 um) is now used. The 1 ms ramp peaks at 1.210 V at tt, 1.219 V at ss_cold and 1.205 V at ff_hot, and the 1 us ramp settles in 1.26, 2.88 and 0.55 us (schematic, ldo_start testbench).
