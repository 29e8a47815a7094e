# bor sample that never started its regulator

At ss_cold sample 7 of the bor testbench VOUT stayed near 0 V for the whole rail sweep, so RESET_N never rose and the reset rows had no value. The deck used a 500 ns maximum step. The same sample with a 100 ns or 10 ns step starts its regulator at about 30 us, at 1.43 V of rail, and regulates at 1.201 V from 40 us on, so the stuck state was a false solution of the coarse step and not a start-up fault. The testbench now uses a 50 ns maximum step, and all 20 samples at ss_cold then release between 2.277 and 2.313 V and assert between 2.094 and 2.133 V (`signoff sim signoff/oletagsupply.toml bor --corner ss_cold --samples 20`, schematic). Each sample takes about 19 s of CPU instead of about 5 s.

To shorten the sign-off run the step was later set to 100 ns. All 60 samples then read their release, assertion and hysteresis within 0.64, 0.29 and 0.53 mV of the 50 ns step of the clean-clone run of commit b59a188, in 20 to 33 s each against about 73 s (`signoff sim signoff/oletagsupply.toml bor --corner tt,ss_cold,ff_hot`, extracted core). Gear's method at 200 ns read ss_cold sample 7 within 0.3 mV, but at tt sample 9 VOUT followed the rail 54 mV below it from 40 us on and RESET_N rose only at 3.297 V, a false state, so it was not kept.
