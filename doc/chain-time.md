# Run time of the chain testbench

## 1. Testbench

The chain testbench (benches/chain.sp) switches the field on at +7 dBm onto the whole supply with empty capacitors and 12 kOhm on VOUT, and runs for 8 us. The divider, error amplifier and pass device are simulated from their capacitance-only extraction, the rectifier, limiter, bias, bor and capacitors from their schematics. The post script reads VOUT, RESET_N and VRECT and prints the figures below. A run that ends before 8 us prints no figure.

| Figure | Measured as | Rows |
|---|---|---|
| release_us | last rise of RESET_N through 0.6 V | chain_release |
| reset_falls | falls of RESET_N after its first rise | chain_reset_clean |
| vout_at_release_v | VOUT at release_us | chain_release_window |
| vout_v | mean of VOUT from 7.5 to 8 us, only with RESET_N high at the end | main_typical, main |
| vrect_max_v | highest VRECT of the run | chain_rail_limit |

The 915 MHz carrier sets the time step over the whole run, so the CPU time grows with the length of the run and with the number of Newton iterations at each time point. It does not depend on what the regulator is doing.

## 2. Profile of the former deck

The former deck ran with a 50 ps maximum step at the default tolerances. The table below gives its profile at tt in 0.5 us pieces, from a copy of the generated deck of run [O] that printed `rusage` at a stop every 0.5 us and was resumed. The copy was run with ngspice directly, and it was ended after 2.5 us. The last row is the rest of run [O], its totals less the first 2.5 us of the copy. Time points are ngspice's count, which includes the rejected ones. The CPU time of the first piece was not printed.

| Piece (us) | State at its end | CPU (s) | Time points | Rejected | Iterations per point |
|---|---|---:|---:|---:|---:|
| 0 to 0.5 | field-on edge, VRECT 2.31 V | | 12,101 | 674 | 9.5 |
| 0.5 to 1.0 | bias started, VOUT 0.35 V | 157 | 13,354 | 1,040 | 11.0 |
| 1.0 to 1.5 | regulator starting, VOUT 0.96 V | 157 | 13,778 | 1,253 | 10.8 |
| 1.5 to 2.0 | VOUT 1.18 V, VRECT 4.07 V | 173 | 13,761 | 1,220 | 10.7 |
| 2.0 to 2.5 | VRECT 4.42 V | 162 | 13,473 | 1,228 | 10.0 |
| 2.5 to 8.0 | release at 3.70 us, regulating | | 166,543 | 18,882 | 11.6 |

About 27,000 time points and 290,000 to 350,000 iterations are spent in every microsecond, before and after the release alike. The last 5.5 us carry 74% of the iterations. Switching the solver to KLU, or allowing 30 iterations a point, changed nothing that mattered in 0.3 us pieces from field-on (section 4), so the time goes into evaluating the devices at about ten iterations a point.

## 3. Stopping at the release

A run that stops a fixed hold after RESET_N rises was tried on the waveforms of runs [O] and [N1]. It cannot keep vout_v, because VOUT is still falling by about 0.9 mV/us at 8 us at tt. The table below gives the mean of VOUT over the last 0.5 us of a run stopped a given hold after the release, from the full 8 us waveform of run [O].

| Hold after release (us) | Stop (us) | vout_v (V) | Change against 8 us (mV) |
|---:|---:|---:|---:|
| 1.0 | 4.70 | 1.20490 | +2.37 |
| 2.0 | 5.70 | 1.20421 | +1.68 |
| 3.0 | 6.70 | 1.20336 | +0.83 |
| 3.5 | 7.20 | 1.20301 | +0.48 |
| 4.0 | 7.70 | 1.20271 | +0.18 |

A hold short enough to save time moves vout_v by more than 1 mV, and a hold of 3.5 us or more would run ss_cold (release near 4.4 us) past the present 8 us. The chain therefore keeps its fixed 8 us, and vout_v stays the mean from 7.5 to 8 us. VOUT has not settled to within 1 mV by then, so the figure depends on the stop time (section 6).

## 4. Step, tolerance and bypass

The table below gives 0.3 us pieces from field-on at tt, run with ngspice on copies of the generated deck of run [O] with only the options and the maximum step changed. VRECT at 0.3 us shows how far each setting moves the rectifier. The CPU times were taken while the machine was fully loaded and scatter by about 15% (the first two rows did the same work), so the iterations are the better guide.

| Maximum step | Options | CPU (s) | Iterations | Time points | Rejected | VRECT at 0.3 us (V) |
|---|---|---:|---:|---:|---:|---:|
| 50 ps | none (former deck) | 68.6 | 64,293 | 7,124 | 373 | 1.4420 |
| 50 ps | itl4=30 | 79.9 | 64,293 | 7,124 | 373 | 1.4420 |
| 50 ps | klu | 66.1 | 60,785 | 7,001 | 332 | 1.4439 |
| 75 ps | none | 67.8 | 55,326 | 5,911 | 936 | 1.4285 |
| 100 ps | none | 60.4 | 49,932 | 5,633 | 1,284 | 1.4188 |
| 100 ps | abstol=1e-10 | 50.9 | 46,091 | 5,511 | 1,247 | 1.4187 |
| 100 ps | bypass=1 | 48.9 | 46,527 | 5,588 | 1,299 | 1.4187 |
| 100 ps | trtol=14 | 42.4 | 34,530 | 3,806 | 397 | 1.4055 |
| 100 ps | trtol=14 bypass=1 | 32.1 | 35,732 | 3,831 | 405 | 1.4052 |
| 150 ps | trtol=20 | 28.7 | 22,232 | 2,356 | 132 | 1.3335 |
| 200 ps | trtol=14 | 32.3 | 28,328 | 3,344 | 841 | 1.3534 |

