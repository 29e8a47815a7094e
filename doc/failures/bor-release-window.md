# Release window in bor kicked VOUT and restarted its own delay

The light-load rows (light_load_release, enable_light_release, power_up_release, sag_release, steady_load_window, falling_rail_window) fail because RESET_N rises one fixed delay after power good, whatever VOUT does. A release window was therefore tried in bor: two comparators of FB against VREF, each with a 15% width ratio in its pair, hold the release delay while VOUT is outside about 1.186 to 1.214 V, so that RESET_N rises only after VOUT has stayed inside for the whole delay. The window needs an FB port on bor and on ldo. It was taken out again before the release, and the design stands on the branch release-window of the project's repository.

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
