# VOUT overshoots when power good ends the start-up drive

VOUT overshot on every start: 1.355 V at the end of a 2 us ramp to 5.0 V at tt with 10 uA, 1.416 V at ff_hot on the 1 ms ramp, 1.292 V at reset release in the chain at tt, and 1.29 V after EN rose with RESET_N already high (schematic). The start-up drive was open loop and was ended by power good, which rises near VOUT = 1.10 V. The amplifier pulled PGATE 0.6 V below the fast replica through the 200 kOhm hold, so VOUT rose at 1.7 V/us at tt and 3 V/us at ff_hot, and the power-good comparator (0.25 uA tail) answered only 0.15 to 0.2 us after its trip. VOUT was then past 1.2 V, while the Cc node stood at a replica level that did not match the load, and the amplifier's 3 uA through Rc and Cc moved it at about 0.1 V/us (a 3.6 us time constant). RESET_N followed power good, so it rose during the overshoot.

The start-up now has two phases, and reset waits for the second to finish. While power good is low, PGATE and the Cc node are held firmly at their replicas, with the amplifier kept out, so VOUT rises at the replica current alone (about 1 V/us at tt). The power-good comparator gets eight more bias units while PG is low, so it answers within tens of ns. When PG rises, a tracking phase of about 0.8 us starts. The amplifier drives PGATE through Rc, and a unity-gain follower drives the Cc node towards PGATE, which divides Cc by about 15 as the amplifier sees it. VOUT settles within 0.5 us, and the Cc node is left at the gate voltage of the actual load. bor releases RESET_N about 1 us after PG, so VOUT is inside the window at release.

The table below gives ldo_start after the change (schematic, `signoff sim` at each corner, 12 kOhm).

| Corner | Ramp | Rail (V) | Peak (V) | Settle (us) |
|---|---|---|---|---|
| tt | 1 us | 3.3 | 1.258 | 1.18 |
| tt | 1 us | 5.0 | 1.292 | 0.71 |
| tt | 1 ms | 2.0, 3.3, 5.0 | 1.282 | 0 |
| ss_cold | 1 us | 2.0 | 1.235 | 2.85 |
| ss_cold | 1 us | 5.0 | 1.303 | 1.33 |
| ss_cold | 1 ms | 2.0, 5.0 | 1.204 | 0 |
| ff_hot | 1 us | 2.0 | 1.232 | 1.62 |
| ff_hot | 1 us | 5.0 | 1.300 | 0.49 |
| ff_hot | 1 ms | 2.0, 5.0 | 1.346 | 0 |

The 1 ms ramp at ff_hot still peaks above 1.32 V, and its cause is described under VOUT peaks at 1.40 V on a 1 ms rail ramp. The replica level is a compromise: a 0.15 mA replica gave 1.29 V at ff_hot and 5.0 V but settled in 3.09 us at ss_cold and 2.0 V, and 0.2 mA gave 2.58 us there but 1.31 V at ff_hot and 5.0 V.
