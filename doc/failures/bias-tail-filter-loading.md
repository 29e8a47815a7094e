# Bias current sags while the tail filter charges

On the 1 us rail ramp at ss_cold the bias current reached 80% of its final value only 2.41 us after the ramp (bias_start, schematic), against 2 us. The bias cell alone on the same ramp settles in 0.13 us. In the chain, the error amplifier's tail filter (1 MOhm into five unit gates) charged from NBIAS after the start-up kick and drew up to 0.17 uA from it, as much as the bias current itself. On the core's own diode node that draw pulled the whole loop down to 76% of the final current, and the loop near its operating point recovers with a time constant of about 0.6 us. The current had come back to 91% when power good rose, 2.3 us after the ramp, and the pass device's seed follower turned off at that edge and pulled NBIAS down 6.6 mV through its gate-source capacitance, to 79.5%. The loads now sit on a third branch (a copy of the mirror pfet into its own unit diode), so a draw on NBIAS no longer disturbs the core. The start-up leg watches that output, so the kick lasts until the output and its loads are charged, and the capacitor on NBIAS was raised from 0.8 to 1.6 pF, which holds the power-good dip near a tenth. bias_start then gives 0.33 us at ss_cold and 0 us at tt and ff_hot on the 1 us ramp, 0 us on the 1 ms ramp, 0 us at ss_cold with 5.0 V and 0.075 us at ff_hot with 2.0 V (schematic). The third branch adds about 0.22 uA to the quiescent current at tt.
