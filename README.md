# oletagsupply

oletagsupply is the power front end of a battery-free sensor patch on SKY130. It turns a 915 MHz reader field into a rectified rail (VRECT) on a 200 pF storage capacitor, a trimmed 1.2 V rail (VOUT) on a 200 pF output capacitor, and a reset (RESET_N) that is released only when the rail can carry the load. Every transistor is a 5 V device of the g5v0d10v5 family, resistors are res_xhigh_po and capacitors the kit's MIM devices. The chain holds no logic, and trim and enable are static pins.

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

The table below gives every row of the specification and the project's own rows as judged by `signoff run signoff/oletagsupply.toml` in `make test` (the run of 2026-12-22, on the schematic at tt, ss_cold and ff_hot). Worst is taken over the corners and the `at` points of the row. Rows that are not met stand in `signoff/pending` with what was tried.

| Row | Testbench figure | Limit | Worst (corner) | Status |
|---|---|---|---|---|
| main_typical | chain.vout_v | 1.182 to 1.218 V | 1.2073 V (tt) | met |
| main | chain.vout_v | 1.128 to 1.272 V | 1.2052 to 1.2095 V | met |
| chain_release (own) | chain.release_us | at most 5 us | 2.19 us (ss_cold), 1.72 us at tt | met |
| chain_reset_clean (own) | chain.reset_falls | 0 | 0 | met |
| rail_limit | limit.vrect_max_v | at most 5.0 V | 4.777 V (ss_cold) | met |
| chain_rail_limit (own) | chain.vrect_max_v | at most 5.0 V | 4.739 V (ss_cold) | met |
| field_on_rail_limit (own) | field_on.vrect_max_v | at most 5.0 V | 4.723 V (ss_cold), 4.559 V at tt | met |
| rectifier_efficiency | rect.efficiency_pct | at least 25% | 35.86% (ff_hot), 38.93% at tt | met |
| trimmed_output | trim.in_window | at least 0.95 | 0.3 (ss_cold), 0.6 at tt | open |
| reset_release | bor.release_v | 2.15 to 2.45 V | 2.272 to 2.312 V in 59 of 60 samples | open |
| reset_assert | bor.assert_v | at least 2.0 V | 2.095 V in 59 of 60 samples | open |
| reset_hysteresis | bor.hysteresis_mv | at least 100 mV | 172.5 mV in 59 of 60 samples | open |
| quiescent_current | iq.iq_ua | at most 8 uA | 7.47 uA (tt), rectifier leakage 0.027 nA of it | met |
| supply_rejection | psrr.psrr_db | at least 40 dB | 62.8 dB (ff_hot) | met |
| load_step_undershoot | step.undershoot_mv | at most 120 mV | 97.4 mV (ff_hot) | met |
| ldo_phase_margin | loop.pm_deg | at least 45 deg | 50.6 deg (ss_cold, 5.0 V, 100 uA) | met |
| bias_startup | bias_start.settle_us | at most 2 us | 0.33 us (ss_cold, 1 us ramp) | met |
| ldo_startup | ldo_start.settle_us | at most 3 us | 3.08 us (ff_hot, 1 us ramp) | open |
| ldo_startup_peak | ldo_start.vout_peak_v | at most 1.32 V | 1.416 V (ff_hot, 1 ms ramp) | open |
| trim_rising (own) | codes.rising | 1 | 1 (tt) | met |
| trim_code8_typical (own) | codes.vout_code8_v | 1.182 to 1.218 V | 1.2010 V (tt) | met |
| enable_reset (own) | enable.reset_low_ok | 1 | 0 at every corner | open |
| enable_recovery (own) | enable.recover_us | at most 20 us | 2.26 us (ff_hot) | met |
| field_gap_hold (stretch) | gap.held | 1 | 1 at every corner | met |
| reset_time | model.release_us | at most 5 us | model not built | open |
| model_agreement | model.agreement_mv | at most 10 mV | model not built | open |
| output_noise (stretch) | model.noise_uv | at most 150 uV | model not built | open |

The rows rail_limit, chain_rail_limit, field_on_rail_limit, rectifier_efficiency, quiescent_current and bias_startup were taken again after the limiter's gate driver, the bias output branch and the rectifier in iq were added, with `signoff sim` of each testbench at its corners on the schematic (chain at ss_cold only, where the rail came nearest to 5.0 V). The same chain run gave a release of 2.15 us and VOUT of 1.2095 V at ss_cold.

At release VOUT still carries the start-up overshoot (vout_at_release_v is 1.292 V in the chain at tt, same run), and it settles to the figures above within the 8 us run.

The chain testbench (8 us of field-on from empty capacitors at +7 dBm) took 17 minutes of CPU at tt in `signoff sim signoff/oletagsupply.toml chain --corner tt`, and about 24 minutes at each corner when the three corners ran together in the whole sign-off run. The whole run took 24 minutes on 8 cores and 118 minutes of CPU. The effect of threshold compensation on the rectifier is recorded in doc/rectifier.md, the trim-code, load and rail sweeps at tt in runs/sweeps_tt.md, and the design review findings with their covering testbenches in doc/design_review.rst.

## 3. Set-up

The project needs ngspice 45, Python 3.11 with pytest, GNU make and the sign-off command `signoff` on the PATH, with the SKY130 kit under `$PDK_ROOT`. Install the Python test package and run the whole check with:

```
python3 -m pip install pytest
make test
```

`make layout` draws the divider, the error amplifier and the pass device into `build/layout/` with KLayout's Python module and the kit's Magic device generators (doc/layout.md). `make chain` runs the whole chain at tt and prints its figures, and `make sweeps` runs the trim-code, load and rail sweeps at tt and writes them to `runs/`.

## 4. Sign-off

`signoff` is a tool that this project needs and does not contain. `make test` runs the Python tests, draws the core, signs off each drawn cell with its own configuration (`signoff/divider.toml`, `signoff/error_amp.toml`, `signoff/pass_device.toml`: DRC, LVS, capacitance extraction and one own row at the three corners) and then runs `signoff run signoff/oletagsupply.toml`, which simulates every testbench at the three corners of the specification on the extracted core and judges each row. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only rows that are listed in `signoff/pending`, with their best figures and what was tried, and that list also holds every part of the specification that is not built yet.
