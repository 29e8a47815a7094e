# Trim hold points taken from false transient states

The trim testbench started the regulator from zero for every hold point and read VOUT after 50 us with a 200 ns maximum step. Most of its misses were false solutions of that transient, not start-up faults. At tt, code 8, 27 C, 5.0 V and 10 uA the nominal sample read -0.872 V with NBIAS at 3.2 V and LOW at the rail from the end of the rail ramp on, a state that no device can hold, while the same deck with a 5 ns step regulated at 1.2014 V. With signoff's simulator settings even a 5 ns step fell into the same state at 5.0 V for tt sample 2 (VOUT 0.57 V at 20 us, still falling), and a 1 ns step regulated at 1.204 V. The ideal current sink used as load also pulled VOUT to -1.2 V while the regulator was off, which forward-biased the divider's junctions.

Each sample now starts the regulator once at each rail (2.0, 3.3 and 5.0 V, 27 C, code 8, 10 uA) with a 1 ns step, and every measure, verify and hold point is an operating point steered by the node voltages of that start, followed by 2 us of transient with a 5 ns step. A point whose VOUT moves by more than 1 mV over that transient, or whose NBIAS lies above 1.5 V, gives no figure and fails the run. The load is a resistor of 1.2 V over the load current. With this testbench both tt samples of `signoff sim signoff/oletagsupply.toml trim --corner tt --samples 2` stay in the window (worst -6.9 mV, schematic).
