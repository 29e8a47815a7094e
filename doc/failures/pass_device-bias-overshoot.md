# Start-up replica current follows the bias overshoot

With the replica currents copied straight from NBIAS, VOUT peaked at 1.35 V at tt and 1.39 V at ff_hot on the 1 us rail ramp (schematic, regulator leaves with a 12 kOhm load). The bias core overshoots by up to 65 mV on NBIAS while the rail ramps, which raises a subthreshold copy about sixfold, and VOUT passed the power-good trip while the pass transistor still carried about 1 mA. The seed current is now NBIAS less a native gate-source drop across 220 kOhm, so the overshoot moves it by about 15%, and PGATE reaches its replica through 200 kOhm, so the amplifier can lift PGATE by about 0.2 V once VOUT passes 1.2 V, before power good rises.

The 200 kOhm hold was later removed. With the amplifier's tail at 3 uA it let the amplifier pull PGATE 0.6 V below the replica, which made VOUT rise at 1.7 V/us at tt, as described under VOUT overshoots when power good ends the start-up drive. PGATE is now held firmly at its replica until power good rises.
