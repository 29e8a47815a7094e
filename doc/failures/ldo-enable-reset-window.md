# RESET_N stays high while VOUT is out of regulation around EN

When EN falls at 3.3 V and 100 uA, VOUT leaves the 1.2 V +- 1.5% window at once, but RESET_N followed VOUT down to about 0.84 V before it fell (schematic, enable testbench at tt), because power good falls only near 1.03 V. EN now enters the reset gate in bor, so RESET_N falls with EN. The row is still missed at every corner on the other edge: when EN rises, power good rises near 1.10 V and releases RESET_N, and VOUT then overshoots to 1.29 V before it settles (schematic, enable testbench at tt). A release that waits for VOUT to settle, or a start without the overshoot, is still to be designed.
