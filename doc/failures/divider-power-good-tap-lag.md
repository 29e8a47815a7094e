# Power good rose late on a fast start with the drawn divider

With the two-phase start-up, ldo_start at tt on a 1 us ramp to 5.0 V (12 kOhm) gave a VOUT peak of 1.3235 V on the extracted divider and error amplifier, against 1.2184 V on the schematic. The waveforms showed why. In the open-loop phase VOUT rose at about 1.8 V/us, and FB_PG followed it at only 0.512 of VOUT where the string gives 0.55, because the wiring of the drawn string (about 1.3 pF in all) delays the tap by about 50 ns. Power good therefore rose with VOUT near 1.27 V instead of 1.15 V, and the pass transistor kept its start-up current for that long. On the schematic FB_PG led VOUT slightly (0.57 of VOUT), because the feed-forward capacitor on FB pulls up the tap next to it.

The fix is a second 12 x 12 um MIM capacitor (about 0.3 pF) from VOUT to FB_PG in the divider, drawn beside the one on FB. Added to the extracted netlist, 0.15 pF gave 1.2817 V and 0.3 pF gave 1.2390 V. With the capacitor drawn, `signoff sim signoff/oletagsupply.toml ldo_start --corner tt` gives a peak of 1.2377 V at 5.0 V and a settle of 2.48 us at 2.0 V (extracted divider and error amplifier, schematic pass device).

The second capacitor was first placed 1.2 um from the first, which broke the MIM-to-via3 and met4 spacing rules. Capacitors now keep the 3.5 um gap that the script uses between devices of different kinds.
