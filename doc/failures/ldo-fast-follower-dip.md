# The faster tracking follower released reset in a dip at ff_hot

The tracking follower was made four times stronger (48 uA tail, pair of 32 um, mirror of 16 um) to settle the light-load start faster. In the whole sign-off run on the extracted core the chain at ff_hot then rose to 1.254 V at 1.4 us, fell to 1.087 V at 1.85 us while the pass transistor was off at 100 uA, and RESET_N rose in that dip with VOUT at 1.086 V, so chain_release_window failed (`signoff run signoff/oletagsupply.toml`, chain at ff_hot). VOUT then rose to 1.228 V at 3 us before it settled at 1.207 V.

## 1. Cause

A copy of the chain deck at ff_hot was run with ngspice directly for 4 us (extracted core, follower at its first size), saving PG, PGD, RTIM, PGATE, NBIAS, FB, FB_PG, the Cc node and READY as well. It gave the same VOUT and RESET_N as the sign-off run. The copy was not kept. The events are listed in the table below.

| Time (us) | Event |
|---|---|
| 1.28 | PG rises with VOUT at 1.16 V and VRECT at 3.38 V, RTIM starts to fall from the rail |
| 1.40 | VOUT peaks at 1.238 V |
| 1.4 to 2.1 | VRECT climbs to 4.33 V at up to 1.7 V/us, because C_out no longer takes the rectifier's current |
| 1.80 | PGD rises with RTIM at 2.36 V and VRECT at 4.10 V |
| 1.84 | RESET_N rises with VOUT at 1.13 V |
| 1.85 to 1.90 | VOUT reaches its lowest point, 1.127 V |
| 1.97 | READY ends tracking |
| 2.45 | VOUT is back above 1.182 V |

The dip comes from the rail. While VRECT climbs, FB stands 27 to 37 mV above VOUT / 2 (0.630 V with VOUT at 1.190 V at 1.6 us) and FB_PG is lifted by the same amount, so the loop regulates VOUT about 70 mV low. The source-gate voltage of the pass transistor stays at 0.86 to 0.88 V against the 0.93 V that 100 uA needs, and VOUT falls until the rail levels off. NBIAS holds at 0.71 V throughout. The lift is in the drawn divider. With VOUT held at 0 V and the rail ramped at 5 V/us, FB rises to 0.121 V on the extracted divider and to 0.037 V on the schematic at ff_hot (local testbench with the divider alone). Without the extracted capacitors from string and selector nodes to VRECT, the TRIM pins and their complements, it is 0.037 V again. The layout treats these nets as quiet, but they move with the rail during the start.

The release delay shrank while the rail climbed. RTIM is held at the rail until PG and then discharged by one bias unit at 1.85 V/us, and its inverter trips when RTIM is about 1.74 V below the rail. The rail rose by 0.72 V in the delay, so PGD followed PG after 0.55 us, against 0.94 us on a steady rail.

The whole sign-off run shows the same dip at tt (1.122 V at 2.2 us) and at ss_cold (1.126 V at 2.6 us), but there PGD followed PG after 0.95 us and 1.51 us, when VOUT was back at 1.190 V and 1.198 V (delays from the rail-replay testbench of Section 2 and from a second copy of the chain deck at ss_cold). When READY rises, the replicas stop drawing about 0.15 mA and the rail steps up again. At ss_cold this gives a second sag to 1.185 V at 3.8 us (READY at 3.55 us, rail from 4.57 to 4.68 V), and at tt one to 1.187 V at 2.9 us.

## 2. Attempts

Each attempt and its figures are listed in the table below. VOUT at release is chain.vout_at_release_v (limit 1.182 to 1.218 V), taken from the chain testbench on the extracted core with `signoff run signoff/oletagsupply.toml` (attempt 1) or `signoff sim signoff/oletagsupply.toml chain --corner C --out build/DIR -j 1` at each corner (attempt 2).

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Follower back at its first size (12 uA tail, pair of 8 um, mirror of 4 um) | 1.1896 V at 2.50 us | 1.1978 V at 3.41 us | 1.1277 V at 1.84 us |
| 2 | Release delay from an RC discharge to an nfet threshold | 1.2055 V at 3.52 us | 1.1975 V at 4.24 us | 1.1965 V at 2.84 us |

Attempt 1 did not remove the dip (1.129 V at 1.9 us), and RESET_N still rose in it.

Attempt 2 changes only bor. RTIM is still held at the rail while PG or EN is low, but it is discharged through a 4.9 MOhm res_xhigh_po (w = 0.69 um, l = 1700 um) into the 0.22 pF instead of a bias unit. The inverter now has a strong nfet (1 / 0.5) and a weak pfet (0.42 / 8), so it trips near an nfet threshold (0.80 V at ff_hot, 0.92 V at tt and 1.03 V at ss_cold). The delay is RC ln(VRECT / Vtrip) with VRECT taken at the rise of PG, so a rail that climbs after PG no longer shortens it. The higher resistor and capacitor at ss_cold are partly offset by the higher threshold. Nothing flows in regulation, because RTIM is at VSS and the inverter input is low. The resistor length was chosen on a rail-replay testbench that forces VRECT to the rail waveform of each corner's chain run and leaves the rectifier out (not kept). It reproduced the chain's release within 10 ns and 1 mV for the unchanged design. There 1587 um gave 1.1961 V at ff_hot and 1.1939 V at ss_cold, where release came during the recovery from the second sag, and 1700 um gave 1.1974 V and 1.1970 V. A shorter delay cannot place the release at ss_cold before that sag and still clear the dip at ff_hot, because the RC delay at ss_cold is 1.5 times that at ff_hot.

After release VOUT stays between 1.2029 and 1.2077 V at tt, 1.1975 and 1.2024 V at ss_cold and 1.1965 and 1.2006 V at ff_hot. The release at ss_cold moves from 3.41 to 4.24 us, inside the 5 us of chain_release.

The rows that the change can reach were run again with attempt 2. Their figures are given in the table below, from the same chain runs and from `signoff sim signoff/oletagsupply.toml bor enable iq --out build/DIR -j 1` (bor with its 20 mismatch samples at each corner, extracted core).

| Row | Figure | Worst (where) |
|---|---|---|
| chain_release | chain.release_us | 4.242 us (ss_cold) |
| chain_reset_clean | chain.reset_falls | 0 at every corner |
| main, main_typical | chain.vout_v | 1.2016 V (ss_cold), 1.2005 V (ff_hot), 1.2031 V (tt) |
| reset_release | bor.release_v | 2.2719 V (ff_hot sample 10) to 2.3332 V (ss_cold sample 20) |
| reset_assert | bor.assert_v | 2.0955 V (ss_cold sample 19) |
| reset_hysteresis | bor.hysteresis_mv | 173.3 mV (ff_hot sample 9) |
| enable_reset | enable.reset_low_ok | 1 at every corner |
| enable_recovery | enable.recover_us | 1.56 us (ss_cold) |
| quiescent_current | iq.iq_ua | 7.539 uA (tt) |

The bor samples moved by up to 17 mV in either direction against the earlier run, because the added and resized devices change the mismatch draws. Without mismatch the bor testbench at ff_hot gives 2.3005 V and 2.1240 V before the change and 2.3004 V and 2.1241 V after it (deck of sample 10 with mismatch off, run with ngspice directly). The dip itself remains at every corner. It would be removed by keeping the divider's string and selector wiring away from the VRECT and TRIM tracks, which was not tried.
