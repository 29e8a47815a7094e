# Sign-off run longer than the CI's two hours

The CI did not finish its run of commit 3944096 within its 7,200 s. A clean-clone `.ci/run` of the same design (commit b59a188) had taken 9,302 s on 8 cores, 8,605 s of it in the supply chain's spec check. Timed from the first to the last file of each run folder of that run, the spec check's testbenches used 66,683 CPU seconds, so 8 cores could not end it in under 8,300 s:

| Testbench, part | CPU (s) | Why |
|---|---:|---|
| trim, disturbed hold points | 17,359 | 180 rail decks and 308 retry decks, each point 22 to 32 us of transient at a 20 ns step after its operating point |
| trim, settling starts | 10,988 | 21 starts of their own, each 90 us from zero at a 1 ns step (433 to 568 s each) |
| trim, seeding starts | 6,159 | three rails a sample, 6 us at a 1 ns step |
| trim, measure, verify and correct | 1,114 | operating points with 2 us at a 5 ns step |
| ldo_sequence, 1 ms ramps | 8,037 | 27 runs of 1.01 ms at a 20 ns step, 99.9% of the steps at that maximum |
| ldo_sequence, the other cases | 6,567 | 69 runs, mostly 2 ns steps |
| bor | 4,372 | 60 samples of 570 us at a 50 ns step |
| chain, ldo_start, gap, carrier and the rest | 12,031 | the chain alone 3,361 |

The time of a step is set by evaluating some 400 kit transistors at about two Newton iterations a point (the first 10 us of an ldo_sequence load-step run at tt: 9.6 of 15.7 s of analysis in loading the matrix, 11,134 iterations at 5,034 time points). KLU in place of Sparse 1.3 saved 16% there, but it changed which operating points of a trim hold deck converged (3 of 8 points of tt sample 1 at 3.3 V lost, one gained), so it is not used.

## Fix

- A trim start runs at 1 ns only until 3 us, 1 us after the end of the rail ramp, where coarser steps had jumped into false states. It is then continued in a deck of its own from every node's voltage at that time (`.ic` without `uic`, so the transistors' inner body nodes are solved with the nodes held), at 20 ns to 6 us for a seeding start and to 90 us for a settling start. A settling start's judged window is still the last 20 us.
- A disturbed hold point runs at 100 ns, where the truncation error shortens the step through the pulse. The extremes of every judged window of tt sample 1 at 3.3 V read within 9 uV of those at 20 ns at 100 and at 200 ns, and those of tt sample 7 at 2.0 V, the largest swings of that run, within 3 uV at 200 ns.
- The 1 ms ramps of ldo_sequence run with Gear's method at 100 ns (the row's case sets gear = 1 and tmax = 100n). With the trapezoidal method a 50 ns step jumped into a false state at ss_cold, 2.5 V and 1 uA (LOW and EN 0.17 V above the rail, NBIAS at 1.39 V, no release), which Gear at 50 and at 200 ns did not enter. In all 27 cases Gear at 100 ns gives one release and no fall, with VOUT at the release within 0.19 mV of the trapezoidal 20 ns run, in 39 to 54 s each against about 300 s (`signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ss_cold,ff_hot` with the ramp cases' parameters given by `--at`, stopped once those 27 had ended).

- The bor sweep runs at a 100 ns step, which starts ss_cold sample 7 (design failure note on the bor sample that never started its regulator). All 60 samples read their release, assertion and hysteresis within 0.64, 0.29 and 0.53 mV of the 50 ns step, in 20 to 33 s each against about 73 s (`signoff sim signoff/oletagsupply.toml bor --corner tt,ss_cold,ff_hot`). Gear at 200 ns had read ss_cold sample 7 within 0.3 mV in a fifth of the time, but at tt sample 9 VOUT followed the rail 54 mV below it from 40 us on and RESET_N rose only at 3.297 V, a false state, so it was not kept.

## Result

`signoff sim signoff/oletagsupply.toml trim --corner tt,ss_cold,ff_hot` on the changed testbench (5 cores, extracted core) trims 20 of 20 samples into the window at every corner. Every sample chose the same code as the clean-clone run of commit b59a188, and the worst point of each sample moved by at most 0.043 mV (-6.77 to +8.14 mV over the 60). The largest swing after the disturbance is 1.29 mV (ss_cold sample 7). The 3.31 mV of that run at ss_cold sample 20 came from the judged end of a start of its own at -20 C, 3.3 V and 1 uA, whose VOUT still settled; with the continued seeding start that point's operating point converges, and the sample's largest swing is 0.99 mV. A sample took 93 to 505 s, 10,649 s for the 60, against 35,676 s. The model testbench, which seeds its agreement point with the trim testbench's start, read the same figures as before at every corner (agreement 0.302 to 0.496 mV, release 2.532 to 3.721 us; `signoff sim signoff/oletagsupply.toml model --corner tt,ss_cold,ff_hot`).

The clean-clone `.ci/run` of commit b0bf51c, which holds these changes, took 3,629 s on 8 cores and passed with only listed items open. Its spec check took 3,168 s, and its testbenches used 24,120 CPU seconds by their run folders' times: trim 10,058, ldo_sequence 5,141, bor 1,820, chain 1,757, ldo_start 1,741. The chain, gap and carrier testbenches, which did not change, took about half their time of the run of b59a188 (chain 1,757 against 3,361 s); the load of the machine during that earlier run was not recorded, so part of its 66,683 CPU seconds may have been time shared with other work.
