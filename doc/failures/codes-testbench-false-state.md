# The codes testbench read a false state at ff_cold

At the ff_cold crossing (ff, 5.0 V, -20 C, passives low) the codes testbench read VOUT of -0.75 V at every code (extracted core, `signoff sim runs/crossings.toml codes --corner ff_cold`). The testbench loaded VOUT with an ideal 10 uA sink, which pulls VOUT below ground whenever the regulator is off, and ran with a 200 ns maximum step, the same pair of faults as in the trim testbench before it was rebuilt (RV-1, RV-2). The load is now a 120 kOhm resistor and the maximum step 10 ns, as in ldo_start. The rerun at ff_cold gave positive readings at every code and showed the fault behind them, which the design failure note on the low-code relaxation describes.

The enable testbench had the same weakness. At the ff_passives_high crossing its mismatch sample 1 read reset_low_ok = 0 and a recovery of 20 us with a 20 ns maximum step, and 1 and 1.26 us when rerun with a 2 ns step (`signoff sim runs/crossings.toml bor enable --samples 2`, then the same deck with the step changed). The enable testbench now runs with a 2 ns maximum step.
