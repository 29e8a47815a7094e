# oletagsupply

oletagsupply is the power front end of a battery-free sensor patch on SKY130. It turns a 915 MHz reader field into a rectified rail (VRECT) on a 200 pF storage capacitor, a trimmed 1.2 V rail (VOUT) on a 200 pF output capacitor, and a reset (RESET_N) that is released only when the rail can carry the load. Every transistor is a 5 V device of the g5v0d10v5 family, resistors are res_xhigh_po and capacitors the kit's MIM devices. The chain holds no logic, and trim and enable are static pins.

The datasheet of the IP (pins, ratings, electrical characteristics, trim procedure, start-up timing, layout, model and the rows not met) is doc/datasheet.md, and `make datasheet` draws its plots from recorded runs.

## 1. Block diagram

The chain is built from the leaf cells below, connected by the parents `cells/ldo.spice` and `cells/tag_supply.spice`.

```
 RFP, RFN --> rectifier --+-- VRECT (C_store 200 pF) --+--> limiter
                          |                            +--> bias ------ NBIAS ----+
                          |                            |                          |
 VREF ------------------> error_amp --PGATE--> pass_device --> VOUT (C_out 200 pF) |
                            ^ FB                 ^ EN, PG      |                  |
                            +---- divider <------+-------------+                  |
                                  TRIM[3:0]       FB_PG ---> bor <----------------+
                                                              |
                                                              +--> RESET_N (on VOUT), PG
```

## 2. Results

The table below gives every row of the specification and the project's own rows at tt, ss_cold and ff_hot on the extracted core, each from the run that its marker names. [N] is `signoff sim signoff/oletagsupply.toml BENCH --corner tt,ss_cold,ff_hot` on the final design, whose error comparators weigh a copy of the amplifier's mirror current against shares of its tail (below), in these runs: ldo_start, bias_start, gap, iq, step, loop, psrr, enable and codes together; model and carrier together; ldo_sequence, once with `--corner ss_cold,ff_hot` and once with `--corner tt`, whose 1 ms ramps come from a run of their 27 cases alone with Gear's method at 100 ns (the row's parameters given with `--at`, stopped once those cases had ended); bor with a 100 ns step; field_on and limit (from a run with model, ldo_sequence and carrier, whose figures come from the later runs named here); chain in a run of trim, ldo_sequence, chain, carrier and model that was stopped after the chain had ended; and trim alone, with its starts continued at 20 ns after the fine start and its hold points at 100 ns. The one row without a marker, rectifier_efficiency [E], is the rect testbench's 2.5 us run on the schematic of 2026-12-23 (commit 5762811), which holds no part of the regulator. Worst is taken over the corners, samples and `at` points of the row. The view column says whether the testbench simulated the capacitance-only extraction of the drawn divider, error amplifier and pass device (extracted), only cells that are not drawn (schematic), or the Python model. Rows that are not met stand in `signoff/pending` with what was tried.

