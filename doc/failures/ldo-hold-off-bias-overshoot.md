# The rail hold-off toggled on the bias overshoot at ss_cold and 2.0 V

With the drawn pass device and the faster tracking follower, ldo_start at ss_cold on a 1 us ramp to 2.0 V settled in 3.23 us against the 3 us of ldo_startup (extracted core, `signoff sim runs/crossings.toml ldo_start --corner ss_cold_5v0`, the point at 2.0 V, which is the ss_cold corner). The waveforms showed LOW rising again from 1.6 to 2.1 us, just after the start had begun. LOW compares a pfet copy of the sense diode with a native pull-down, and at a 2.0 V rail and ss_cold it sits only just below its trip. NBIAS overshoots to 0.91 V on the ramp (0.85 V settled), the sense current rises with it, and LOW went high, so the start-up drive stopped for 0.6 us and PGATE returned to the rail.

A second native pull-down, switched in by LOW_N once LOW has fallen, now doubles the pull-down and gives the hold-off hysteresis. ldo_start then settled in 2.65 us at ss_cold and 2.0 V with the faster follower, and in 2.42 us once the follower was back at its first size, when every ldo_start point at tt, ss_cold and ff_hot met its rows with a largest peak of 1.2436 V (tt, 1 us ramp to 3.3 V), from `signoff sim signoff/oletagsupply.toml ldo_start --corner tt,ss_cold,ff_hot` on the extracted core.
