# DN comparator trips at the regulation point under mismatch

The DN comparator of the error amplifier compared the two sides of a replica input pair on a 50 nA tail and rose when the VREF side carried 1.7 times the FB side. Once tracking has ended, DN switches 4 uA onto the Cc node of the pass device. The trip was meant to lie 14.4 to 17.4 mV below balance at FB (design failure note on the chattering slew paths, section 2), so that DN is off in regulation and the main pair closes the loop alone. In some mismatch samples the trip lay on the regulation point, DN stayed half on, and VOUT ran in a relaxation cycle once disturbed. Sections 1 to 5 record the failure as the trim testbench first showed it, section 6 the disturbed hold points that now show it in every sample, and sections 7 to 9 the comparators that replaced the replica pair.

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

## 6. Disturbed hold points

The trim testbench now disturbs every hold point. After the 2 us check of the operating point it draws 10 uA for 100 ns from VOUT, a dip of about 5 mV, and reads the highest and lowest VOUT over a window that opens 10 us after the pulse and lasts 20 us at 1 uA and 10 us at the other loads. A point taken from a start of its own is judged over the last 20 us of its 90 us run. in_window holds each point's extremes to the window, and the own row trim_hold_swing holds the largest peak-to-peak of a sample to 5 mV. The disturbed transients run at a 20 ns maximum step, which gave the swing of every outlier below within 0.02 mV of a 5 ns step.

On the replica comparator (commit 4d0479f, `signoff sim signoff/oletagsupply.toml trim --corner tt,ss_cold,ff_hot --samples 12 -j 4`, extracted core) six of the 36 samples read more than 5 mV. The table below lists them. The other 30 read 0.04 to 2.95 mV. The sample numbers are not those of section 1, because the mismatch draws follow the order of the devices in the netlists, which has changed since.

| Corner and sample | Code | swing_mv | in_window | Waveform |
|---|---|---|---|---|
| tt 12 | 7 | 35.85 | 0 | cycle of 13 to 17 us, 1.19 to 1.234 V at -20 C, 5.0 V and 1 uA, DN between 0.21 and 0.89 V |
| ss_cold 12 | 7 | 7.56 | 1 | cycle of 6 to 12 mV that does not decay over 120 us |
| ff_hot 12 | 6 | 59.05 | 0 | cycle of 42 to 59 mV over 80 us |
| ff_hot 8 | 8 | 20.56 | 0 | cycle of 21.3 mV over 120 us |
| ff_hot 5 | 8 | 9.13 | 1 | cycle of about 9 mV that does not decay over 120 us |
| ff_hot 9 | 8 | 6.89 | 1 | ringing that decays from 9.5 to 0.5 mV over 120 us, with DN half on |

Undisturbed, tt sample 12 at -20 C, 5.0 V and 1 uA stays within 0.001 mV for 42 us with DN at 0.713 V, as the samples of section 5 did.

## 7. Fix

The replica pair is gone. Each comparator now weighs a copy of the current in the main pair's FB side, taken from the gate of the mirror diode, against a share of a tail unit on NBIAS. DN rises when the copy falls below a fifth of a tail unit (five tail units in series), UP when it exceeds a third of one (six units of twice the width in series). The trips therefore sit at a fixed split of the main pair's own tail current, wherever the pair's input offset puts the regulation point, and only the mismatch of the copies and the shares moves them. The copies are two pfets of 1.5 um width in series, 25.5 um long for DN and 23.5 um for UP, whose lengths set the trips. CMPD, the DN comparator's node, is held at the rail while ACT is high (a new port ACT_N from the pass device), and an inverter restores DN. A single 1 x 4.4 um nfet on ASSIST adds the share of the start assist's tail boost to UP while the boost is on. DN needs none, because with the boost on it trips only on an undershoot of more than 80 mV of FB.

The amp_trip testbench of the error amplifier's own configuration holds PGATE at 0.7 V and at 1 V below the rail, sweeps FB and reads the FB error from the regulation point to where DN and UP rise through 0.5 V, with 20 mismatch samples a corner. Its rows dn_margin and up_margin ask for at least 10 mV. On the schematic without mismatch DN lies 20.1 to 23.3 mV and UP 18.5 to 28.0 mV from the regulation point. The replica comparator read -18.1 to 47.7 mV (DN) and -9.5 to 36.7 mV (UP) over the same 60 samples, with a sigma of 11.6 to 12.8 mV and 10.2 to 11.6 mV at the three corners, against 2.8 to 3.5 mV and 3.3 to 3.9 mV now (`signoff sim signoff/error_amp.toml amp_trip --corner tt,ss_cold,ff_hot --samples 20`, schematic; the extracted figures are in Layout of the regulator core, section 4).


## 8. Forms that failed on the way

Each form below was run on the testbench named, at the three corners unless the case says otherwise, and the next form answered its cause.

