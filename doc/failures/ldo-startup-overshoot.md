# VOUT overshoots when power good ends the start-up drive

VOUT overshot on every start: 1.355 V at the end of a 2 us ramp to 5.0 V at tt with 10 uA, 1.416 V at ff_hot on the 1 ms ramp, 1.292 V at reset release in the chain at tt, and 1.29 V after EN rose with RESET_N already high (schematic). The start-up drive was open loop and was ended by power good, which rises near VOUT = 1.10 V. The amplifier pulled PGATE 0.6 V below the fast replica through the 200 kOhm hold, so VOUT rose at 1.7 V/us at tt and 3 V/us at ff_hot, and the power-good comparator (0.25 uA tail) answered only 0.15 to 0.2 us after its trip. VOUT was then past 1.2 V, while the Cc node stood at a replica level that did not match the load, and the amplifier's 3 uA through Rc and Cc moved it at about 0.1 V/us (a 3.6 us time constant). RESET_N followed power good, so it rose during the overshoot.

The start-up now has two phases, and reset waits for the second to finish. While power good is low, PGATE and the Cc node are held firmly at their replicas, with the amplifier kept out, so VOUT rises at the replica current alone (about 1 V/us at tt). The power-good comparator gets eight more bias units while PG is low, so it answers within tens of ns. When PG rises, a tracking phase of about 0.8 us starts. The amplifier drives PGATE through Rc, and a unity-gain follower drives the Cc node towards PGATE, which divides Cc by about 15 as the amplifier sees it. VOUT settles within 0.5 us, and the Cc node is left at the gate voltage of the actual load. bor releases RESET_N about 1 us after PG, so VOUT is inside the window at release.

The table below gives ldo_start after the change (schematic, `signoff sim` at each corner, 12 kOhm). Settle is counted from the end of the ramp.

| Corner | Ramp | Rail (V) | Peak (V) | Settle (us) |
|---|---|---|---|---|
| tt | 1 us | 2.0 | 1.233 | 2.30 |
| tt | 1 us | 3.3 | 1.259 | 1.26 |
| tt | 1 us | 5.0 | 1.299 | 0.78 |
| tt | 1 ms | 2.0, 3.3, 5.0 | 1.213 | 0 |
| ss_cold | 1 us | 2.0 | 1.234 | 2.88 |
| ss_cold | 1 us | 5.0 | 1.306 | 1.32 |
| ss_cold | 1 ms | 2.0, 5.0 | 1.226 | 0 |
| ff_hot | 1 us | 2.0 | 1.232 | 1.73 |
| ff_hot | 1 us | 5.0 | 1.305 | 0.55 |
| ff_hot | 1 ms | 2.0, 5.0 | 1.213 | 0 |

The replica current is a compromise between the two ends of the rail. A 0.15 mA replica gave 1.30 V at ff_hot and 5.0 V but settled in 3.09 us at ss_cold and 2.0 V, and 0.2 mA gave 2.58 us there but 1.31 V at ff_hot and 5.0 V, so about 0.18 mA is used. The boosted power-good tail needs more rail than before, and on the 1 ms ramp at ff_hot the start-up drive ran with PG stuck low at a 1.56 V rail, up to 1.346 V. The rail hold-off now releases later (sense pfet of W = 1 um instead of 2 um), which gives the 1 ms figures above and costs about 0.1 us at ss_cold on the 1 us ramp.
