# oletagsupply datasheet

## 1. Description

oletagsupply is the power front end of a battery-free sensor patch on SKY130. A two-stage threshold-compensated rectifier turns a 915 MHz reader field into the rectified rail VRECT on an internal 200 pF storage capacitor, and a shunt limiter holds VRECT below 5.0 V. A low-dropout regulator with a subthreshold error amplifier makes the 1.2 V rail VOUT on an internal 200 pF output capacitor, and its 16-tap feedback divider trims VOUT in steps of about 1%. A beta-multiplier bias feeds the error amplifier and the comparators. A hysteretic brown-out comparator on VRECT and a power-good comparator on VOUT release RESET_N only when the rails can carry the load.

Every transistor is a 5 V device of the g5v0d10v5 family, resistors are res_xhigh_po and capacitors are the PDK's MIM devices. The IP holds no logic. Trim and enable are static pins. The divider, the error amplifier, the pass device, the limiter, the 200 pF capacitor and the rectifier are drawn (section 7), and the bias and bor are schematics.

The block diagram below shows the leaf cells and the nets between them.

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

## 2. Pins

The pins of the top-level subcircuit tag_supply are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFP, RFN | input | RF, differential | Antenna input at 915 MHz, through the external series matching inductor |
| VRECT | output | 2.0 to 5.0 V | Rectified rail on the internal storage capacitor, clamped by the limiter |
| VOUT | output | 1.2 V | Regulated rail on the internal output capacitor, 1 to 100 uA |
| VREF | input | 0.6 V | Reference from the system, taken on transistor gates only |
| TRIM3, TRIM2, TRIM1, TRIM0 | input | VSS or VRECT | Divider tap code, TRIM3 is the most significant bit, code 8 (1000) is the untrimmed setting |
| EN | input | VSS or VRECT | High enables the regulator. Low turns the pass device off, discharges VOUT and holds RESET_N low |
| RESET_N | output | VSS or VOUT | Low while VRECT is below the brown-out threshold, VOUT is not in regulation, the bias is absent or EN is low, except briefly after the carrier returns and after a sag of the rail, where VOUT can leave the window with RESET_N high (section 8) |
| VSS | supply | 0 V | Ground and substrate |

TRIM and EN switch transmission gates that pass a 0.6 V tap, so they must be tied to VRECT or VSS, not to VOUT. RESET_N is driven from VOUT and suits 1.2 V logic.

## 3. Ratings and operating conditions

### 3.1 Absolute maximum ratings

Every transistor is a 5 V device of the g5v0d10v5 family, so the limits below follow from the 5.0 V rail of the specification.

| Parameter | Min | Max | Unit | Note |
|---|---|---|---|---|
| VRECT, VOUT, VREF, TRIM3..0, EN, RESET_N to VSS | 0 | 5.0 | V | VRECT is held below 5.0 V by the limiter (section 4) |
| Available RF power at RFP, RFN | | +7 | dBm | Higher power was simulated into 10 kOhm only (Figure 1) |

The limiter's clamp was judged at +7 dBm with no load (row rail_limit, 4.778 V worst, run N of section 4). At +10 dBm into 10 kOhm the rail reaches 4.59 V at tt (Figure 1). No run covers more than +7 dBm without a load, so that case is not rated.

### 3.2 Recommended operating conditions

The IP is specified over the conditions below. The storage and output capacitors (200 pF each) are inside tag_supply and need no external part.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Available RF power, 915 MHz, 50 Ohm differential source | | +6.9 | | dBm |
| Matching inductor (series, split in both legs, Q = 20) | | 48 | | nH |
| VRECT (regulated range) | 2.0 | 3.3 | 5.0 | V |
| VREF, source impedance 10 kOhm in every testbench | | 0.6 | | V |
| Load current on VOUT | 1 | | 100 | uA |
| Temperature | -20 | 27 | 70 | C |

The three corners of sign-off are tt (3.3 V, 27 C, typical resistors and capacitors), ss_cold (2.0 V, -20 C, high resistors and capacitors) and ff_hot (5.0 V, 70 C, low resistors and capacitors). Testbenches that force the rail use the corner's rail unless the condition says otherwise. The crossings of these ranges outside the three corners are recorded in Crossings of the specification's ranges.

## 4. Electrical characteristics