| Row | Testbench figure | Limit | Worst (where) | View | Status |
|---|---|---|---|---|---|
| main_typical | chain.vout_v | 1.182 to 1.218 V | 1.2030 (tt) [N] | extracted | met |
| main | chain.vout_v | 1.128 to 1.272 V | 1.2020 (ss_cold) to 1.2039 (ff_hot) [N] | extracted | met |
| rail_limit | limit.vrect_max_v | at most 5.0 V | 4.778 (ss_cold) [N] | extracted | met |
| trimmed_output | trim.in_window | at least 0.95 | 20 of 20 at every corner, every hold point disturbed, trimmed error -6.77 (ss_cold) to +8.14 mV (ff_hot) [N] | extracted | met |
| reset_time | model.release_us | at most 5 us | 2.532 (ff_hot) to 3.721 (ss_cold) [N] | model | met |
| rectifier_efficiency | rect.efficiency_pct | at least 25 % | 35.70 (ff_hot) [E] | schematic | met |
| reset_release | bor.release_v | 2.15 to 2.45 V | 2.268 (ff_hot sample 16) to 2.329 (ss_cold sample 3) [N] | extracted | met |
| reset_assert | bor.assert_v | at least 2.0 V | 2.093 (ss_cold sample 16) [N] | extracted | met |
| reset_hysteresis | bor.hysteresis_mv | at least 100 mV | 173.8 (ff_hot sample 16) [N] | extracted | met |
| quiescent_current | iq.iq_ua | at most 8 uA | 7.834 (tt vdd=3.3) [N] | extracted | met |
| supply_rejection | psrr.psrr_db | at least 40 dB | 66.62 (tt vdd=2.0) to 69.14 (ff_hot) [N] | extracted | met |
| load_step_undershoot | step.undershoot_mv | at most 120 mV | 102.16 (ff_hot vdd=2.0) [N] | extracted | met |
| output_noise (stretch) | model.noise_uv | at most 150 uV | 57.79 (ff_hot) [N] | model | met |
| field_gap_hold (stretch) | gap.held | at least 1 | 1 at tt, ss_cold and ff_hot [N] | extracted | met |
| ldo_phase_margin | loop.pm_deg | at least 45 deg | 58.09 (ff_hot iload=1u vdd=2.0) [N] | extracted | met |
| bias_startup | bias_start.settle_us | at most 2 us | 0.556 (ss_cold ramp=1u) [N] | extracted | met |
| ldo_startup | ldo_start.settle_us | at most 3 us | 2.66 (ss_cold ramp=1u) [N] | extracted | met |
| ldo_startup_peak | ldo_start.vout_peak_v | at most 1.32 V | 1.2658 (ff_hot ramp=1u) [N] | extracted | met |
| model_agreement | model.agreement_mv | at most 10 mV | 0.496 (ff_hot) [N] | model | met |
| trim_rising (own) | codes.rising | at least 1 | 1 (every corner) [N] | extracted | met |
| trim_step_temp (own) | codes.step_max_mv | at most 16 mV | 13.745 (ff_hot temp=-20) [N] | extracted | met |
| trim_code8_typical (own) | codes.vout_code8_v | 1.182 to 1.218 V | 1.2010 (tt) [N] | extracted | met |
| trim_hold_swing (own) | trim.swing_mv | at most 5 mV | 1.29 (ss_cold sample 7), 0.43 (ff_hot sample 8) in the least [N] | extracted | met |
| chain_release (own) | chain.release_us | at most 5 us | 3.843 (ss_cold) [N] | extracted | met |
| chain_reset_clean (own) | chain.reset_falls | at most 0 | 0 (every corner) [N] | extracted | met |
| chain_rail_limit (own) | chain.vrect_max_v | at most 5.0 V | 4.676 (ss_cold) [N] | extracted | met |
| field_on_rail_limit (own) | field_on.vrect_max_v | at most 5.0 V | 4.716 (ss_cold) [N] | schematic | met |
| ldo_start_peak_rails (own) | ldo_start.vout_peak_v | at most 1.32 V | 1.2658 (ff_hot ramp=1u vdd=5.0) [N] | extracted | met |
| ldo_start_settle_rails (own) | ldo_start.settle_us | at most 3 us | 2.66 (ss_cold ramp=1u vdd=2.0) [N] | extracted | met |
| chain_release_window (own) | chain.vout_at_release_v | 1.182 to 1.218 V | 1.1909 (ss_cold) to 1.2001 (ff_hot) [N] | extracted | met |
| light_load_release (own) | ldo_sequence.vout_at_release_v | 1.182 to 1.218 V | 1.1883 (ff_hot iload=1u vdd=3.3) to 1.2060 [N] | extracted | met |
| enable_light_release (own) | ldo_sequence.vout_at_release_v | 1.182 to 1.218 V | 1.1883 (ff_hot, power-up release) to 1.2021, after EN low 8 us 1.1922 (ff_hot) to 1.2021 [N] | extracted | met |
| power_up_release (own) | ldo_sequence.vout_at_release_v | 1.182 to 1.218 V | 1.1883 (ff_hot iload=1u vdd=3.3) to 1.2060, 27 releases [N] | extracted | met |
| slow_power_up_release (own) | ldo_sequence.vout_at_release_v | 1.182 to 1.218 V | 1.1995 to 1.2016, Gear's method at 100 ns [N] | extracted | met |
| brown_out_release (own) | ldo_sequence.vout_at_release_v | 1.182 to 1.218 V | 1.18203 (ff_hot, after the brown-out) to 1.2023 [N] | extracted | met |
| sag_release (own) | ldo_sequence.vout_at_release_v | 1.182 to 1.218 V | 1.1346 (tt iload=1u, after the sag) to 1.2061, 3 of 12 outside [N] | extracted | open |
| load_step_up_reset (own) | ldo_sequence.step_falls | at most 0 | 0 (every corner) [N] | extracted | met |
| load_step_down_reset (own) | ldo_sequence.step_falls | at most 0 | 0 (every corner) [N] | extracted | met |
| load_step_up_recovery (own) | ldo_sequence.step_recover_us | at most 10 us | 9.469 (ss_cold vdd=2.5) [N] | extracted | met |
| load_step_down_recovery (own) | ldo_sequence.step_recover_us | at most 10 us | 13.62 (ss_cold vdd=5.0), 3 of 6 above 10 us [N] | extracted | open |
| steady_load_window (own) | ldo_sequence.outside_us | at most 0 us | 0 (every point) [N] | extracted | met |
| falling_rail_window (own) | ldo_sequence.outside_us | at most 0 us | 0 (every point) [N] | extracted | met |
| enable_reset (own) | enable.reset_low_ok | at least 1 | 1 (every corner, vdd=3.3) [N] | extracted | met |
| enable_recovery (own) | enable.recover_us | at most 20 us | 1.614 (ss_cold vdd=3.3) [N] | extracted | met |
| model_release_chain (own) | model.release_us | 3.0 to 4.0 us | 3.083 (tt) [N] | model | met |

