# Extracted core overshoots on a fast ramp to 5.0 V

With all three core cells drawn and extracted, ldo_start at tt on the 1 us ramp to 5.0 V peaked at 1.3382 V and settled in 1.34 us, against 1.2182 V and 0.48 us on the schematic, so the project's own row ldo_start_peak_rails (at most 1.32 V) is missed. The 1 us ramp to 3.3 V peaked at 1.2937 V against 1.2134 V, inside the specification's 1.32 V. The 1 ms ramps stay within 17 mV of the schematic.

Two runs of the same points, each with part of the core on its schematic, show where the rise comes from. The table below gives them (ldo_start at tt, 1 us ramp, 12 kOhm).

| Extracted cells | Peak at 3.3 V (V) | Peak at 5.0 V (V) |
|---|---|---|
| none | 1.2134 | 1.2182 |
| pass_device | 1.2150 | 1.2229 |
| divider, error_amp | 1.2832 | 1.3197 |
| divider, error_amp, pass_device | 1.2937 | 1.3382 |

The wiring of the divider and the error amplifier causes most of the overshoot, and the pass device's own wiring adds 11 to 18 mV on top of it. The cause inside the divider is the late power-good trip described in the design failure note on the power-good tap, and the second feed-forward capacitor of that note is the fix. With it and the hysteresis of the rail hold-off, ldo_start on the three drawn cells peaks at 1.2215 V at tt on the 1 us ramp to 5.0 V and at most 1.2436 V at any point of tt, ss_cold and ff_hot (`signoff sim signoff/oletagsupply.toml ldo_start --corner tt,ss_cold,ff_hot`).
