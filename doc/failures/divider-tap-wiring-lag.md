# Wiring of the drawn divider taps delayed FB and cost phase margin

The first drawn divider placed every device centred on one line, with the tall string pieces setting the height, and the selector tree to the right of the string with all nfets before all pfets. Once extracted, each tap node carried 70 to 100 fF and each selector node about 100 fF, mostly long met1 straps of the short transistors running in parallel up to the channel and met2 tracks of about 250 um. The tap nodes sit about 200 kOhm into the 800 kOhm string, so FB and FB_PG lagged VOUT by a few tenths of a microsecond. In ldo_start at tt on the 1 us ramp VOUT peaked at 1.600 V and settled in 3.63 us, against 1.2635 V and 2.14 us on the schematic, because power good rose late and the start-up pull-down stayed on.

Three layout changes were made, each checked with ldo_start at tt on the 1 us ramp (extracted divider and error_amp):

| Attempt | Change | VOUT peak (V) | Settle (us) |
|---|---|---|---|
| 1 | Device tops in line below the channel, tracks of moving nets nearest the devices | 1.4008 | 2.37 |
| 2 | Leaves and first selector levels placed on both sides of the tap units | 1.3633 | 2.23 |
| 3 | Feed-forward MIM capacitor of 12 x 12 um from VOUT to FB in the divider | 1.2933 | 2.25 |

After attempt 2 the taps still carried 15 to 30 fF each to quiet nets, and the loop testbench on the extracted core gave 35.9 degrees of phase margin at tt (100 uA, 5.0 V) and 31.8 degrees at ss_cold, against 60.4 degrees on the schematic at tt. The capacitor was sized by adding it to the extracted netlist at 8, 10, 12 and 14 um: 12 um brings every point of the three corners to at least 57.3 degrees (ff_hot, 2.0 V, 1 uA, where it acts little). It is part of the divider schematic and layout, so both simulate it.