With a 100 ps limit the truncation error sets the step (about 70 ps on average), and at the default trtol of 7 it rejects one point in four. trtol=14 removes most rejections and halves the points. A 150 or 200 ps limit moves the rail on the field-on edge by 6 to 8%, which was not taken further. bypass=1 (ngspice skips a device whose terminal voltages have not moved within the tolerances) looked free in the pieces, but on the whole run it moved the release by 3% (run [N2] below) and gained no CPU time, so it is not used. The deck runs with a 100 ps limit and trtol=14.

The side-by-side runs at tt on the extracted core are listed below. Each was made with `make layout` run first.

| Run | Command line | Deck |
|---|---|---|
| [O] | `signoff sim signoff/oletagsupply.toml chain --corner tt -j 1 --out /tmp/runs/chain-old-tt` | commit 5d563c8 (50 ps, default tolerances) |
| [N1] | `signoff sim signoff/oletagsupply.toml chain --corner tt -j 1 --out /tmp/runs/chain-c2-tt` | 100 ps, trtol=14 (the present deck) |
| [N2] | `signoff sim signoff/oletagsupply.toml chain --corner tt,ss_cold,ff_hot -j 2 --out /tmp/runs/chain-new` | 100 ps, trtol=14, bypass=1, stopped after tt and ss_cold |

The table below compares their figures at tt and the CPU time from ngspice's log (Total analysis time). Runs [O] and [N1] ran side by side while the machine was loaded with about eight simulations, and run [N2] under a lighter load.

| Figure | [O] | [N1] | [N2] | Limit of the comparison |
|---|---:|---:|---:|---|
| release_us | 3.6983 | 3.7067 (+0.23%) | 3.8074 (+2.95%) | within 1% |
| vout_v (V) | 1.20253 | 1.20298 (+0.45 mV) | 1.20569 (+3.16 mV) | within 1 mV |
| vout_at_release_v (V) | 1.20285 | 1.20395 | 1.20514 | |
| reset_falls | 0 | 0 | 0 | |
| vrect_max_v (V) | 4.5431 | 4.5414 | 4.5469 | |
| CPU time (s) | 2,907 | 1,659 | 1,663 | |
| Time points (rejected) | 233,010 (24,297) | 121,965 (13,106) | 120,261 (13,261) | |
| Iterations | 2,619,071 | 1,594,820 | 1,506,681 | |

Run [N1] meets both limits and takes 57% of the CPU time of run [O] under the same load. Run [N2] fails both, and at ss_cold it gave VOUT 1.1828 V at the release, 12 mV below the 50 ps CI run of the same design.

## 5. Corners

The table below gives the present deck at the three corners, from run [N1] at tt and from `signoff sim signoff/oletagsupply.toml chain --corner ss_cold,ff_hot -j 2 --out /tmp/runs/chain-final` on commit 0d3cdf9 (extracted divider, error amplifier and pass device, other blocks from their schematics). The last column gives the 50 ps CI run of the same design named in the README, for comparison only.

| Figure | tt [N1] | ss_cold | ff_hot | CI run, ss_cold and ff_hot (50 ps) |
|---|---:|---:|---:|---|
| release_us | 3.7067 | 4.4327 | 2.9797 | 4.422, 2.973 |
| vout_at_release_v (V) | 1.20395 | 1.19569 | 1.2123 | 1.1948, 1.2119 |
| vout_v (V) | 1.20298 | 1.20328 | 1.20389 | 1.2015, 1.2038 |
| vrect_max_v (V) | 4.5414 | 4.6800 | 4.3792 | 4.688 at ss_cold |
| reset_falls | 0 | 0 | 0 | |
| CPU time (s) | 1,659 | 2,133 | 1,174 | |
| Time points (rejected) | 121,965 (13,106) | 130,740 (18,176) | 103,472 (10,827) | |
| Iterations | 1,594,820 | 1,578,684 | 845,250 | |

Every chain row is met at every corner. The CPU time is 27.7, 35.6 and 19.6 minutes, so only ff_hot is within 20 minutes. At ss_cold vout_v lies 1.8 mV above the CI run, which is larger than the change at tt and was not checked with a 50 ps run of this commit.

## 6. Open points

VOUT falls by about 0.9 mV/us at the end of the run at tt, so vout_v is not a settled value and a longer or shorter run moves it. The regulator's slow settling after the release is the cause, not the testbench. The chain still takes more than 20 CPU minutes at tt and ss_cold. A stop after the release saves time only once VOUT settles within 1 mV in about 2 us.

