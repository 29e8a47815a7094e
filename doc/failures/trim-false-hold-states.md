# Trim hold points taken from false transient states

The trim testbench started the regulator from zero for every hold point and read VOUT after 50 us with a 200 ns maximum step. Most of its misses were false solutions of that transient, not start-up faults. At tt, code 8, 27 C, 5.0 V and 10 uA the nominal sample read -0.872 V with NBIAS at 3.2 V and LOW at the rail from the end of the rail ramp on, a state that no device can hold, while the same deck with a 5 ns step regulated at 1.2014 V. With signoff's simulator settings even a 5 ns step fell into the same state at 5.0 V for tt sample 2 (VOUT 0.57 V at 20 us, still falling), and a 1 ns step regulated at 1.204 V. The ideal current sink used as load also pulled VOUT to -1.2 V while the regulator was off, which forward-biased the divider's junctions.

Each sample now starts the regulator once at each rail (2.0, 3.3 and 5.0 V, 27 C, code 8, 10 uA) with a 1 ns step, and every measure, verify and hold point is an operating point steered by the node voltages of that start, followed by 2 us of transient with a 5 ns step. The nodesets leave out the divider and the inner nodes of the poly resistors, because divider nodes set at the taps of another code drove the resistor model's voltage term out of range, after which gmin stepping found a state with PGATE at -1.17 V and VOUT at the 5.0 V rail (ff_hot sample 3). Even so an operating point can land far from regulation, steady over the check transient (VOUT at 3.92 V at -20 C, 3.3 V and 100 uA at ff_hot), so a point more than 100 mV from 1.2 V is taken instead from a start of its own at its temperature, load and code, run for 30 us with a 1 ns step until VOUT has settled. A point whose VOUT still moves by more than 1 mV, or whose NBIAS lies above 1.5 V, gives no figure and fails the run. The load is a resistor of 1.2 V over the load current. With this testbench 10 of 10 samples at ss_cold (worst -6.9 mV) and 3 of 3 at ff_hot (worst -6.9 mV) stay in the window (`signoff sim signoff/oletagsupply.toml trim --samples N`, schematic of the first cut).

In the whole sign-off run on the extracted core (commit 5762811) tt samples 10 and 12 gave no figure, because the trim testbench ran past its 20 minutes. At tt sample 10 the operating point of the hold point at -20 C, 2.0 V and 100 uA landed with VOUT at 0 V and PGATE at 3.22 V, above the 2.0 V rail, and the 2 us check transient from that state did not finish (an ngspice run of the same deck with signoff's start-up file was stopped after 3 minutes on that point, where each other point takes about 7 s). A hold point now checks its operating point first and runs the transient only when VOUT lies within 100 mV of 1.2 V. Otherwise it is a suspect and is taken from a start of its own, as before. The comment on the stopped transient was wrong as well: measures set before the transient lived in the plot of the point before and were not seen after it, so a stopped transient would have failed the sample with an unreadable line. The sentinels are now set in the transient's own plot before its measures. With the change tt sample 10 trims to code 7 and holds every point within 6.2 mV, in 193 s (python3 benches/trim.py on the netlist and header of that sample, extracted core).

## With the start assist

In the clean-clone run of commit 82e3491, the first with the start assist, 7 of the 60 trim runs gave no figure: tt samples 11 and 12 found no true steady state at 1 uA, and tt samples 7 and 14, ss_cold samples 10 and 20 and ff_hot sample 2 ran past the bench's time-out. Three causes were found by rerunning the bench on the netlists and headers of that run (`python3 benches/trim.py` with signoff's start-up file, one thread):

- The seeding start ends 6 us after the ramp, while the start assist is still on, so its state holds the assist's hold node near 0.88 V. As a nodeset that value steered operating points into false states, even at the start's own point: at ff_hot sample 2 the measure point (code 8, 27 C, 3.3 V, 10 uA) landed with VOUT at 3.34 V, and at tt sample 7 far from 1.2 V, where the same operating point with that nodeset at VSS regulates at 1.20643 V.
- An operating point can hold the hold node charged (0.92 V at tt sample 7, -20 C, 2.0 V, 100 uA, a state with the start network's timer and the tail boost on) with VOUT within 100 mV of 1.2 V. The 2 us check transient from it ran on for more than 7 minutes, which is how the samples ran past the time-out.
- A point that was solved again from a start of its own ran 30 us from zero, which ends before the assist's cut (24 to 62 us after a 1 us ramp). VOUT then still moves as the assist fades (1.19 mV over 0.5 us at tt sample 11, code 9, 70 C, 5.0 V, 1 uA), so the point is no steady state. The start's VOUT is also not the regulator's: at ff_hot sample 2 the measure point reads 1.20319 V 6 us after the ramp and 1.19943 V after 90 us.

In a steady state the hold node has leaked to VSS. At tt sample 1, -20 C, 2.0 V and 10 uA, whose operating point had failed, the operating point steered from the solved point at 1 uA regulates at 1.200815 V, and a 100 us transient from zero ends at 1.200816 V with the hold node at VSS. The testbench now sets the hold node's nodeset to VSS, and an operating point that holds it above 0.1 V skips the check transient and is a suspect. A suspect point is first solved again from the operating point of its nearest solved neighbour on the same rail (same code and temperature first, then the nearest load), and only a point that still fails is taken from a start of its own, now run for 90 us so that the assist has ended. A point taken from such a start keeps its figure for the rest of the sample, so measure and verify do not start the same point twice (ss_cold sample 13, whose measure point failed its operating point at every try, took 389 s alone on the netlist and header of the clean-clone run, and 399 s in run T, against 953 s in the signoff run before the change).

A signoff run of the changed testbench (`signoff sim signoff/oletagsupply.toml trim --corner tt,ss_cold,ff_hot`, in which the samples that started after the cache of started points was added used it) then had 20 of 20 samples in the window at tt and at ss_cold, and 19 of 20 at ff_hot. ff_hot sample 18 read -96.28 mV at 27 C, 5.0 V and 1 uA: VOUT sat at 1.10372 V, steady over the check transient, in an operating point that put divider nodes at 15.5 V and -9.5 V on the 5.0 V rail, a false state of the resistor model. A point whose operating point or final state holds any node more than 0.5 V outside VSS and the rail is now a false state too, and that sample then holds every point within 2.03 mV (`python3 benches/trim.py` on that sample's netlist and header).

With both changes a signoff run of the whole testbench (run T of the datasheet: `signoff sim signoff/oletagsupply.toml trim model step --corner tt,ss_cold,ff_hot`, extracted core) trims 20 of 20 samples into the window at every corner, with the worst point of a sample from -6.55 to +10.27 mV. A sample took 108 to 455 s, 200 s on average, on 7 busy cores; 12 of the 60 needed a start of their own for at least one point. The model's agreement with transistors on untrimmed VOUT, which uses the same operating points, is now 0.30 to 0.46 mV (2.66 mV at ss_cold before, from operating points steered by the charged hold node).
