# The model read the release threshold at the start of its ramp

The reset testbench of the model ramps VRECT from 0 to 1.9 V in 0.5 us and then slowly to 2.7 V, and reads the release threshold where OK_RAIL rises through half the rail. The first version took the first such crossing, which came at 0.27 us and 1.03 V. While the rail is below about 1.5 V the comparator has no bias and OK_RAIL follows the rail up through its inverters. The threshold read was 1.03 V at tt, and the rail's charge time to it came out at 0.20 us against 0.49 us to the true threshold.

The threshold is now the last rise of OK_RAIL on the slow climb from 1.9 to 2.7 V, and the testbench fails when OK_RAIL is already high at 1.9 V. It reads 2.324 V at tt, 2.328 V at ss_cold and 2.320 V at ff_hot (`signoff sim signoff/oletagsupply.toml model --corner C`, extracted core), against 2.272 to 2.333 V from the bor testbench over its samples.