## 7. Carrier testbench

The carrier testbench (benches/carrier.sp) starts the chain in regulation at 10 uA from a precharged rail, cuts the carrier in 20 ns at 1 us, brings it back at 13.5 us and ends at 15.5 us. It prints the lowest RESET_N (reset_min_v) and the lowest and highest VOUT (vout_min_v, vout_max_v) from 1 us to the end. The former deck ran all 15.5 us with a 50 ps maximum step and gave no figure within its 5 minute limit.

While the carrier is off nothing moves at RF, but the former deck still took 50 ps steps there. About 246,000 of its 310,000 time points and 67% of its iterations fell between 1.1 and 13.4 us (run [R] against the pieces of run [S1] below). The present deck gives the .tran line no maximum step, so ngspice limits the step to the 100 ps print step. The control block stops the run at 1.1 and 13.4 us and sets `nostepsizelimit` between the stops, and on resume ngspice then takes tstop/50 as the limit. The truncation error alone sets the step in the gap, which took 56 time points for those 12.3 us. The stops do not work with `.options interp`, which the deck no longer uses. With the carrier on, the deck runs with the 100 ps step and trtol=14 of the chain testbench.

The runs below were made at tt with ngspice directly, on copies of the deck that `signoff sim signoff/oletagsupply.toml carrier --corner tt -j 1 --out /tmp/runs/carrier-base` generated on commit b50dc4d after `make layout`, with only the run section changed. They simulate the extracted rectifier, limiter, capacitors, divider, error amplifier and pass device, and bias and bor from their schematics. Runs [R] and [S1] ran side by side and [S2] followed [S1], on a machine loaded with four to eight simulations. Run [G] is a copy of the deck that the corner run of section 7.2 generated at tt, with its start probe, run with gmin=1e-14 throughout. That is the setting that the probe falls back to at ss_cold (section 7.1). The table below compares their figures and CPU time (Total analysis time).

| Figure | [R] 50 ps throughout | [S1] 50 ps, lifted in the gap | [S2] 100 ps, trtol=14, lifted in the gap | [G] as [S2], gmin=1e-14 |
|---|---:|---:|---:|---:|
| reset_min_v (V) | 1.175870 | 1.175852 (-0.02 mV) | 1.175812 (-0.06 mV) | 1.175811 (-0.06 mV) |
| vout_min_v (V) | 1.175873 | 1.175855 (-0.02 mV) | 1.175816 (-0.06 mV) | 1.175815 (-0.06 mV) |
| vout_max_v (V) | 1.208103 | 1.208185 (+0.08 mV) | 1.208335 (+0.23 mV) | 1.208409 (+0.31 mV) |
| CPU time (s) | 1,225 | 405 | 245 | 319 |
| Time points | 310,026 | 64,081 | 32,078 | 32,137 |
| Iterations | 730,994 | 239,159 | 140,672 | 140,799 |

Run [R] takes its measures on the 0.25 ns grid of `.options interp`, the others on their time points. Every figure stays within 0.31 mV of run [R]. The deck that `signoff sim signoff/oletagsupply.toml carrier --corner tt -j 1 --out /tmp/runs/carrier-so-tt` ran on commit e626459 gave the figures of run [S2] to the last digit. A shorter start before the cut was not taken. VOUT still rises from 1.1997 V at 0.5 us to 1.2007 V at 1 us in run [R], so an earlier cut would move the start of the gap by about 1 mV, and it would save at most 0.5 of the 3.2 us that run with the carrier on.

### 7.1 Start state

The deck starts from a precharged storage capacitor and node sets, and the operating point goes straight to gmin stepping. At ss_cold that point had VOUT at -0.955 V and FB_PG at -816 V, a false solution of the poly resistor bodies of the divider, and node sets on the whole divider string did not move it. The control block therefore probes the start with a 0.1 ns run and solves it again with gmin=1e-14, gmin=1e-15 and KLU in turn until VOUT lies between 1.1 and 1.3 V with PG high. At tt and ff_hot the first setting holds, and at ss_cold gmin=1e-14 gives VOUT at 1.2007 V.

### 7.2 Corners

The table below gives the CPU time of the present deck at each corner from `signoff sim signoff/oletagsupply.toml carrier --corner tt,ss_cold,ff_hot -j 3 --out /tmp/runs/carrier-corners2` on commit 77e06bd, while the machine carried eight to nine simulations. The times include the start probes.

| Corner | CPU time (s) | Time points | Iterations |
|---|---:|---:|---:|
| tt | 306 | 32,137 | 140,788 |
| ss_cold | 296 | 32,197 | 131,521 |
| ff_hot | 310 | 32,138 | 148,312 |

The same command into /tmp/runs/carrier-final on commit f84ae19, which changes only comments of the deck, gave the same figures with 421, 393 and 409 s at tt, ss_cold and ff_hot, while the load stood near nine. The CPU time of a corner thus lies between 5 and 7 minutes, against 20 minutes for run [R] at tt, and the bench limit (`minutes` of the carrier bench in the sign-off configuration) is set to 12 minutes.
