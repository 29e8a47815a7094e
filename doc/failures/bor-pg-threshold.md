# Power-good thresholds off target

The first power-good pair was sized from a weak-inversion slope of about 33 mV per e-fold (FB_PG side 5 units, VREF side 6, 12 switched in), and it tripped at VOUT = 1.113 V rising and 1.015 V falling (scratch testbench with VOUT forced, tt, schematic). Fitting both trips gave an effective slope of about 44 mV and a systematic offset of about 4 mV, because the native pair runs in moderate inversion and the first inverter does not trip at exactly equal currents. With 10 um against 10.5 um and 15 um switched in, the same testbench gives 1.102 V and 1.027 V at tt, 1.101 V and 1.038 V at ss_cold, and 1.100 V and 1.017 V at ff_hot.
