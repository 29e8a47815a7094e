# DN comparator trips at the regulation point in mismatch sample 11

The DN comparator of the error amplifier compares the two sides of a replica input pair on a 50 nA tail and rises when the VREF side carries 1.7 times the FB side. Once tracking has ended, DN switches 4 uA onto the Cc node of the pass device. The trip is meant to lie 14.4 to 17.4 mV below balance at FB (design failure note on the chattering slew paths, section 2), so that DN is off in regulation and the main pair closes the loop alone. In mismatch sample 11 the trip lies on the regulation point, DN stays half on, and VOUT runs in a relaxation cycle. The trim testbench reports this as a point with no true steady state, which is correct.

## 1. Failure in the sign-off run

The whole sign-off run of commit fa1f862 (`.ci/run` on a fresh clone, every drawn cell extracted) gave no trimmed_output figure for sample 11 at each of the three corners. The table below lists the hold points that were still moving at the end of their own 30 us start.

| Corner | Code | Points | First point | VOUT drift over the last 0.5 us |
|---|---|---|---|---|
| tt | 7 | 2 | -20 C, 2.0 V, 100 uA | 3.51 mV |
| ss_cold | 8 | 3 | -20 C, 2.0 V, 100 uA | 1.57 mV |
| ff_hot | 7 | 1 | 27 C, 2.0 V, 10 uA | 6.99 mV |

The other point at tt was -20 C, 5.0 V and 10 uA (1.51 mV), and at ss_cold 27 C, 2.0 V, 100 uA (1.06 mV) and 27 C, 5.0 V, 10 uA (1.76 mV). At tt and ss_cold the last microsecond of every one of these points shows DN between 0.40 and 0.81 V and moving, as below. The ff_hot point was not analysed beyond its last microsecond, where UP falls from 0.15 V and VOUT from 1.225 V. The 19 other samples of each corner were in the window. `signoff sim signoff/oletagsupply.toml trim --corner tt --samples 11 -j 2` on the same design repeats the tt failure with the same two points and drifts.

## 2. Testbench check

At tt, code 7, -20 C, 2.0 V and 100 uA, both DC solutions of the hold point (the operating point and the one that the check transient starts from) failed Newton, gmin stepping and source stepping. ngspice replaced each with its transient operating point, at 1.2075 V and 1.2277 V, and the 2 us check transient moved VOUT by 16.6 mV. The testbench then started the point from zero, and VOUT still fell from 1.2136 to 1.2101 V (averages over 29.0 to 29.5 and 29.5 to 30 us). Both checks judged the right window. The reruns below show that the point has no steady state to find, so the trim testbench was not changed.

## 3. Waveforms of sample 11

The runs below are the trim testbench's deck run with ngspice outside signoff, on the netlist and header that the sign-off run wrote for tt sample 11 (extracted core, seed 11), with signoff's start-up file. The netlist is the same file that `signoff sim signoff/oletagsupply.toml trim --corner tt` writes on this branch. Each starts the rail from zero on a 2 us ramp to 2.0 V, as the testbench's own start does. The table gives VOUT in each run.

| Point | Run | VOUT |
|---|---|---|
| -20 C, 100 uA | 80 us, 1 ns step | cycle of 9.6 us, shortening to 6.7 us. 38.7 mV peak to peak in 10 to 20 us, 21.0 mV in 30 to 40 us, 14.0 mV in 70 to 80 us. Highest 1.2294 V |
| -20 C, 100 uA | 40 us, 0.2 ns step | the same cycle within 0.1 mV and 0.01 us |
| -20 C, 100 uA | 40 us, 1 ns step, reltol=1e-4 | the same cycle within 0.1 mV |
| -20 C, 100 uA | 20 us, 1 ns step, from the hold point's transient operating point | the same cycle, 8.2 us, 25.4 mV in 10 to 20 us |
| -20 C, 100 uA | 40 us, 1 ns step, mismatch off (MC_MM_SWITCH=0) | settled at 1.1882 V within 6 us, DN at 0.051 V |
| -20 C, 10 uA | 40 us, 1 ns step | cycle of 11.5 us, 48.9 and 49.3 mV in 20 to 30 and 30 to 40 us, 1.1880 to 1.2373 V |
| 27 C, 100 uA | 40 us, 1 ns step | cycle of 9.6 to 7.6 us, 11.9 mV in 30 to 40 us |

Every cycle runs the same way. FB drifts down until DN passes 0.8 V, and the 4 uA pulls the Cc node and PGATE down. VOUT then rises 8 to 31 mV above its mean, and the comparator's nanoamp output takes microseconds to let DN fall again. The main pair brings VOUT back down through the mean, and the cycle repeats. UP stays below 0.09 V once the start has ended. At 10 uA VOUT leaves the trimmed window of 1.182 to 1.218 V in every cycle.

## 4. Cause

Over the whole cycles from 66.25 to 79.64 us of the 80 us run at -20 C and 100 uA, FB averages 0.6089 V, and DN averages 0.819 V with its turning points at FB of 0.6086 and 0.6096 V. DN therefore reaches the 0.8 V that opens its switch at the regulation point, and not 14.4 to 17.4 mV below it. The same deck without mismatch regulates with FB at 0.6001 V and DN at 0.051 V. In sample 11 the main pair regulates with FB 8.9 mV above VREF, an offset that the trim absorbs, while the replica comparator, which has no trim, trips some 23 to 26 mV above its design point. Its diodes and copies are pfets of 0.5 by 4 um carrying about 25 nA, among the smallest devices in the amplifier. DN then acts as a second integrating loop through the nanoamp comparator and the Cc node, and it limit-cycles as the switched Cc drive with trip points near 10 mV did (design failure note on the chattering slew paths, section 1).

## 5. Points that the hold check passed

A hold point whose operating point converges lands on the equilibrium itself, and a transient from an exact equilibrium does not move even when the equilibrium is unstable. In the sign-off run sample 11 at tt read 1.20364 V at -20 C, 2.0 V and 10 uA and 1.20063 V at 27 C, 2.0 V and 100 uA, each with no drift, while the starts from zero in section 3 cycle by 49 and 12 mV at those points. The point at 10 uA was rerun as the testbench holds it, from its operating point, for 25 us with a 1 ns step. The operating point has VOUT at 1.20364 V, FB at 0.6089 V and DN at 0.837 V, and it did not move over the 25 us. With 10 uA drawn from VOUT for 100 ns at 1 us, a dip of about 5 mV, the same run went into the cycle (24.7 mV peak to peak in 10 to 20 us). The trim testbench can therefore pass a sample whose regulator cycles wherever the operating point converges. The same run's worst error at tt, +15.16 mV in sample 14, comes from a start of its own at 70 C, 5.0 V and 1 uA (1.21516 V, 11 mV above the sample's other points), and it was not rerun.

## 6. Fix

No fix is made, the cells are unchanged, and trimmed_output stays open. A fix must keep DN off in regulation for every mismatch draw. It must then be run on every sample of the trim testbench at the three corners, and each hold point must be disturbed (a start from zero, or a short current pulse on VOUT as in section 5), because a converged operating point does not show the cycle.
