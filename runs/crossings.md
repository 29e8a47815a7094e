# Crossings of the specification's ranges

The specification's rail (2.0 to 5.0 V), temperature (-20 to 70 C) and passive ranges cross the three locked corners in seven further corners. `runs/crossings.toml` includes the supply chain's configuration and adds them. Each block's shortest testbench was run once at each of them with `signoff sim`, outside CI. The corners are listed below.

| Corner | Process | Rail (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold_5v0 | ss | 5.0 | -20 | high, high |
| ff_hot_2v0 | ff | 2.0 | 70 | low, low |
| tt_5v0 | tt | 5.0 | 27 | typical |
| ss_hot | ss | 2.0 | 70 | high, high |
| ff_cold | ff | 5.0 | -20 | low, low |
| ss_passives_low | ss | 2.0 | -20 | low, low |
| ff_passives_high | ff | 5.0 | 70 | high, high |

Rows with `at` points keep their own rail or ramp, so ldo_start, loop, step, psrr, iq and enable also run at the rails that their rows name. Testbenches that hold a drawn cell (every one except rect and field_on) simulate the capacitance-only extraction of the divider, the error amplifier and the pass device.

## 1. Rectifier and field-on

The rectifier testbenches make their own rail from the field, so the rail of a corner does not act on rect and field_on, and ss_cold_5v0 gives the figures of the locked ss_cold corner there. Both hold no drawn cell. They were run on 2026-12-23 with `signoff sim runs/crossings.toml rect limit field_on bias_start --corner ss_cold_5v0,ff_hot_2v0,tt_5v0,ss_hot,ff_cold,ss_passives_low,ff_passives_high -j 3`, on the design of that morning, and neither testbench holds a cell that has changed since. Every row held. The table below gives the figures.

| Corner | rect efficiency (%) | rect VRECT (V) | field_on VRECT max (V) |
|---|---|---|---|
| ss_cold_5v0 | 39.93 | 4.423 | 4.723 |
| ff_hot_2v0 | 35.87 | 4.192 | 4.376 |
| tt_5v0 | 38.93 | 4.368 | 4.559 |
| ss_hot | 37.63 | 4.294 | 4.515 |
| ff_cold | 39.10 | 4.377 | 4.567 |
| ss_passives_low | 40.65 | 4.463 | 4.897 |
| ff_passives_high | 33.22 | 4.035 | 4.189 |

## 2. Limiter, bias and regulator

These testbenches were run on 2026-12-23 on the extracted core of commit 5762811 (follower at its first size, hold-off hysteresis) with `signoff sim runs/crossings.toml limit bias_start step psrr iq codes enable ldo_start --corner ss_cold_5v0,ff_hot_2v0,tt_5v0,ss_hot,ff_cold,ss_passives_low,ff_passives_high -j 5`, and loop with `signoff sim runs/crossings.toml loop --corner` and the same seven corners. That run was stopped before its last points to free the machine for the whole sign-off run, so enable was taken in the run of Section 3. The ldo_start points that it left out at ss_hot, ff_cold, ss_passives_low and ff_passives_high were run afterwards on the same design with `signoff sim runs/crossings.toml ldo_start --corner ss_hot,ff_cold,ss_passives_low,ff_passives_high --at ramp=1u,1m --at vdd=2.0,5.0 -j 2`, and the second table gives the worst of both runs at those corners. The first table gives the limiter, bias and small-signal figures.

| Corner | limit VRECT max (V) | bias_start settle, 1 us ramp (us) | loop worst PM (deg) | step at 2.0 V (mV) | psrr at 2.0 V (dB) | iq at 3.3 V (uA) |
|---|---|---|---|---|---|---|
| ss_cold_5v0 | 4.777 | 0.00 | 67.8 | 86.2 | 74.0 | 5.81 |
| ff_hot_2v0 | 4.719 | 0.11 | 59.0 | 99.0 | 74.9 | 10.28 |
| tt_5v0 | 4.751 | 0.00 | 63.4 | 93.3 | 69.9 | 7.54 |
| ss_hot | 4.759 | 0.35 | 63.0 | 105.4 | 71.6 | 7.28 |
| ff_cold | 4.732 | 0.00 | 63.9 | 79.7 | 71.5 | 7.94 |
| ss_passives_low | 4.868 | 0.37 | 63.6 | 82.0 | 68.9 | 7.82 |
| ff_passives_high | 4.696 | 0.00 | 63.3 | 102.5 | 72.6 | 8.40 |

iq is specified at typical only (quiescent_current runs at tt). At the fast and hot crossings it reaches 10.28 uA (ff, 70 C, passives low, which is the locked ff_hot corner at 3.3 V) and 8.40 uA (ff, 70 C, passives high). A copy of the iq deck with a 0 V source in the rail of each block (run with ngspice on the netlists of `signoff sim signoff/oletagsupply.toml iq --corner ff_hot` and of the whole run at tt, extracted core) splits the 10.28 uA at ff_hot into 6.86 uA in the regulator, 1.58 uA in bor, 1.05 uA in the bias and 0.78 uA in the limiter, against 5.26, 1.26, 0.77 and 0.25 uA of the 7.54 uA at tt. Every block draws more, the regulator most, and the limiter three times as much. Every other figure holds its row. The second table gives the trim codes and the regulator start.

| Corner | code 0, 8, 15 (V) | largest step between codes (mV) at the corner, -20 C, 70 C | ldo_start worst settle (us) | ldo_start highest peak (V) | ldo_start points not run |
|---|---|---|---|---|---|
| ss_cold_5v0 | 1.1120, 1.2009, 1.2913 | 13.72, 13.72, 13.71 | 2.42 (ramp 1u vdd 2.0) | 1.2307 (ramp 1u) | none |
| ff_hot_2v0 | 1.1125, 1.2015, 1.2918 | 13.72, 13.74, 13.72 | 1.76 (ramp 1u) | 1.2419 (ramp 1m) | none |
| tt_5v0 | 1.1125, 1.2016, 1.2920 | 13.74, 13.73, 13.72 | 2.20 (ramp 1u vdd 2.0) | 1.2215 (ramp 1u) | none |
| ss_hot | 1.1123, 1.2013, 1.2915 | 13.70, 13.71, 13.70 | 2.44 (ramp 1u vdd 2.0) | 1.2083 (ramp 1u vdd 2.0) | none |
| ff_cold | 1.1123, 1.2013, 1.2917 | 13.74, 13.74, 13.74 | 1.77 (ramp 1u vdd 2.0) | 1.2654 (ramp 1u vdd 5.0) | none |
| ss_passives_low | 1.1117, 1.2007, 1.2911 | 13.73, 13.73, 13.72 | 1.92 (ramp 1u vdd 2.0) | 1.2938 (ramp 1u vdd 5.0) | none |
| ff_passives_high | 1.1133, 1.2022, 1.2925 | 13.72, 13.72, 13.72 | 2.13 (ramp 1u vdd 2.0) | 1.2385 (ramp 1m vdd 2.0) | none |

Every code reads in rising order and every ldo_start point holds ldo_startup (at most 3 us) and ldo_startup_peak (at most 1.32 V). The highest peak is 1.2938 V at ss with passives low on the 1 us ramp to 5.0 V.

## 3. Brown-out and enable

bor and enable were run on 2026-12-23 on the same design with `signoff sim runs/crossings.toml bor enable --corner ss_cold_5v0,ff_hot_2v0,tt_5v0,ss_hot,ff_cold,ss_passives_low,ff_passives_high --samples 2 -j 2`, that is, with the first two of the fixed-seed mismatch samples at each crossing. The table below gives the release and assert thresholds and the hysteresis over both samples, and enable at 3.3 V without mismatch (reset_low_ok, recovery).

| Corner | bor release (V) | bor assert (V) | bor hysteresis (mV) | enable at 3.3 V (ok, us) |
|---|---|---|---|---|
| ss_cold_5v0 | 2.275 to 2.319 | 2.093 to 2.139 | 179.7 to 181.2 | 1, 1.56 |
| ff_hot_2v0 | 2.271 to 2.316 | 2.095 to 2.141 | 175.2 to 175.8 | 1, 1.22 |
| tt_5v0 | 2.273 to 2.318 | 2.094 to 2.140 | 177.5 to 178.6 | 1, 1.42 |
| ss_hot | 2.273 to 2.319 | 2.094 to 2.140 | 178.2 to 179.0 | 1, 1.65 |
| ff_cold | 2.273 to 2.317 | 2.095 to 2.140 | 176.8 to 178.0 | 1, 1.15 |
| ss_passives_low | 2.273 to 2.317 | 2.095 to 2.140 | 176.7 to 178.2 | 1, 1.17 |
| ff_passives_high | 2.272 to 2.318 | 2.093 to 2.140 | 178.0 to 178.8 | 1, 1.61 |

Every row held except one enable sample. With mismatch sample 1 at ff_passives_high (5.0 V) enable read reset_low_ok = 0 and a recovery of 20 us with its 20 ns maximum step, and 1 and 1.26 us when the same deck was rerun with a 2 ns step, so it was a false state of the testbench. The enable testbench now runs with a 2 ns step (design failure note on the codes testbench false state).
