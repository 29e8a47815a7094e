# Release window in bor kicked VOUT and restarted its own delay

The light-load rows (light_load_release, enable_light_release, power_up_release, sag_release, steady_load_window, falling_rail_window) fail because RESET_N rises one fixed delay after power good, whatever VOUT does. A release window was therefore tried in bor: two comparators of FB against VREF, each with a 15% width ratio in its pair, hold the release delay while VOUT is outside about 1.186 to 1.214 V, so that RESET_N rises only after VOUT has stayed inside for the whole delay. The window needs an FB port on bor and on ldo. It was taken out again before the release; the repository keeps no branch of it.

## 1. What it did

On the extracted core (`signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ss_cold,ff_hot`, with the light-load cases run for 40 to 70 us) every release found VOUT inside 1.182 to 1.218 V, from 1.1859 to 1.2171 V over the release points that ended in that run, including the 1 uA starts that release at 1.0904 to 1.2360 V without it. The light-load start then releases late, at up to 28.8 us at ss_cold, 5.0 V and 1 uA, because the loop takes that long to settle inside the window. At ff_hot VOUT still drifted out of the window after some releases, for up to 4.3 us at 2.5 V and 1 uA.

## 2. Failures

Each form below was run with the ldo_sequence testbench, with single decks of its runs with the bor subcircuit replaced, and with scratch decks of bor and bias alone that sweep or step FB (schematic).

| Form | Seen in the waveforms | Cause |
|---|---|---|
| Pairs on FB, 3 um restoring inverters, tails of two bias units switched off by NOTOK | The low trip reached 8.1 mV below VREF at ff_hot and 5.0 V, and both trips moved 1.5 mV with the rail | The inverters switched with the output near 1 V while the diode side sat near the rail, so channel-length modulation gave a rail-dependent offset |
| The same with weak-nfet inverters | FB fell by 25 mV within 20 ns of every release and VOUT rose to 1.225 V at 100 uA | Turning the tails off drained the pair's channel charge from FB |
| Tails of a fifth of a bias unit, always on | No release within 8 us at 100 uA | 25 nA a side charges the output nodes in microseconds |
| FB taken through an nfet switch, two-unit tails | The model testbench's release_us reached 6.15 us at ss_cold (reset_time missed) | At balance only a few percent of the tail charges an output that swings over most of the rail |
| Eight-unit tails, outputs on the side that turns off, held low after the release | 42.9 uA of quiescent current at tt (iq testbench) | The native pairs conduct with their tails off, from the diode side into the held output |
| Outputs held at the rail after the release, window gated by NOTOK's inverse | At 100 uA the delay restarted every 1 to 2 us and RESET_N never rose | The window stayed in while NOTOK fell, and the disturbance of that fall flipped a comparator |
| Outputs held low with the mirrors' sources cut, window gated by PGD, 0.08 pF delay | Releases in the window and 7.777 uA of quiescent current, but FB still fell 16 mV at the release at ff_hot, 5.0 V and 100 uA, and VOUT rose to 1.230 V | Cutting the mirrors' sources at OKH swings the diode node while the switch on FB is still closed |
| Any form with the 0.16 pF delay | The chain at ss_cold released after 5.23 us, beyond the 5 us of chain_release | The window adds the loop's settling to the delay |

## 3. What remains

A release window needs its pair to be isolated from FB before anything in it switches, with one signal that orders the switch, the tails and the mirrors, and a delay short enough that the chain still releases within 5 us at ss_cold. Its rows then need every ldo_sequence case run at each corner before the design is changed, which took about 60 CPU-minutes a corner with the longer light-load cases.

## 4. A window taken from the replica comparator

A second window was then built from the replica pair that already drives UP and DN, so that nothing new is switched on FB. Copies of the replica's two sides, four pfet units against five nfet units, gave HI and LO, and their NOR, WIN, held the release delay in bor while VOUT was outside. The copies were switched off by a signal from bor once RESET_N had risen, so they cost no quiescent current in regulation. Each form was run with `signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt` on the extracted core (at 1 and 100 uA, 3.3 and 5.0 V) and with the model testbench, and the trip points with a DC sweep of FB on the amplifier and bias alone (schematic, outside signoff). None of the forms was kept; the cells are as before.

| Form | Seen | Cause |
|---|---|---|
| One copy of each side | Every release inside the window, 1.1996 to 1.2171 V, but releases 6 to 14 us after power good even at 100 uA, and the model's release_us 5.41 us at tt and 6.30 us at ss_cold (reset_time missed) | WIN rose about 2.4 us after VOUT entered the window: the copies move their outputs with a few nA near the trip |
| Copies four and five times as wide (w=2 and w=2.5 um against the replica's 0.5 um), switched off after the release | Releases 1.1955 to 1.2005 V at tt and the model's release_us 3.767, 4.623 and 3.178 us at tt, ss_cold and ff_hot, but at 1 uA VOUT left the window after the release for 7.4 us (3.3 V) and 9.4 us (5.0 V); with UP also held low while WIN was high, a release at 1.2205 V at 1 uA and 3.3 V | In the DC sweep neither HI nor LO tripped within 20 mV of balance at FB: at these widths current does not scale with width, so the copies' ratio was not 1.25. The releases inside the window came from the outputs' lag, not from the trip |
| Four and five copies of the replica's own unit devices, with UP also as four unit pairs | HI, LO and UP stayed near the rail until 3.5 to 7.5 us into the start, and RESET_N rose at 9.44 us with VOUT at 1.2389 V | The copies' gates add 18 to 36 um2 to the replica's diode nodes, which carry 2 to 25 nA, so those nodes settle in microseconds after the rail ramp |
| Unit copies, DC only | Trips at 10 to 11 mV either side of balance at FB, 20 to 22 mV at VOUT, beyond the 18 mV of the window | In weak inversion the trip is n Ut ln(ratio), and n of the native pair is about 1.8 |
| One pfet copy 4.3 or 4.4 um long against the diode's 4 um, DC only | Trips from 3.0 mV (ss, -20 C, 5.0 V) to 10.5 mV (ff, 70 C, 5.0 V) at FB with 4.4 um | The trip moves with temperature through Ut and with the copies' drain voltage at a 5 V rail, by more than the window allows |

What remains is a comparison whose trip does not scale with n Ut and with the rail, such as a pair with a deliberate offset set by a current in a resistor, sized to the 9 mV at FB that the window allows and fast at the tail current that the quiescent budget leaves (7.78 uA of 8 uA at tt). The UP comparator's own lag, found with these runs, is described in the design failure note on the light-load release (section on UP after the start overshoot).