The table below gives every row of the specification and the project's own rows. The run column names the run of each figure, listed below the table. Min and max are taken over the three corners, the mismatch samples (20 a corner where the row has them) and the points of the condition column, and typ is the figure at tt (the mean of the 20 samples where the row has mismatch). The view column says whether the testbench simulated the capacitance-only extraction of the drawn core (extracted) or schematics only. The limit is the specification's, or the project's own where the parameter says (own).

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run | View |
|---|---|---|---|---|---|---|---|---|
| VOUT after reset release, untrimmed (main, main_typical) | +7 dBm from empty capacitors, 12 kOhm, code 8 | 1.2020 | 1.2030 | 1.2039 | V | 1.128 to 1.272, at tt 1.182 to 1.218 | chain, N | extracted |
| VOUT at code 8 (trim_code8_typical, own) | 27 C, 3.3 V, 10 uA | | 1.2010 | | V | 1.182 to 1.218 at tt | codes, N | extracted |
| VOUT at code 8 over mismatch, untrimmed | 27 C, 3.3 V, 10 uA, 20 samples a corner | 1.1897 | 1.2013 | 1.2136 | V | | trim, N | extracted |
| Trimmed VOUT error, worst point of each sample (trimmed_output) | -20, 27, 70 C, 2.0, 3.3, 5.0 V, 1, 10, 100 uA, the extremes after a disturbance included | -6.77 | | +8.14 | mV | within 18 mV (1.5%) for at least 95% of samples | trim, N | extracted |
| Samples within 1.5% after trim (trimmed_output) | as above | 20 of 20 | 20 of 20 | 20 of 20 | | at least 95% | trim, N | extracted |
| Largest VOUT swing of a trimmed sample after a disturbance (trim_hold_swing, own) | 10 uA for 100 ns drawn from VOUT at each hold point, extremes from 10 us after it over 20 us at 1 uA and 10 us at 10 and 100 uA | 0.43 | 0.92 | 1.29 | mV peak to peak | at most 5 | trim, N | extracted |
| VOUT rises with every code (trim_rising, own) | 10 uA | 1 | 1 | 1 | | 1 | codes, N | extracted |
| Largest VOUT step between codes (trim_step_temp, own) | 10 uA, -20 and 70 C | 13.704 | 13.715 to 13.733 | 13.745 | mV | at most 16 | codes, N | extracted |
| Rectifier efficiency (rectifier_efficiency) | +6.9 dBm (4.9 mW), 10 kOhm, settled rail | 35.70 | 39.01 | 41.15 | % | at least 25 | rect, R | schematic |
| Highest VRECT, no load (rail_limit) | +7 dBm | 4.722 | 4.753 | 4.778 | V | at most 5.0 | limit, N | extracted |
| Highest VRECT at field-on (chain_rail_limit, own) | +7 dBm from empty, 12 kOhm on VOUT | 4.376 | 4.537 | 4.676 | V | at most 5.0 | chain, N | extracted |
| Highest VRECT at field-on (field_on_rail_limit, own) | +7 dBm from empty, 47 kOhm on VRECT | 4.382 | 4.557 | 4.716 | V | at most 5.0 | field_on, N | schematic |
| Reset release threshold (reset_release) | VRECT rising, untrimmed, 20 samples a corner | 2.268 | 2.306 | 2.329 | V | 2.15 to 2.45 | bor, N | extracted |
| Reset assert threshold (reset_assert) | VRECT falling, as above | 2.093 | 2.124 | 2.144 | V | at least 2.0 | bor, N | extracted |
| Reset hysteresis (reset_hysteresis) | as above | 173.8 | 182.4 | 187.6 | mV | at least 100 | bor, N | extracted |
| Quiescent current (quiescent_current) | 3.3 V, no load, EN high, code 8, tt only | | 7.83 | | uA | at most 8 | iq, N | extracted |
| Supply rejection (supply_rejection) | 1 kHz, 2.0 V, 50 uA | 66.62 | 66.62 | 69.14 | dB | at least 40 | psrr, N | extracted |
| Load step undershoot (load_step_undershoot) | 1 to 50 uA, 1 us edges, 2.0 V, 100 us after the ramp | 90.1 | 96.6 | 102.2 | mV | at most 120 | step, N | extracted |
| Phase margin at 1 uA (ldo_phase_margin) | 2.0 and 5.0 V | 58.09 | 62.52 (2.0 V), 64.79 (5.0 V) | 69.66 | deg | at least 45 | loop, N | extracted |
| Phase margin at 100 uA (ldo_phase_margin) | 2.0 and 5.0 V | 65.43 | 75.47 (2.0 V), 68.40 (5.0 V) | 76.27 | deg | at least 45 | loop, N | extracted |
| Bias start-up (bias_startup) | end of a 1 us or 1 ms rail ramp to 80% of the bias current | 0 | 0 | 0.556 | us | at most 2 | bias_start, N | extracted |
| Regulator start-up (ldo_startup, ldo_start_settle_rails) | end of a 1 us or 1 ms ramp to 3.3, 2.0 or 5.0 V to VOUT within 1.5%, 12 kOhm | 0 | 1.11 (1 us ramp to 3.3 V) | 2.66 | us | at most 3 | ldo_start, N | extracted |
| Regulator start-up peak (ldo_startup_peak, ldo_start_peak_rails) | as above | 1.2005 | 1.2456 (1 us ramp to 3.3 V) | 1.2658 | V | at most 1.32 | ldo_start, N | extracted |
| Field-on to RESET_N release on transistors (chain_release, own) | +7 dBm from empty, 12 kOhm | 2.63 | 3.22 | 3.84 | us | at most 5 | chain, N | extracted |
| VOUT when RESET_N rises (chain_release_window, own) | as above | 1.1909 | 1.1977 | 1.2001 | V | 1.182 to 1.218 | chain, N | extracted |
| Falls of RESET_N after its first rise (chain_reset_clean, own) | as above | 0 | 0 | 0 | | at most 0 | chain, N | extracted |
| RESET_N held through a 1 us field gap (field_gap_hold, stretch) | 50 uA, from a 2.5 V rail | 1 | 1 | 1 | | 1 | gap, N | extracted |
| RESET_N low while VOUT is out of regulation after EN falls, and released with VOUT in the window after EN rises (enable_reset, own) | 3.3 V, 100 uA | 1 | 1 | 1 | | 1 | enable, N | extracted |
| Recovery after EN rises (enable_recovery, own) | 3.3 V, 100 uA, VOUT within 1.5% | 1.13 | 1.37 | 1.61 | us | at most 20 | enable, N | extracted |
| VOUT when RESET_N rises at light load (light_load_release, own) | 1 us ramp to 3.3 and 5.0 V, 1 uA | 1.1883 | 1.1996 to 1.2021 | 1.2060 | V | 1.182 to 1.218 | ldo_sequence, N | extracted |
| VOUT at every rise of RESET_N with EN low for 8 us (enable_light_release, own) | 3.3 V, 1 uA | 1.1883 | 1.1996 to 1.2021 | 1.2021 | V | 1.182 to 1.218 | ldo_sequence, N | extracted |
| VOUT when RESET_N rises at power-up (power_up_release, own) | 1 us ramp to 2.5, 3.3 and 5.0 V, 1, 10 and 100 uA | 1.1883 | 1.1952 to 1.2021 | 1.2060 | V | 1.182 to 1.218 | ldo_sequence, N | extracted |
| VOUT when RESET_N rises on a slow ramp (slow_power_up_release, own) | 1 ms ramp, as above | 1.1995 | 1.1998 to 1.2008 | 1.2016 | V | 1.182 to 1.218 | ldo_sequence, N | extracted |
| VOUT at every rise of RESET_N with a brown-out (brown_out_release, own) | 2.5 V, dip to 2.05 V for 0.3 us, 1 us rise to 4.4 V, 50 uA | 1.18203 | 1.1892 to 1.2014 | 1.2023 | V | 1.182 to 1.218 | ldo_sequence, N | extracted |
| VOUT at every rise of RESET_N with a sag (sag_release, own, not met) | 3.3 V, sag to 1.5 V for 1 us with 1 us edges, 1 and 100 uA | 1.1346 | 1.1346 to 1.2008 | 1.2061 | V | 1.182 to 1.218 | ldo_sequence, N | extracted |
| Falls of RESET_N after a load step up (load_step_up_reset, own) | 1 to 100 uA in 1 us, 70 us after the ramp, 2.5 and 5.0 V | 0 | 0 | 0 | | at most 0 | ldo_sequence, N | extracted |
| Falls of RESET_N after a load step down (load_step_down_reset, own) | 100 to 1 uA in 1 us, 70 us after the ramp, 2.5 and 5.0 V | 0 | 0 | 0 | | at most 0 | ldo_sequence, N | extracted |
| VOUT back in the window after a load step up (load_step_up_recovery, own) | 1 to 100 uA in 1 us, 70 us after the ramp, 2.5 and 5.0 V | 5.83 | 7.26 to 8.00 | 9.47 | us | at most 10 | ldo_sequence, N | extracted |
| VOUT back in the window after a load step down (load_step_down_recovery, own, not met) | 100 to 1 uA in 1 us, 70 us after the ramp, 2.5 and 5.0 V | 8.18 | 9.96 to 10.33 | 13.62 | us | at most 10 | ldo_sequence, N | extracted |
| VOUT outside the window while RESET_N is high (steady_load_window, own) | 3.3 V held for 30 us, 1, 10 and 100 uA | 0 | 0 | 0 | us | 0 | ldo_sequence, N | extracted |
| VOUT outside the window while RESET_N is high (falling_rail_window, own) | 3.3 V falling at 60 mV/us to 1.89 V, 1, 10 and 100 uA | 0 | 0 | 0 | us | 0 | ldo_sequence, N | extracted |
| Field-on to reset release (reset_time) | +7 dBm from empty, 12 kOhm, predicted from block runs | 2.532 | 3.083 | 3.721 | us | at most 5 | model, N | model |
| Model's release against the chain's at tt (model_release_chain, own) | as above, chain 3.22 us at tt | | 3.083 | | us | 3.0 to 4.0 | model, N | model |
| Model against transistors on untrimmed VOUT (model_agreement) | code 8, 10 uA, corner's rail and temperature | 0.302 | 0.403 | 0.496 | mV | at most 10 | model, N | model |
| Output noise, 10 Hz to 100 kHz (output_noise, stretch) | 50 uA, code 8, corner's rail, estimated from .noise | 55.80 | 56.77 | 57.79 | uV rms | at most 150 | model, N | model |

