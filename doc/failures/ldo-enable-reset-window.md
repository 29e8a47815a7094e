# RESET_N stays high while VOUT is out of regulation around EN

When EN falls at 3.3 V and 100 uA, VOUT leaves the 1.2 V +- 1.5% window at once, but RESET_N followed VOUT down to about 0.84 V before it fell (schematic, enable testbench at tt), because power good falls only near 1.03 V. EN now enters the reset gate in bor, so RESET_N falls with EN. The row was still missed at every corner on the other edge: when EN rose, power good rose near 1.10 V and released RESET_N, and VOUT then overshot to 1.29 V before it settled (schematic, enable testbench at tt). That edge is described under VOUT overshoots when power good ends the start-up drive. RESET_N now rises about 1 us after power good, once the tracking phase has settled VOUT, and the row is met at tt, ss_cold and ff_hot with recovery in 1.26, 1.48 and 1.05 us (schematic, enable testbench).