`.ci/run` on a fresh clone of commit c87baa7 (the final design) with an empty HOME, started on 8 cores, had signed off the three drawn cells (SIGNOFF PASS for divider, error_amp and pass_device) and run the chain at ff_hot (release 2.973 us with VOUT at 1.2119 V, VOUT 1.2038 V in the last 0.5 us) within 37 minutes, and after 57 minutes had finished 55 of the 60 trim samples, every one in the window (trimmed error from -9.81 to +12.30 mV), while the chain at tt, bor and the remaining testbenches were still running when these figures were written. The chain at ss_cold then ended with the release at 4.422 us, VOUT at 1.1948 V at the release and 1.2015 V in the last 0.5 us, and a highest VRECT of 4.688 V, after 67 minutes. Its wall time is therefore not recorded here, and it is longer than the 49 minutes of the last recorded run of bbfef2d. The chain at tt on the extracted core is the longest single job and sets that time. A 0.3 us profile of its deck (ngspice `rusage all`) took 8.9 Newton iterations a time point on the extracted core and 8.4 on the schematic, and the rectifier and limiter alone at 915 MHz take 12.3, so the time goes into the whole core being solved about nine times at each of some 160,000 RF time points. The extraction adds 36 percent to the time of each iteration. The chain testbench has since run with a 100 ps maximum step and trtol=14 in place of a 50 ps step at the default tolerances. Side by side at tt on the extracted core under the same load, the new deck took 1,659 CPU seconds against 2,907, and moved the release by 0.23 percent and VOUT in the last 0.5 us by 0.45 mV (Run time of the chain testbench, sections 4 and 5).