Runs marked N are `signoff sim signoff/oletagsupply.toml BENCH --corner tt,ss_cold,ff_hot` on the design as it stands, whose error comparators weigh a copy of the amplifier's mirror current against shares of its tail, in these runs: ldo_start, bias_start, gap, iq, step, loop, psrr, enable and codes together; carrier and model together; ldo_sequence, once with `--corner ss_cold,ff_hot` and once with `--corner tt`, with its 1 ms ramps from a run of their 27 cases alone with Gear's method at 100 ns (the row's parameters given with `--at`); bor with a 100 ns step; field_on and limit from a run that also held model, ldo_sequence and carrier, whose figures come from the later runs; chain from a run of trim, ldo_sequence, chain, carrier and model that was stopped after the chain had ended; and trim alone, with its starts continued at 20 ns after the fine start and its hold points at 100 ns. Runs marked R are `signoff sim signoff/oletagsupply.toml rect --corner C` on an earlier design, before the rectifier was drawn; the rect testbench holds no part of the regulator. The clean-clone run in the README covers every row on the design as it stands. The rect testbench runs 2.5 us so that its rail has settled, which the CI run's 330 ns did not at ss_cold and ff_hot (39.93% and 35.86% there).

The quiescent current is specified at typical only. At the crossing of ff at 70 C with low passives and a 3.3 V rail it reaches 10.72 uA (iq testbench at ff_hot and 3.3 V in run N, extracted core).

### 4.1 Rectifier against input power

Figure 1 shows the efficiency and the rail of the rectifier, limiter and storage capacitor into 10 kOhm from -2 to +10 dBm available, with the extracted rectifier and the schematic limiter (`make rect-power`, tt, recorded in Rectifier efficiency against input power at tt). The efficiency peaks at 46.3% near +5 dBm and falls above it, where the limiter begins to clamp the rail (4.59 V at +10 dBm) and carries the extra current. It falls below 25% near +9 dBm into this load. The rect testbench's figure on the extracted rectifier at +6.9 dBm (39.03% at tt, Rectifier and limiter, section 7) agrees with this sweep's point.

![Rectifier efficiency and VRECT against available power](img/rect_power.png)

Figure 1. Efficiency and VRECT into 10 kOhm against available power, `make rect-power CORNER=tt` (tt, schematic). The dotted lines are the 25% limit and the 5.0 V rail limit.

The points of Figure 1 are listed below.

| Power (dBm) | Power (mW) | VRECT (V) | Efficiency (%) |
|---:|---:|---:|---:|
| -2.00 | 0.631 | 1.4807 | 34.75 |
| -1.00 | 0.794 | 1.7416 | 38.19 |
| +0.00 | 1.000 | 2.0272 | 41.09 |
| +1.00 | 1.259 | 2.3374 | 43.40 |
| +2.00 | 1.585 | 2.6719 | 45.04 |
| +3.00 | 1.995 | 3.0127 | 45.49 |
| +4.00 | 2.512 | 3.4315 | 46.88 |
| +5.00 | 3.162 | 3.8368 | 46.55 |
| +6.00 | 3.981 | 4.2109 | 44.54 |
| +6.90 | 4.900 | 4.3718 | 39.01 |
| +7.00 | 5.012 | 4.3836 | 38.34 |
| +8.00 | 6.310 | 4.4738 | 31.72 |
| +9.00 | 7.943 | 4.5375 | 25.92 |
| +10.00 | 10.000 | 4.5917 | 21.08 |

### 4.2 Regulation

The load and line regulation at code 8 are shown in Figure 2. VOUT falls by 0.9 mV from 1 to 100 uA at 3.3 V and stays within 0.7 mV from 2.0 to 5.0 V at 10 uA (sweep of 2026-12-26, Sweeps at tt).

![Load and line regulation at code 8](img/regulation.png)

Figure 2. VOUT at code 8 against load current at 3.3 V and against VRECT at 10 uA, `make sweeps CORNER=tt` (tt, 27 C, schematic).

### 4.3 Supply rejection

Figure 3 shows the rejection from VRECT to VOUT at 2.0 V and 50 uA. It is 66.62 dB at 1 kHz, falls through the 40 dB limit near 48 kHz and reaches its lowest value of 25.7 dB near 1.4 MHz.

![Supply rejection against frequency](img/psrr.png)

Figure 3. VRECT to VOUT rejection at tt, 2.0 V, 50 uA, from the psrr run of `signoff sim signoff/oletagsupply.toml ldo_start bias_start gap iq step loop psrr enable codes --corner tt,ss_cold,ff_hot` (extracted core, run N of section 4), drawn by `make datasheet` with PSRR_RUN set to that run's folder.

### 4.4 Loop gain

The loop gain broken at FB is shown in Figure 4 at 1 and 100 uA and both ends of the rail. The table below gives the crossover and the margin at tt from the same run.

| Load | VRECT (V) | Crossover (kHz) | Phase margin (deg) | DC gain (dB) |
|---|---|---:|---:|---:|
| 1 uA | 2.0 | 76.4 | 62.52 | 73.98 |
| 1 uA | 5.0 | 86.8 | 64.79 | 72.35 |
| 100 uA | 2.0 | 1,290 | 75.47 | 65.05 |
| 100 uA | 5.0 | 1,638 | 68.40 | 65.64 |

![Loop gain magnitude and phase](img/loop_gain.png)

Figure 4. Loop gain magnitude and phase at tt, from the loop run of the same command as Figure 3 (extracted core, run N), drawn by `make datasheet` with LOOP_RUN set to that run's folder.

## 5. Trim

The output is trimmed once, at 27 C, 3.3 V on VRECT and 10 uA on VOUT:

1. Set code 8 (TRIM3 high, TRIM2..0 low) and measure VOUT.
2. Run `python3 -m oletagsupply.trim VOUT_AT_CODE_8` with the measured value in volts. It prints the code whose predicted VOUT lies nearest 1.2 V, and that prediction. A VOUT that no code brings within 1.5% of 1.2 V (below 1.0993 V or above 1.3154 V at code 8) is refused with an error.
3. Apply the code and measure VOUT again.

The prediction scales the measured VOUT by the tap ratio, VOUT(k) = VOUT(8) x 100 / (108 - k), because code k selects the tap 108 - k units above VSS in a string of 200 units. The trim testbench runs this procedure on every mismatch sample and then holds the code over -20 to 70 C, 2.0 to 5.0 V and 1 to 100 uA (section 4). At every hold point it draws 10 uA from VOUT for 100 ns and takes VOUT's highest and lowest value over the following cycles, so that a regulator that holds a point only until it is disturbed fails. In run N (section 4) it chose codes 7 to 9 at every corner.

The code table below gives the ideal VOUT of each code with VREF at 0.6 V and the measured untrimmed VOUT at 3.3 V and 10 uA, from `make sweeps CORNER=tt` (tt, 27 C, schematic).

| Code | TRIM3..0 | Tap (units above VSS) | Ideal VOUT (V) | Untrimmed VOUT (V) | Error from 1.2 V (mV) |
|---:|---|---:|---:|---:|---:|
| 0 | 0000 | 108 | 1.1111 | 1.11194 | -88.06 |
| 1 | 0001 | 107 | 1.1215 | 1.12232 | -77.68 |
| 2 | 0010 | 106 | 1.1321 | 1.13291 | -67.09 |
| 3 | 0011 | 105 | 1.1429 | 1.14369 | -56.31 |
| 4 | 0100 | 104 | 1.1538 | 1.15468 | -45.32 |
| 5 | 0101 | 103 | 1.1650 | 1.16588 | -34.12 |
| 6 | 0110 | 102 | 1.1765 | 1.17731 | -22.69 |
| 7 | 0111 | 101 | 1.1881 | 1.18896 | -11.04 |
| 8 | 1000 | 100 | 1.2000 | 1.20084 | +0.84 |
| 9 | 1001 | 99 | 1.2121 | 1.21296 | +12.96 |
| 10 | 1010 | 98 | 1.2245 | 1.22533 | +25.33 |
| 11 | 1011 | 97 | 1.2371 | 1.23795 | +37.95 |
| 12 | 1100 | 96 | 1.2500 | 1.25084 | +50.84 |
| 13 | 1101 | 95 | 1.2632 | 1.26400 | +64.00 |
| 14 | 1110 | 94 | 1.2766 | 1.27744 | +77.44 |
| 15 | 1111 | 93 | 1.2903 | 1.29117 | +91.17 |

![VOUT against trim code](img/trim_codes.png)

Figure 5. Untrimmed VOUT against trim code at 3.3 V and 10 uA, `make sweeps CORNER=tt` (tt, 27 C, schematic), with the ideal ratio and the 1.5% window.

## 6. Start-up and reset timing

RESET_N rises one release delay after four conditions hold together: VRECT is above the release threshold of the brown-out comparator, power good is high, the bias is present and EN is high. It falls at once when any of them is lost, and the loss of any of them restarts the whole delay. The bor schematic sets power good to rise near VOUT = 1.10 V and to fall near 1.03 V. The release delay is an RC discharge to an nfet threshold, started when the last condition is met, and its design value is about 1.2 us at ff_hot and 1.8 us at ss_cold (model testbench). It lets the rail stop climbing before reset is released, because a climbing rail pulls FB through the drawn divider and VOUT sags. The same delay follows a brown-out that power good rides through, because VOUT is pulled down while the rail climbs back.

The regulator passes through the states below on every start, whether it follows a rising rail, the return of EN or a rail that has fallen below the hold-off. Signal names are those of the pass device and bor schematics.

| State | Entered when | PGATE and the Cc node | Large-signal path | RESET_N |
|---|---|---|---|---|
| Off | EN low, or no bias | PGATE at the rail, VOUT discharged while EN is low | output sink on, comparators unbiased or held | low |
| Hold-off (LOW) | rail below the amplifier's need | PGATE held at the rail | output sink on | low |
| Start (START) | EN high, rail above the hold-off, power good low | PGATE and the Cc node held at the replica levels, about 0.18 mA in the pass transistor | DN held low, and the UP clamp can draw up to about 20 uA while the comparator settles from power-up; the start assist's level is sampled | low |
| Track (TRACK) | power good rises | amplifier drives PGATE, the follower drives the Cc node towards it | UP clamp of about 20 uA active, DN held low; start assist: bleed of about 30 uA on VOUT, and a tail boost of about 9 uA in the amplifier once the rail stands a pfet threshold above VOUT | low, release delay running |
| Regulate (READY) | tracking timer ends, about 0.8 us after power good | amplifier alone | UP clamp, DN slew of 4 uA on the Cc node, output sink parks PGATE near turn-on; the start assist fades and is cut 24 to 62 us after a 1 us ramp, and draws nothing after that | high once the release delay has ended |

The table below gives the field-on from empty capacitors at +7 dBm with 12 kOhm on VOUT at each corner, from the chain testbench (run N of section 4, extracted core).

| Corner | Release (us) | VOUT at release (V) | Highest VRECT (V) | VOUT in the last 0.5 us (V) |
|---|---:|---:|---:|---:|
| tt | 3.22 | 1.1977 | 4.537 | 1.2030 |
| ss_cold | 3.84 | 1.1909 | 4.676 | 1.2020 |
| ff_hot | 2.63 | 1.2001 | 4.376 | 1.2039 |

The thresholds that act during the start are the reset release at 2.27 to 2.33 V of VRECT and the reset assert at 2.09 to 2.14 V (section 4). The model's prediction of the release time, the row reset_time, is 3.08 us at tt, 3.72 us at ss_cold and 2.53 us at ff_hot (model testbench, run N).

![Field-on waveforms](img/startup.png)

Figure 6. VRECT, VOUT and RESET_N after field-on at tt, +7 dBm, 12 kOhm, chain testbench of run N (section 4, extracted core), drawn by `make datasheet` with CHAIN_RUN set to that run's chain.txt.

## 7. Layout

The divider, the error amplifier, the pass device, the limiter, the 200 pF capacitor and the rectifier are drawn from the PDK's own device generators and pass DRC and LVS, and every testbench that holds them simulates their capacitance-only extraction. Only the bias and bor are schematics. The drawn cells cover 304,039 um2. Apart from Figure 1, the runs in section 4 were made before the rectifier, limiter and capacitor were drawn, and Rectifier and limiter, section 7, gives the rectifier's figures on the extracted layout.

The table below gives each drawn cell as extracted (`signoff run signoff/CELL.toml`, capacitance only) with the pins of its LEF abstract and their metal. Every LEF is written by the layout script and passes signoff's lef check (Layout of the regulator core, section 1).

| Cell | Size (um) | Area (um2) | Pins (metal) | Devices in LVS | Wiring capacitance (fF) |
|---|---|---:|---|---:|---:|
| divider | 374.7 x 169.9 | 63,648 | VOUT, FB, FB_PG, TRIM3 to TRIM0, VRECT, VSS (met2) | 91 | 1,170 |
| error_amp | 305.9 x 147.6 | 45,163 | VRECT, VREF, FB, PGATE, NBIAS, DN, UP, ASSIST, BEN, ACT_N, VSS (met2) | 47 | 640 |
| pass_device | 608.0 x 148.5 | 90,317 | VRECT, PGATE, VOUT, EN, PG, NBIAS, DN, UP, ASSIST, BEN, ACT_N, VSS (met2) | 109 | 3,829 |
| limiter | 86.9 x 262.6 | 22,830 | VRECT, VSS (met2 and met4) | 11 | 321 |
| mim_200p | 274.9 x 265.2 | 72,900 | TOP (met4), BOT (met5) | 128 | 9,947 |
| rectifier | 158.8 x 56.8 | 9,181 | RFP, RFN (met3), VRECT, VSS (met2) | 22 | 741 |

The divider is common-centroid about its tap units, and the input pair and the mirror of the error amplifier are interdigitated A B B A with dummies at both ends. The error comparators' shares of the tail current are interleaved about a common centre beside the tail, and their copies of the mirror current are placed A B B A beside the mirror.

![divider](img/divider.png)

Figure 7. divider. The tap units are in the middle of the row, the long string pieces at both ends.

![error_amp](img/error_amp.png)

Figure 8. error_amp. Input pair, tail, comparator shares, comparator copies, mirror and tail filter from left to right, then the tail boost of the start assist with its switch filter.

![pass_device](img/pass_device.png)

Figure 9. pass_device. Transistors and resistors on the left, the timer capacitor, the start assist's hold capacitor and the stacked Cc on the right.

## 8. Rows not met

The rows and items below are not met. Each stands in the project's list of open items with its best figure. The ldo_sequence and carrier figures come from run N (section 4), extracted.

| Row or item | Status |
|---|---|
| sag_release (own) | 1.1346 V at tt, 1 uA, after the rail sinks to 1.5 V, and 1.1373 V at ff_hot and 1.1532 V at ss_cold at 1 uA; three of twelve releases outside. While the rail is at 1.5 V the amplifier pulls PGATE low before the hold-off engages and VOUT is pumped to about 1.45 V; power good stays high, so no start assist follows, and the UP clamp pulls VOUT into an undershoot in which RESET_N rises. |
| load_step_down_recovery (own) | 13.62 us at ss_cold, 5.0 V, 13.19 us at ss_cold, 2.5 V and 10.33 us at tt, 5.0 V, after the 100 to 1 uA step 70 us after the ramp; the other three points return within 8.18 to 9.96 us. The clamp holds VOUT near its trip, 20 to 25 mV above 1.2 V, while the loop brings it back. |
| carrier_window_low (own) | 1.1377 V at ff_hot, 1.1653 V at tt and 1.1776 V at ss_cold. The carrier testbench draws 10 uA and keeps the carrier off for 12.5 us from a 4.5 V rail. When the carrier returns, the rail climbs at 2.3 to 3.5 V/us and the divider's coupling lifts FB up to 28 mV above VREF, past the UP trip. UP rises and the overshoot clamp pulls VOUT down, and UP's node falls back slowly, so UP stays above 0.5 V for about 0.6 us after FB has fallen below VREF, and VOUT stays below the window with RESET_N high. DN stays low throughout (ff_hot). At 50 uA after a 1 us gap from a 2.5 V rail, the case of field_gap_hold, RESET_N holds, but VOUT falls further below the window and stays there longer. carrier_reset_hold (1.1377 V or more) and carrier_window_high (1.2117 V or less) are met in the same run. |
| goal on rect.efficiency_pct (at least 40%) | 39.03% at tt, 41.45% at ss_cold and 35.65% at ff_hot on the extracted rectifier, because the limiter clamps the rail above its knee. |
| Planted fault rect_stage2_aux_to_vss | Listed miss. With the auxiliary capacitors of stage 2 on VSS the rect testbench still gives 37.9% at tt, 40.1% at ss_cold and 34.1% at ff_hot, because the limiter clamps the rail. The design is kept as it is. |

The rows light_load_release, enable_light_release, power_up_release, steady_load_window, falling_rail_window, brown_out_release, slow_power_up_release, load_step_up_reset, load_step_up_recovery and load_step_down_reset are met at every corner in the same run, and trimmed_output and trim_hold_swing in run N's trim runs. Three of them hold with little margin: brown_out_release reads 1.18203 V at ff_hot (limit 1.182 V), light_load_release 1.18832 V at ff_hot, 3.3 V, and load_step_up_recovery 9.47 us at ss_cold, 2.5 V (limit 10 us). In the brown-out case at ff_hot the rail's rise from 2.05 to 4.4 V holds FB 8 to 14 mV above VREF through the divider's coupling, VOUT sags to 1.161 V with DN low and UP rising slowly to 0.70 V, and RESET_N rises while VOUT climbs back through the window's lower edge.

## 9. Model

The Python model (`oletagsupply/model.py`) predicts the untrimmed output, the trim code, the start-up time and the output noise from block simulations at the same corner. The model testbench (`benches/model.py`) runs the blocks through the sign-off command at the corner, feeds the model and prints its figures. Nothing is shared with the other testbenches. One corner takes about 1.5 CPU minutes.

### 9.1 Equations

The untrimmed output at code 8 is

VOUT = (VREF + Vos) / beta(8) + dV_line + dV_load

where beta(8) = 100 / 200 comes from the tap table, Vos is the error amplifier's input offset at 3.3 V and 10 uA, dV_line is the change of that offset from 3.3 V to the corner's rail over beta, and dV_load the change from 10 uA to the load over beta, from a straight line through 1 and 100 uA. The predicted code is the code that the trim script would choose from that VOUT (section 5).

The rail charges as C_store dV/dt = I_rect(V) - I_blocks(t), from 0 V at field-on. Field-on to RESET_N is

t_release = max(t_rail, t_bias + t_reg) + t_delay

where t_rail is the time the rail reaches the release threshold, t_bias the time the bias current reaches 80% of its final value, t_reg the time from there to power good, and t_delay the reset path's delay from power good to RESET_N. The later of rail release and power good decides, because bor starts its release delay only when both hold.

The output noise is the integral of ngspice's .noise of the regulator from 10 Hz to 100 kHz, summed in power over the devices of the IP. The res_xhigh_po body is a behavioural element that .noise leaves silent, so every poly body of bias, regulator and bor gets a noise copy: a resistor of the body's value, computed with the PDK's sheet resistance and poly bias of the corner, on a node of its own, whose voltage drives a current of the value over R across the body. That adds the 4kT/R current noise of each body and changes nothing else. The PDK gives a fully-on nfet_g5v0d10v5 a negative thermal noise, whose integral ngspice prints as nan, and those devices (the selector and switch transistors) are left out of the sum and counted. The testbench's own resistors (the 10 kOhm of the VREF source among them) are left out too.

### 9.2 Block runs

The model testbench runs the blocks below at the corner. Each run is checked to reach its stop time. Each operating point of the follower and agreement runs must stay within 1 mV over a 2 us fine-step transient, and the noise run's must have VOUT between 1.1 and 1.3 V with power good high.

| Run | Blocks | Condition | Gives |
|---|---|---|---|
| rail | rectifier, limiter (mim_200p for its value) | VRECT forced at 0.1 to 5.0 V in 11 steps, +7 dBm, 200 ns each | I_rect(V), C_store |
| regulator (twice) | bias, regulator, bor, C_out, 12 kOhm | VRECT following the modelled rail, first unloaded, then against I_blocks | I_blocks(t), t_reg |
| bias | bias with a unit copy on NBIAS | VRECT following the loaded rail | t_bias |
| reset | bor, bias | VRECT climbing from 1.9 to 2.7 V in 20 us, then at the rail of power good, VOUT and FB_PG stepped through the power-good trip | release threshold, t_delay |
| follower | error amplifier, pass device, bias, C_out, FB on VOUT | 3.3 V and the corner's rail at 10 uA, 3.3 V at 1 and 100 uA | Vos and its line and load terms |
| agreement | the chain without the rectifier, code 8 | corner's rail and temperature, 10 uA, as in the trim testbench | VOUT on transistors |
| noise | bias, regulator, bor, C_out | corner's rail, 50 uA, code 8, power good tied high | output noise |

### 9.3 Results

The table below gives the model's figures at each corner from `signoff sim signoff/oletagsupply.toml carrier model --corner tt,ss_cold,ff_hot` (run N of section 4, drawn cells extracted, other blocks schematics). The chain testbench's release of run N is given beside the prediction.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---:|---:|---:|---|
| C_store | 208.97 | 233.48 | 185.76 | pF |
| Release threshold | 2.324 | 2.328 | 2.320 | V |
| t_rail | 0.520 | 0.616 | 0.454 | us |
| t_bias | 0.607 | 0.732 | 0.511 | us |
| t_reg | 1.001 | 1.215 | 0.830 | us |
| Power good, t_bias + t_reg | 1.608 | 1.947 | 1.341 | us |
| t_delay | 1.475 | 1.774 | 1.191 | us |
| Release, predicted (reset_time) | 3.083 | 3.721 | 2.532 | us |
| Release, chain testbench | 3.219 | 3.843 | 2.630 | us |
| Vos | 0.647 | 0.388 | 0.926 | mV |
| VOUT at code 8, predicted | 1.2013 | 1.2008 | 1.2031 | V |
| VOUT at code 8, transistors | 1.2009 | 1.2005 | 1.2026 | V |
| Agreement (model_agreement) | 0.403 | 0.302 | 0.496 | mV |
| Predicted code | 8 | 8 | 8 | |
| Output noise (output_noise) | 56.77 | 55.80 | 57.79 | uV rms |
| of which the poly body copies | 36.77 | 35.96 | 36.34 | uV rms |
| Devices left out with nan noise | 41 | 0 | 46 | |

The input pair of the error amplifier (native devices, flicker noise) and the divider's poly bodies carry most of the noise. The own row model_release_chain holds the model's release at tt within 3.0 to 4.0 us, 7% below and 24% above the chain's 3.219 us in run N, so that a model that drifts from the transistors fails. The prediction lies 3.2 to 4.2% below the chain's release at every corner.

### 9.4 Planted fault

The model testbench is checked by a planted fault, a pump capacitor of the rectifier with its side in the wrong unit (2.7 um in place of 27 um in both pump capacitors of stage 1). It is run twice, against reset_time and against rectifier_efficiency. In runs of each testbench at each corner on a patched copy, the model's release time was 3.99 us at tt, 4.79 us at ss_cold and 5.08 us at ff_hot, and the efficiency 12.9%, 14.1% and 8.4%, so reset_time fails at ff_hot and rectifier_efficiency at every corner. The same slip in stage 2 could not be simulated within the testbenches' time limits (design failure note on the pump-capacitor fault). Since the rectifier is drawn, the fault is drawn and extracted too, and the model's release time on that extraction is 5.590 us at tt and 5.022 us at ss_cold, while at ff_hot the loaded rail stays below the release threshold and no release is found (design failure note on the pump-capacitor fault).
