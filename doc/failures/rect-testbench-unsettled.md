# The rect testbench judged an unsettled rail

The rect testbench precharged VRECT to 4.36 V, near the settled rail at tt, ran 330 ns and averaged the last 55 ns. At ss_cold the rail was still rising by 11.6 mV per window and at ff_hot falling by 5.6 mV, so the efficiency figure was read before the rail had settled. With a rectifier whose stage 1 pump capacitors were a hundredth of their size, the rail fell by about 100 mV per window from the precharge, and the testbench read 28.2% at tt, 29.9% at ss_cold and 25.8% at ff_hot. That rectifier settles at 12.9%, 14.1% and 8.4%.

The rail's time constant is C_store against the rectifier's output resistance and the load, 0.6 to 0.8 us as estimated from the slopes of the model's rectifier currents. The run now lasts 2.5 us and averages the last 100 ns, and the drift between the last two windows is below 0.14 mV at every corner. The efficiency reads 39.01% at tt, 41.15% at ss_cold and 35.70% at ff_hot (`signoff sim signoff/oletagsupply.toml rect --corner C`, schematic), against 38.93%, 39.93% and 35.86% from the short run. The run costs about 2 CPU minutes a corner.