`.ci/run` on a fresh clone of commit b0bf51c (the shorter sign-off run: trim starts continued at 20 ns, trim hold points at 100 ns, Gear's method on the 1 ms ramps, bor at 100 ns) with an empty HOME, on 8 cores, took 3,629 s (60 minutes) and passed (exit 0). The six drawn cells ended in SIGNOFF PASS and the supply chain in SIGNOFF OPEN, with only listed items failing: sag_release, load_step_down_recovery and carrier_window_low (43 of 46 spec items passed, 3,168 s), the efficiency goal and the listed rectifier fault. trimmed_output holds 20 of 20 samples at every corner, trim_hold_swing reads 1.291 mV at most (ss_cold sample 7), and the reset thresholds, slow_power_up_release and the model's rows read the figures of the table above. Timed from the first to the last file of each run folder, the spec check's testbenches used 24,120 CPU seconds: trim 10,058 (445 s for the longest sample), ldo_sequence 5,141, bor 1,820, chain 1,757 and ldo_start 1,741 (design failure note on the sign-off run time).

`.ci/run` on a fresh clone of commit b59a188 (the mirror-referenced error comparators) with an empty HOME, on 8 cores, took 9,302 s (155 minutes) and passed (exit 0). The six drawn cells ended in SIGNOFF PASS and the supply chain in SIGNOFF OPEN, with only listed items failing: sag_release, load_step_down_recovery and carrier_window_low (43 of 46 spec items passed, 8,605 s), the efficiency goal and the listed rectifier fault; the goal on spec.reset_time and the fault rect_pump_capacitor_unit pass again. The 60 trim samples took 312 to 1,779 s each, 35,676 s in all, timed from the first to the last file of each run folder, so the trim testbench's 40 minutes hold with room; the longest, over 20 minutes, would have timed out at the bench's former limit.

`.ci/run` on a fresh clone of commit 4d0479f (the trim testbench disturbing every hold point, on the replica comparators) took 5,141 s and ended in SIGNOFF FAIL. The model testbench stopped with an error at every corner, because it still read two values from the trim testbench's start, which now returns three, so reset_time, model_agreement and output_noise had no figure, and the goal on spec.reset_time and the planted fault rect_pump_capacitor_unit, which both rest on reset_time, could not be judged. The model testbench now reads the three values and sets DN and UP off in its follower's node sets. The part of that run's output that was kept begins among the spec check's closing notes, so the lines of its spec rows are not given here.

`.ci/run` on a fresh clone of commit 18e0403 (the start assist, with the trim testbench taking its states after the assist) with an empty HOME, on 8 cores, took 4,302 s (72 minutes) and passed (exit 0). The six drawn cells ended in SIGNOFF PASS and the supply chain in SIGNOFF OPEN, with only listed items failing: sag_release, load_step_down_recovery, carrier_window_low, the efficiency goal and the listed rectifier fault. trimmed_output is met with all 60 samples in the window (worst point of a sample from -6.55 to +10.27 mV, from `signoff sim signoff/oletagsupply.toml trim model step --corner tt,ss_cold,ff_hot` on that design, whose hold points were not yet disturbed); the 60 trim samples took 118 to 492 s each, 13,015 CPU-seconds in all, against 10 to 16 minutes each in the run of 82e3491. The supply chain's spec check took 3,672 s of the run.

`.ci/run` on a fresh clone of commit 82e3491 (the start assist) with an empty HOME, on 8 cores, took 8,361 s (139 minutes) and passed. The six drawn cells ended in SIGNOFF PASS and the supply chain in SIGNOFF OPEN, with only listed items failing: sag_release, load_step_down_recovery, carrier_window_low, trimmed_output (7 of 60 trim runs gave no value: 16 of 20 samples in the window at tt, 18 of 20 at ss_cold and 19 of 20 at ff_hot, the others past the bench's time-out or with no true steady state at 1 uA), the efficiency goal and the listed rectifier fault. The chain gave the figures of [N] at every corner. The 60 trim samples, at 10 to 16 minutes each, held most of its time.

`.ci/run` on a fresh clone of commit fa1f862 with an empty HOME, on 8 cores, took 4,249 s (71 minutes) and ended in SIGNOFF FAIL. The six drawn cells each ended in SIGNOFF PASS, with their LEF abstracts. In the supply chain every open row failed as listed, but two items were not on the list: three trim samples of tt sample 11 found no true steady state (now listed as trimmed_output, not analysed), and both goals named figures that the run does not have (rect.efficiency_pct and model.release_us, renamed to spec.rectifier_efficiency and spec.reset_time after the run). The 30 minute aim is not met: the run took 71 minutes. `.ci/run` on a fresh clone of commit 5f635b5 with an empty HOME, on 8 cores, took 4,897 s (82 minutes) and passed. The six drawn cells ended in SIGNOFF PASS, and the supply chain in SIGNOFF OPEN with only listed items failing, where tt sample 1 of the trim testbench also ran past its time-out. The carrier testbench now lifts its step limit while the carrier is off and gives its figures at every corner in 5 to 7 CPU-minutes (Run time of the chain testbench, section 7). RESET_N holds and VOUT stays below 1.218 V through the carrier stop, but VOUT falls to 1.1743 to 1.1774 V for about 0.4 us after the carrier returns, so carrier_window_low is listed. The trim samples that failed are sample 11 at each corner, whose DN comparator tripped at the regulation point (design failure note on the DN comparator trip at the regulation point). A release window in bor, which held RESET_N until VOUT had stayed inside about 1.186 to 1.214 V, put every light-load release inside the window but kicked VOUT at the release and lengthened the chain's release at ss_cold to 5.23 us, so it was taken out again (design failure note on the release window).

The regulator has a large-signal path beside its five-transistor amplifier (doc/design_review.rst, RV-10 and RV-11). Two error comparators weigh a copy of the current in the input pair's FB side, taken from the mirror diode, against fixed shares of a tail unit, so that their trips sit at a fixed split of the pair's own tail and the pair's input offset, which the trim absorbs, drops out. UP rises 18 to 28 mV of FB above the regulation point and DN 20 to 23 mV below it (amp_trip testbench, schematic without mismatch), and in 20 mismatch samples a corner of the extracted amplifier each stays at least 11.68 mV away (Layout of the regulator core, section 4). Their trips spread with a sigma of 2.8 to 3.9 mV under mismatch (amp_trip, schematic), so DN and UP stay off in regulation in every sample (design failure note on the DN comparator trip at the regulation point). DN switches 4 uA onto the Cc node once tracking has ended, so a wake-up step from 1 to 100 uA no longer drops power good or RESET_N. UP clamps VOUT with about 20 uA through an output sink in the pass device, and the sink also parks PGATE near the pass transistor's turn-on, so VOUT no longer drifts through the window for tens of microseconds after a light-load start. The path adds 0.29 uA to the quiescent current at tt (7.834 uA [N] against 7.54 uA without it, iq testbench, extracted core). brown_out_release, light_load_release and load_step_up_recovery hold with little margin (1.18203 V and 1.18832 V at ff_hot, 9.47 us at ss_cold), and carrier_window_low is not met. In the carrier case the coupling of the fast rising rail lifts FB past the UP trip and UP's node falls back slowly, so the clamp pulls VOUT down after FB has fallen again; the other cases were not analysed as far (datasheet, section 8). The release delay of bor is now restarted by every reset cause, so a brown-out that power good rides through is followed by the whole delay (RV-9). Power good trips late on the fast start of the drawn divider and the start overshoots at a light load, and the release windows and changes to the UP comparator tried against that were not kept (design failure notes on the release window and on the light-load release).

The regulator therefore also has a start assist in the pass device (doc/design_review.rst, RV-10). When the start phase ends at power good, a level held on 0.8 pF gives VOUT a bleed of about 30 uA and the amplifier a tail boost of about 9 uA, so that a light load starts as a 30 uA load does: the overshoot drains at about 0.15 V/us, and the amplifier moves PGATE four times as fast at the same error. The boost waits for power good and for the rail to stand a pfet threshold above VOUT, so that on a slow ramp it does not act at the 1.75 V rail where the mirror has no headroom. Once tracking has ended a leak of about 6 nA fades bleed and boost together, slowly enough for the loop to follow, and a comparator pulls the held level to VSS once the bleed has fallen to about 0.5 uA, so nothing of the assist conducts in regulation. The cut came 24 us (ff_hot, 2.5 V), 37.5 us (tt, 3.3 V) and 62 us (ss_cold, 3.3 V) after the start of a 1 us ramp at 1 uA (single decks of the ldo_sequence testbench on the extracted core, outside signoff). With it the light-load rows light_load_release, enable_light_release, power_up_release, steady_load_window and falling_rail_window are met at every corner on the extracted core, ldo_startup settles within 2.66 us at ss_cold and 2.0 V (2.88 us before the assist), and the quiescent current at tt is 7.834 uA ([N]). The load-step rows of ldo_sequence now step the load 70 us after the ramp, once the assist has ended at every corner, so that they judge the regulator as it runs in regulation. sag_release stays open: while the rail sags to 1.5 V the amplifier, whose mirror has no headroom there, pulls PGATE to about 0.35 V before the hold-off engages and pumps VOUT to about 1.45 V; power good stays high, so no assist follows, and the UP clamp pulls VOUT into an undershoot in which RESET_N rises. load_step_down_recovery stays open, because the overshoot clamp holds VOUT near its trip above the window after a load release. The forms of the assist that were tried on the way, and why each failed, are in the design failure note on the light-load release (section Start assist). The start-up network of the pass device is unchanged. The chain still takes VOUT in the last 0.5 us of its 8 us run, while the assist is on (1.2020 to 1.2039 V [N], against 1.2064 to 1.2081 V before the assist). The step testbench now steps the load 100 us after the ramp, after the cut (58 us at ss_cold and 2.0 V in its own run). The trim testbench took its hold states from a start that ends 6 us after the ramp, with the assist still on, and lost 7 of 60 samples in the clean-clone run of 82e3491: the assist's charged hold node, used as a nodeset, steered operating points into false states, and a transient from one of them ran past the time-out. It now sets that node's nodeset to VSS, where it lies in a steady state, treats an operating point that holds it charged or that puts any node outside VSS and the rail as a false state, solves such a point again from its nearest solved neighbour, and runs a point that still fails from zero for 90 us, after the cut (design failure note on trim hold points taken from false transient states, section With the start assist).

The own rows on the ldo_sequence testbench hold RESET_N to its promise that VOUT lies within 1.182 to 1.218 V. They judge VOUT at every rise of RESET_N (power-up on 1 us and 1 ms ramps, after EN is low for 8 us, after a brown-out and after a sag to 1.5 V), count the falls of RESET_N after a load step and time VOUT's return to the window, and add up the time VOUT spends outside the window while RESET_N is high, with the rail held and falling. A run that stops early or misses an expected edge of RESET_N prints no figure and fails. The 1 ms ramps run with a 20 ns maximum step, because with 50 ns the run at ss_cold, 2.5 V and 1 uA jumped into a false state with NBIAS at 1.39 V as the hold-off ended, and RESET_N never rose, while with 20 and 10 ns steps the same deck started the regulator and released with VOUT at 1.2001 and 1.2002 V (single decks of the ldo_sequence testbench on the netlist of `signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ss_cold,ff_hot`). In `signoff sim signoff/oletagsupply.toml ldo_sequence --corner C -j 2` on commit 7d0098d, the 29 points that these rows add to light_load_release and enable_light_release took 15.5 CPU minutes at tt, about 10 of them in the nine 1 ms ramps, and 14.7 and 14.3 minutes at ss_cold and ff_hot.

chain_release_window rests on the release delay of bor, which waits out the lift of FB while the rail climbs (doc/design_review.rst, RD-3). The divider's trim gates and selector wells now run in a channel under the row, which cut the lift on a 5 V/us ramp from 116 to 144 mV to 45 to 57 mV (doc/layout.md, section 10), and the delay was shortened to 1.2 to 1.8 us. The model's release time is then 3.083, 3.721 and 2.532 us at tt, ss_cold and ff_hot ([N], every drawn cell extracted), which meets the goal of at most 4.0 us.

The rows reset_time, model_agreement and output_noise come from the Python model (`oletagsupply/model.py`), which the model testbench feeds with block runs at the same corner: the rectifier's current on forced rails, bias and regulator start on the modelled rail, the reset path, a follower of the error amplifier and pass device, the regulator at code 8 on transistors and a .noise of the regulator with a noise copy of every poly body (datasheet, section 9). Its release time lies 3.2 to 4.2% below the chain testbench's (3.219, 3.843 and 2.630 us at tt, ss_cold and ff_hot, [N]). The planted fault of the model, both pump capacitors of the rectifier's stage 1 with a side of 2.7 um in place of 27 um, is run against reset_time and rectifier_efficiency. It was first written into stage 2, where neither testbench finished within its limit (design failure note on the pump-capacitor fault).

The crossings of the specification's ranges are recorded in runs/crossings.md, the rectifier's efficiency against input power in runs/rect_power_tt.md, the trim-code, load and rail sweeps at tt in runs/sweeps_tt.md, the layout and the extracted figures in doc/layout.md, the effect of threshold compensation on the rectifier in doc/rectifier.md, and the design review findings with their covering testbenches in doc/design_review.rst.

## 3. Set-up

The project needs ngspice 45, Python 3.11 with pytest, GNU make and the sign-off command `signoff` on the PATH, with the SKY130 kit under `$PDK_ROOT`. Install the Python test package and run the whole check with:

```
python3 -m pip install pytest
make test
```

`make layout` draws the divider, the error amplifier, the pass device, the limiter, the 200 pF capacitor and the rectifier, with a LEF abstract of each, into `build/layout/` with KLayout's Python module and the kit's Magic device generators (doc/layout.md). `make chain` runs the whole chain at tt and prints its figures, `make sweeps` runs the trim-code, load and rail sweeps at tt and `make rect-power` the rectifier's power sweep, and both write to `runs/`. `make datasheet` needs matplotlib (`python3 -m pip install matplotlib`), which the tests do not. `python3 -m oletagsupply.trim VOUT_AT_CODE_8` prints the trim code for a VOUT measured at code 8, 27 C, 3.3 V and 10 uA (datasheet, section 5).

## 4. Sign-off

`signoff` is a tool that this project needs and does not contain. `make test` runs the Python tests, draws the core, signs off each drawn cell with its own configuration (`signoff/divider.toml`, `signoff/error_amp.toml`, `signoff/pass_device.toml`, `signoff/limiter.toml`, `signoff/mim_200p.toml`, `signoff/rectifier.toml`: DRC, LVS, capacitance extraction, the LEF abstract and an own row at the three corners) and then runs `signoff run signoff/oletagsupply.toml`, which simulates every testbench at the three corners of the specification on the extracted core and judges each row. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only rows that are listed in `signoff/pending`, with their best figures and what was tried, and that list also holds every part of the specification that is not built yet.
