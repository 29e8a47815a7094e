# Trim hold points taken from false transient states

The trim testbench started the regulator from zero for every hold point and read VOUT after 50 us with a 200 ns maximum step. Most of its misses were false solutions of that transient, not start-up faults. At tt, code 8, 27 C, 5.0 V and 10 uA the nominal sample read -0.872 V with NBIAS at 3.2 V and LOW at the rail from the end of the rail ramp on, a state that no device can hold, while the same deck with a 5 ns step regulated at 1.2014 V. With signoff's simulator settings even a 5 ns step fell into the same state at 5.0 V for tt sample 2 (VOUT 0.57 V at 20 us, still falling), and a 1 ns step regulated at 1.204 V. The ideal current sink used as load also pulled VOUT to -1.2 V while the regulator was off, which forward-biased the divider's junctions.

Each sample now starts the regulator once at each rail (2.0, 3.3 and 5.0 V, 27 C, code 8, 10 uA) with a 1 ns step, and every measure, verify and hold point is an operating point steered by the node voltages of that start, followed by 2 us of transient with a 5 ns step. The nodesets leave out the divider and the inner nodes of the poly resistors, because divider nodes set at the taps of another code drove the resistor model's voltage term out of range, after which gmin stepping found a state with PGATE at -1.17 V and VOUT at the 5.0 V rail (ff_hot sample 3). Even so an operating point can land far from regulation, steady over the check transient (VOUT at 3.92 V at -20 C, 3.3 V and 100 uA at ff_hot), so a point more than 100 mV from 1.2 V is taken instead from a start of its own at its temperature, load and code, run for 30 us with a 1 ns step until VOUT has settled. A point whose VOUT still moves by more than 1 mV, or whose NBIAS lies above 1.5 V, gives no figure and fails the run. The load is a resistor of 1.2 V over the load current. With this testbench 10 of 10 samples at ss_cold (worst -6.9 mV) and 3 of 3 at ff_hot (worst -6.9 mV) stay in the window (`signoff sim signoff/oletagsupply.toml trim --samples N`, schematic of the first cut).

In the whole sign-off run on the extracted core (commit 5762811) tt samples 10 and 12 gave no figure, because the trim testbench ran past its 20 minutes. At tt sample 10 the operating point of the hold point at -20 C, 2.0 V and 100 uA landed with VOUT at 0 V and PGATE at 3.22 V, above the 2.0 V rail, and the 2 us check transient from that state did not finish (an ngspice run of the same deck with signoff's start-up file was stopped after 3 minutes on that point, where each other point takes about 7 s). A hold point now checks its operating point first and runs the transient only when VOUT lies within 100 mV of 1.2 V. Otherwise it is a suspect and is taken from a start of its own, as before. The comment on the stopped transient was wrong as well: measures set before the transient lived in the plot of the point before and were not seen after it, so a stopped transient would have failed the sample with an unreadable line. The sentinels are now set in the transient's own plot before its measures. With the change tt sample 10 trims to code 7 and holds every point within 6.2 mV, in 193 s (python3 benches/trim.py on the netlist and header of that sample, extracted core).
