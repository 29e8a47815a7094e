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

## 1. Rail, rectifier and bias

Run on 2026-12-23 with `signoff sim runs/crossings.toml rect limit field_on bias_start --corner ss_cold_5v0,ff_hot_2v0,tt_5v0,ss_hot,ff_cold,ss_passives_low,ff_passives_high -j 3`. Every row held. The table below gives the figures.

| Corner | rect efficiency (%) | rect VRECT (V) | limit VRECT max (V) | field_on VRECT max (V) | bias_start settle, 1 us ramp (us) |
|---|---|---|---|---|---|
| ss_cold_5v0 | 39.93 | 4.423 | 4.777 | 4.723 | 0.00 |
| ff_hot_2v0 | 35.87 | 4.192 | 4.719 | 4.376 | 0.11 |
| tt_5v0 | 38.93 | 4.368 | 4.751 | 4.559 | 0.00 |
| ss_hot | 37.63 | 4.294 | 4.759 | 4.515 | 0.35 |
| ff_cold | 39.10 | 4.377 | 4.732 | 4.567 | 0.00 |
| ss_passives_low | 40.65 | 4.463 | 4.869 | 4.897 | 0.37 |
| ff_passives_high | 33.22 | 4.035 | 4.697 | 4.189 | 0.00 |
