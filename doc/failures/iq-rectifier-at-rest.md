# Rectifier left out of the quiescent current

The iq testbench ran without the rectifier, because with RFP and RFN held at VSS or on bare 25 Ohm its isolated stage node stalled forced-rail transients, so the 7.26 uA at tt left out the rectifier's reverse leakage. The testbench now places the rectifier behind the rf_drive subcircuit with its field delayed by 1 s, so RFP and RFN rest on the source resistors and the matching inductor for the whole run. The run then takes 7 s of CPU at tt. A zero-volt source in the rectifier's rail reads its leakage alone, 0.027 nA at tt and 3.3 V, against 7.47 uA for the whole chain (iq testbench, schematic). Outside the testbench the same deck gave 0.17 nA at ff_hot and 0.006 nA at ss_cold, the latter after 170 s of CPU. The pfet n-well junctions of the rectifier are not in the schematic, so their leakage is not in these figures.
