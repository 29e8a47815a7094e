# Stage 2 C_aux returned to VSS does not fail the rect testbench

The planted fault that returns both stage 2 C_aux capacitors to VSS gives 37.14% at tt, 38.65% at ss_cold and 32.75% at ff_hot in the rect testbench (schematic, patched copy of the project), so the 25% row still passes. Without their RF swing the stage 2 main pfet gates sit at the rail, and each main pfet then conducts as a diode-connected device with its drain as source, which costs about one threshold in stage 2 only. At +7 dBm the limiter clamps the rail, and the rectifier has enough excess (4.71 V into 10 kOhm at tt without the limiter) to hide that loss. The design was not changed, and the fault needs a target that the rect figure cannot absorb. Since the rectifier is drawn, the fault is drawn from the patched schematic and simulated from its extraction, and the rect testbench gives 37.89% at tt, 40.12% at ss_cold and 34.06% at ff_hot (`signoff sim signoff/oletagsupply.toml rect --corner tt,ss_cold,ff_hot` on a patched copy after `make layout`), so it still passes.
