# The codes testbench read a false state at ff_cold

At the ff_cold crossing (ff, 5.0 V, -20 C, passives low) the codes testbench read VOUT of -0.75 V at every code (extracted core, `signoff sim runs/crossings.toml codes --corner ff_cold`). The testbench loaded VOUT with an ideal 10 uA sink, which pulls VOUT below ground whenever the regulator is off, and ran with a 200 ns maximum step, the same pair of faults as in the trim testbench before it was rebuilt (RV-1, RV-2). The load is now a 120 kOhm resistor and the maximum step 10 ns, as in ldo_start. The rerun at ff_cold gave positive readings at every code and showed the fault behind them, which the design failure note on the low-code relaxation describes.
