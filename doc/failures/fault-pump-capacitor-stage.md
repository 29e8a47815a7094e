# The pump-capacitor fault could not be simulated in stage 2

The planted fault of the model is a pump capacitor with its side written in the wrong unit, 2.7 um in place of 27 um. It was first written into stage 2. The rect testbench at tt had not finished after its 30 minutes, nor the model testbench after its 20 (`signoff sim signoff/oletagsupply.toml rect --corner tt` and `... model --corner tt` on a patched copy). With stage 2 barely pumping, its floor MID is pumped by stage 1 above the rail and forward-biases the well diode from MID to VRECT. The solver then takes steps below 1 ps (about 75 Newton iterations a time point against 11, in a 20 ns run of one forced-rail point) and stops with trouble at MID when the solver tolerances are relaxed. A fault that is judged only by a time-out tests nothing, so that version was not planted.

The same slip in stage 1 simulates as fast as the design. It gives an efficiency of 12.9% at tt, 14.1% at ss_cold and 8.4% at ff_hot, and the model's release time is 3.99 us at tt, 4.79 us at ss_cold and 5.08 us at ff_hot, where the loaded rail climbs only to 2.45 V. This version is planted, as two fault entries on the same patch, one on reset_time and one on rectifier_efficiency. It is caught by reset_time at ff_hot alone, by 76 ns.

The same slip in all four pump capacitors was tried as well. The rail then rises by less than a millivolt, the model finds no release at all, and signoff reads the infinite release time as no value, so it was not planted either.

Since the rectifier is drawn, the patched schematic is drawn and extracted before the testbenches run. On that extraction the model's release time is 5.590 us at tt and 5.022 us at ss_cold, so reset_time now fails at both. At ff_hot the loaded rail settles at 2.083 V, below the release threshold of 2.320 V, and the model finds no release at all (`signoff sim signoff/oletagsupply.toml model --corner tt,ss_cold,ff_hot` on a patched copy after `make layout`). The rect testbench on the same extraction gives 10.61% at tt, 13.41% at ss_cold and 6.50% at ff_hot, with the rail still falling by about 7 mV between its last two windows, so rectifier_efficiency fails at every corner.