| Form | Testbench and case | Seen | Cause |
|---|---|---|---|
| Copies and shares as single devices, 1.5/16 um pfets against nfets of 2.8/4 and 4.5/4 um | amp_trip, schematic | UP tripped below the regulation point, DN 45 mV below it | a long copy carries 1.24 times its W/L ratio against the 3/4 um diode units, and nfets of 4 and 8 um length drift against the 2 um tail units by up to 15% over the corners |
| Mirror written as one 6/4 um device while the layout draws two 3/4 um units | amp_trip, extracted against schematic | DN trip 12 mV nearer the regulation point in the extraction | narrow-width effect of the 3 um units; the schematic now lists the units |
| Shares as ten and six units of 10/2 um in series on NBIAS, 320 um2 of gate | bias_start, 1 us ramp | 3.0 us at ss_cold (limit 2 us, 0.49 us before) | the bias cell charges every gate on NBIAS, and its start stalled; half that area starts in 0.5 us |
| The same shares behind 1 MOhm of their own | bias_start | 2.9 us at tt and 3.1 us at ss_cold | while the filter charged, NBIAS sagged by 15 mV for 2 us |
| Copies as two 3/20 um pfets in series, 240 um2 on DIODE | ldo_start, extracted | peak 1.377 V at tt, 1 us ramp to 3.3 V (limit 1.32 V), 4.36 us to settle at ss_cold and 2.0 V | the diode node lagged at power good, the amplifier pulled PGATE down and VOUT jumped 0.13 V in 60 ns |
| The same copies behind 330 kOhm | ldo_start, extracted | 3.62 us to settle at tt and 2.0 V | when the boost ended, the copies still saw the boosted tail while the UP share had dropped, so UP rose to 0.27 V and VOUT dipped 26 mV |
| DN held low by the pass device alone, CMPD free | ldo_start, schematic | DN rose to 1.9 V when tracking ended at 2.0 V, and VOUT ran to 1.234 V | CMPD had been pulled to VSS while FB was far low and took microseconds to rise again |
| Boost shares as stacks of 1/1 um units | amp_trip with the boost on, schematic | DN trip 3 to 7 mV from the regulation point at ff_hot, UP 0.3 to 5 mV at ss_cold | short units of 1 and 2 um width, in parallel or in series, drift against the 9/1 um boost device by 10 to 30% over the corners, where a single 1 x 4.5 um device follows it within 1% |
| Boost switched by BEN directly | ldo_start, extracted | 3.49 us to settle at tt and 2.0 V, VOUT 22 mV low when BEN fell | the tail fell fourfold at once and PGATE kicked up by 80 mV before the diode followed; BEN now reaches both switches through 330 kOhm and 1 pF |
| loop and psrr accepting any operating point with VOUT within 1.1 to 1.3 V | loop, extracted | 49.0 degrees at tt, 1 uA, 2.0 V, at VOUT 1.2485 V | a false state of the poly resistors with FB 24 mV high; the testbenches now ask for FB within 10 mV of VREF and set UP, DN and CMPD as nodesets |
## 9. Results

The right column comes from `signoff sim signoff/oletagsupply.toml BENCH --corner tt,ss_cold,ff_hot` on the extracted core with the comparators of section 7. The left column is the replica design of commit 4d0479f: its trim rows from the runs of section 6, its other rows from the same commands on that circuit before the trim testbench disturbed its hold points.

| Row | Replica comparator | Comparators on the mirror |
|---|---|---|
| trimmed_output, samples in the window | 11 of 12 at tt, 12 of 12 at ss_cold, 10 of 12 at ff_hot (samples 1 to 12) | 20 of 20 at every corner |
| trim_hold_swing, largest sample | 59.05 mV (ff_hot sample 12) | 3.31 mV (ss_cold sample 20), 0.43 to 1.22 mV in every other sample |
| Trimmed error, worst point of a sample | up to +35.82 mV in a cycle | -6.77 to +8.14 mV |
| Untrimmed VOUT at code 8 over 60 samples | 1.1910 to 1.2234 V | 1.1897 to 1.2136 V |
| quiescent_current at tt | 7.769 uA | 7.834 uA |
| load_step_undershoot | 85.3 to 98.6 mV | 90.1 to 102.2 mV |
| ldo_phase_margin, lowest | 57.00 degrees | 58.09 degrees |
| ldo_startup, slowest | 2.65 us | 2.66 us |

ss_cold sample 20 reads 3.31 mV because its own start at -20 C, 3.3 V and 1 uA is still settling at the end of its 90 us run: VOUT falls monotonically from 1.19727 to 1.19396 V over 70 to 84 us and stays within 0.03 mV after that, with no cycle. The trim runs took the trimmed codes 7 to 9 at every corner, where the replica comparator's runs needed code 6 at ff_hot.

Every row that held still holds, but three with less margin, and a listed row reads worse. With the brown-out case (2.5 V, dip to 2.05 V, 1 us rise to 4.4 V, 50 uA) RESET_N rises at ff_hot with VOUT at 1.18203 V, 0.03 mV above the window (1.1898 V before). During the rise the divider's coupling holds FB 8 to 14 mV above VREF, VOUT sags to 1.161 V with DN low and UP rising slowly to 0.70 V, and RESET_N rises while VOUT climbs back through the window's lower edge. light_load_release reads 1.18832 V at ff_hot, 3.3 V (1.2015 V before), and load_step_up_recovery 9.47 us at ss_cold, 2.5 V (6.91 us before). The carrier return dip of the listed row carrier_window_low deepened from 1.1752 to 1.1377 V at ff_hot and from 1.1766 to 1.1653 V at tt. There the coupling lifts FB up to 28 mV above VREF, past the UP trip, UP rises to 0.80 V and the clamp pulls VOUT down, and UP's node, discharged only by its share of the tail, still stands at 0.80 V when FB is 22 mV below VREF and stays above 0.5 V for about 0.6 us after FB has fallen below VREF, while DN stays low (the ff_hot deck rerun with UP, DN and FB saved). A faster UP release, with copy and share scaled up together, was not tried. load_step_down_recovery, also listed, now has a figure at every point, 8.18 to 13.62 us, where before it had none at 2.5 V. The replica comparators' runs of these cases were not repeated with UP and DN saved, so how each comparator shares in the change is not known.
