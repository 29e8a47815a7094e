# Rectifier efficiency against input power at tt

Made by `make rect-power CORNER=tt` (tools/rect_power.py) on 2026-12-23 15:23 UTC, schematic netlists.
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
|  -2.00 |  0.631 | 1.4807 |  34.75 | +0.045 |  +0.07 |  5 |
|  -1.00 |  0.794 | 1.7416 |  38.19 | -0.054 |  -0.44 |  2 |
|  +0.00 |  1.000 | 2.0272 |  41.09 | +0.044 |  +0.61 |  2 |
|  +1.00 |  1.259 | 2.3374 |  43.40 | -0.013 |  -0.09 |  2 |
|  +2.00 |  1.585 | 2.6719 |  45.04 | -0.072 |  -0.71 |  2 |
|  +3.00 |  1.995 | 3.0127 |  45.49 | +0.054 |  +0.93 |  3 |
|  +4.00 |  2.512 | 3.4315 |  46.88 | +0.004 |  -0.03 |  2 |
|  +5.00 |  3.162 | 3.8368 |  46.55 | +0.028 |  +0.42 |  3 |
|  +6.00 |  3.981 | 4.2109 |  44.54 | -0.022 |  -0.77 |  3 |
|  +6.90 |  4.900 | 4.3718 |  39.01 | +0.003 |  +0.46 |  1 |
|  +7.00 |  5.012 | 4.3836 |  38.34 | -0.035 |  -0.45 |  2 |
|  +8.00 |  6.310 | 4.4738 |  31.72 | +0.001 |  +0.09 |  1 |
|  +9.00 |  7.943 | 4.5375 |  25.92 | -0.017 |  -0.03 |  1 |
| +10.00 | 10.000 | 4.5917 |  21.08 | +0.003 |  -0.03 |  1 |
