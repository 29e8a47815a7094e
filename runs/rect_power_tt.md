# Rectifier efficiency against input power at tt

Made by `make rect-power CORNER=tt` (tools/rect_power.py) on 2026-12-24 08:05 UTC, extracted rectifier
(capacitance only, from `signoff extract signoff/rectifier.toml rectifier`), schematic limiter.
The rectifier, limiter and C_store drive 10 kOhm from the RF source and matching inductor of the RF
testbenches, with the amplitude of the two sources set for each available power. The +6.90 dBm row is
the default amplitude of 0.7 V. Efficiency is the DC power into 10 kOhm over the available power, with
VRECT the mean over the last 55 ns of the run, as in the rect testbench. Each run lasts 1100 ns
with a 20 ps step. A point is run again, from a rail extrapolated from its last run, until VRECT
moves by at most 0.2 mV between the last two 55 ns windows (drift) and by at most 1.0 mV
over the second half of the run (late). A point still moving after 3 runs gets up to 2 runs
of 4400 ns. No point lay more than 3 points from the mean of its neighbours.

| power dBm | power mW | VRECT V | efficiency % | drift mV | late mV | runs |
|---:|---:|---:|---:|---:|---:|---:|
|  -2.00 |  0.631 | 1.4267 |  32.26 | +0.014 |  +0.07 |  2 |
|  -1.00 |  0.794 | 1.6846 |  35.73 | -0.016 |  -0.18 |  2 |
|  +0.00 |  1.000 | 1.9637 |  38.56 | -0.017 |  -0.17 |  2 |
|  +1.00 |  1.259 | 2.2713 |  40.98 | -0.000 |  +0.00 |  2 |
|  +2.00 |  1.585 | 2.6101 |  42.99 | -0.011 |  -0.12 |  2 |
|  +3.00 |  1.995 | 2.9831 |  44.60 | -0.013 |  -0.15 |  2 |
|  +4.00 |  2.512 | 3.3911 |  45.78 | -0.022 |  -0.25 |  2 |
|  +5.00 |  3.162 | 3.8273 |  46.32 | +0.004 |  +0.04 |  3 |
|  +6.00 |  3.981 | 4.2082 |  44.48 | +0.005 |  +0.06 |  3 |
|  +6.90 |  4.900 | 4.3733 |  39.03 | +0.005 |  +0.55 |  1 |
|  +7.00 |  5.012 | 4.3850 |  38.37 | -0.005 |  -0.42 |  2 |
|  +8.00 |  6.310 | 4.4753 |  31.74 | -0.002 |  -0.00 |  1 |
|  +9.00 |  7.943 | 4.5399 |  25.95 | -0.003 |  -0.00 |  1 |
| +10.00 | 10.000 | 4.5939 |  21.10 | -0.003 |  -0.00 |  1 |
