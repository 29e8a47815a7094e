# VOUT sags below the window when the carrier returns

With the chain in regulation at 10 uA, a carrier stop of 12.5 us lets VRECT fall by 1.2 to 1.9 V. When the carrier returns, the rectifier brings the rail back to the limiter's clamp in about 0.6 us, and VOUT falls below 1.182 V for about 0.4 us, so carrier_window_low is not met at any corner. RESET_N stays high, at VOUT's level, and PG follows VRECT throughout. The figures are from `signoff sim signoff/oletagsupply.toml carrier --corner tt,ss_cold,ff_hot -j 3 --out /tmp/runs/carrier-corners2` on commit 77e06bd, with the extracted rectifier, limiter, capacitors, divider, error amplifier and pass device and the schematics of bias and bor. The waveforms come from copies of its decks run with ngspice directly, which also wrote FB, FB_PG, the Cc node, the amplifier's mirror node, UP, DN and NBIAS and gave the same figures.

The table below gives the waveform after the return at each corner. The lift of FB is FB less the divider ratio times VOUT, with the ratio taken just before the return.

| Quantity | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| VRECT at the return (V) | 3.059 | 3.491 | 2.544 |
| VRECT climb (V/us) | 2.8 | 2.3 | 3.5 |
| VRECT peak (V, at us) | 4.590 at 14.10 | 4.728 at 14.12 | 4.427 at 14.13 |
| PGATE at the return, peak (V) | 2.138, 3.793 | 2.436, 3.784 | 1.746, 3.743 |
| VRECT less PGATE before, lowest (V) | 0.921, 0.793 | 1.056, 0.944 | 0.798, 0.669 |
| Largest lift of FB (mV) | 36.1 | 30.3 | 39.3 |
| Lowest VOUT (V, at us) | 1.1758 at 14.27 | 1.1774 at 14.33 | 1.1740 at 14.23 |
| VOUT below 1.182 V (us) | 14.06 to 14.49 | 14.13 to 14.55 | 14.00 to 14.44 |
| VOUT at 15.5 us (V) | 1.2049 | 1.2015 | 1.2095 |
| Lowest PG after the cut (V) | 3.059 | 3.491 | 2.544 |

## Cause

While the rail climbs, FB stands 30 to 39 mV above the divided VOUT, and FB_PG by about as much. The amplifier answers the high FB by raising PGATE faster than the rail, so the source-gate voltage of the pass transistor falls by 0.11 to 0.13 V and VOUT sags. UP and DN stay low. Once the rail levels off, the lift decays within about 0.4 us and the loop brings VOUT back. This is the lift of the drawn divider's string and selector nodes with the rail that the release delay of bor waits out during start-up (design failure note on the fast follower), here on a rail that climbs at 2.3 to 3.5 V/us back to the clamp (design review, RD-3). In the gap the falling rail pulls FB 6 to 9 mV low in the same way, which gives the highest VOUT of 1.2078 to 1.2083 V 0.6 to 0.7 us after the cut at tt and ss_cold. At ff_hot VOUT is highest at the end of the run (1.2095 V).

## Fix

None yet. The circuit is unchanged, and carrier_window_low stays an own row that is not met. A smaller lift of the divider with the rail would reduce the sag, and was not tried against this testbench.
