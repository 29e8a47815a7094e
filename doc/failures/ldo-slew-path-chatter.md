# Large-signal paths of the regulator chattered or answered late

The regulator's large-signal path was built in steps, each run with `signoff sim signoff/oletagsupply.toml ldo_sequence` on the schematic at 1 uA (start on a 1 us ramp to 3.3 and 5.0 V, 30 us) and on the 1 to 99 uA step at 2.3 V and ss_cold. Four forms failed before the one that stands (error comparators, a Cc slew drive on undershoots and an output sink, section 2).

## 1. Attempts

The table below gives each form, what the waveforms showed and the cause.

| Form | Seen in the waveforms | Cause |
|---|---|---|
| Replica-pair currents above 0.65 of its tail mirrored up by 100 to 200 onto PGATE | On the step at ss_cold PGATE moved only 0.26 V in 1 us and VOUT was back in the window 8 us after the step | The mirror gates sit at VSS until the error is large, and a few tens of nA take microseconds to charge 65 fF to a threshold |
| The same comparison switching 4 uA down and 5 uA up onto PGATE | VOUT peaked at 1.557 to 1.622 V on the start at ff_hot | Power good trips with FB still 50 mV low, and the pull-down drove the pass transistor fully on, so the pull-down was then held off until tracking ends |
| The switched currents moved to the Cc node, both trip points near 10 mV | VOUT oscillated by 30 to 40 mV with a period of 4.5 us at tt and ff_hot, UP and DN firing in turn | The light-load output answers in microseconds, so a bang-bang drive with a band narrower than that delay limit-cycles |
| UP at 10 mV and DN at 20 mV, ratio set against a fixed reference of 0.65 of the tail | At ff_hot and 5.0 V DN stayed high in regulation and VOUT settled at 1.165 V | Channel-length modulation of the copies against their diodes moved the trip points with the rail |

## 2. Fix

The comparators compare the two sides of the replica pair with each other through matched pfet copies (UP at 1.5 times, DN at 1.7 times), so that the trip points, taken where UP or DN reaches the 0.8 V that opens its switch, stay within 9.4 to 13.2 mV (UP) and 14.4 to 17.4 mV (DN) at 2.0 and 5.0 V at tt, ss_cold and ff_hot (a DC sweep of FB on the amplifier and bias alone, schematic, outside signoff). The nanoamp side currents were 1 to 2 us late in letting DN fall after FB had been far below VREF through the start (seen on `enable` and `ldo_start` at 2.0 V, tt, where DN pulled the Cc node down after tracking and VOUT rose to 1.27 V), so DN is now held low while the start phase and tracking run. DN drives 4 uA onto the Cc node and never PGATE. UP only clamps VOUT through the output sink, which acts on the 200 pF output at once and so does not limit-cycle with the band it has.

A UP trip at 1.25 times (4.8 to 6.8 mV) left UP at 0.37 V in regulation at ff_hot, 5.0 V and 1 uA, because the main pair settles about 1.5 mV high there. The clamp then added a second loop through the nanoamp comparator, and the loop testbench gave 10.7 degrees of phase margin with the crossover at 361 kHz (`signoff sim signoff/oletagsupply.toml loop`, extracted core). The same run gave 55.6 degrees at tt and 5.0 V with the crossover at 122 kHz while the output sink's sense copy was 1/20 of the pass transistor, and 64.9 degrees at 89.8 kHz with the copy at 1/5, which moves the sink's threshold from about 1 uA to 0.25 uA. Which of the sink and the clamp raised the crossover at tt was not separated. With the copy at 1/5 and UP at 1.4 and 1.5 times, ff_hot at 1 uA and 5.0 V gave 52.6 and 57.5 degrees, and tt 65.1 and 65.2 degrees. The design keeps 1.5 times.

The replica pair was later replaced by copies of the main pair's mirror current weighed against shares of its tail, because under mismatch its DN trip reached the regulation point (design failure note on the DN comparator trip at the regulation point).
