# Review of the two-phase start-up, the feed-forward divider and the limiter driver

## 1. Design under review

The regulator starts in two phases. While power good (PG) is low, PGATE is held at a replica of the pass transistor carrying about 0.18 mA and the Rc-Cc node at a second replica, with the error amplifier kept out. When PG rises near VOUT = 1.10 V, a tracking phase of about 0.8 us follows, in which the amplifier closes the loop and a unity-gain follower (12 uA tail, 0.4 V/us on the 30 pF Cc) drives the Cc node towards PGATE. A timer (TIMER, 0.15 pF discharged by one bias unit) ends tracking with READY. In bor the power-good comparator gets eight extra bias units while PG is low, and RESET_N is gated by PGD, which follows PG after a second timer (RTIM, 0.22 pF). The rail hold-off (LOW) keeps the start-up path idle and the pass transistor off while the rail is below the amplifier's need. The divider carries a 0.3 pF MIM capacitor from VOUT to FB, and the limiter shunt is driven through a current-gain stage (2/1 copy, 1:10 pfet mirror, 20/1 gate diode).

The cases below were worked through at the corners where they are hardest and checked in ngspice through `signoff sim`. Only faults with a failing run are listed as findings.

## 2. Runs

The start-up and reset sequences were run with the testbench `benches/ldo_sequence.sp`. It contains every block of tag_supply except the rectifier, the rail forced through 2 ohm, EN pulled up to the rail through 10 kOhm and pulled low for a set time, a resistive load and an optional load step with 1 us edges. The loop and step figures at the trim code extremes were taken from local copies of the loop and step testbenches with the trim pins set to code 0 or 15, and the limiter loop from a local copy of the limiter broken at the gate of the 2/1 copy. Those copies were not kept. The table below lists the runs that the figures of Sections 3 and 4 name. Runs A to H use the schematics of every cell. Runs J and K use the capacitance-only extraction of divider and error_amp (`make layout` first), with the other cells as schematics.

| Run | Command | Corners | Cases |
|---|---|---|---|
| A | `signoff sim signoff/oletagsupply.toml ldo_sequence --schematic --at iload=1u,100u` | tt, ff_hot, ss_cold | 1 us ramp to the corner rail |
| B | run A with `--at iload=1u --at ten=6u --at toff=8u --at tstop=25u` | tt, ff_hot | EN low for 8 us in regulation |
| C | run A with `--at iload=100u --at ten=2.2u,3.0u --at toff=0.3u --at tstop=12u` | tt | EN low for 0.3 us in tracking and in the release delay |
| D | run A with `--at iload=100u --at istep=-99u,99u --at tstep=1.25u --at tstop=12u` | ff_hot | load falling to 1 uA, or rising by 99 uA, from PG on |
| E | run A with `--at vdd=5.0 --at ramp=4u,8u --at tstop=20u` | tt (4 and 8 us), ss_cold (8 us at 100 uA) | rail still rising when PG rises |
| F | run A with `--at iload=1u --at ramp=1m --at tstop=1.02m --at tmax=20n` | ff_hot, ss_cold | 1 ms ramp |
| G | run A with `--at vdd=2.2 --at tdip=1.9u --at tedge=0.7u --at vdip=1.5 --at tdipw=1u --at vend=3.3` | tt | rail falling to 1.5 V during the start and rising to 3.3 V |
| H | `signoff sim runs/crossings.toml field_on limit` | ss_passives_low, ss_cold, ss_cold_5v0 | limiter on field-on and at rest |
| J | loop testbench at `code=0,15`, `iload=1u,100u`, `vdd=2.0,5.0` | tt, ss_cold, ff_hot | loop gain with the feed-forward capacitor |
| K | step testbench at `code=0,15`, `vdd=2.0` | tt, ss_cold, ff_hot | 1 to 50 uA step |

VOUT at release is read where RESET_N crosses 0.6 V. The deck prints the first sample after that crossing, which differs by less than 1 mV. The first case of Table 3 was also run with a 2 ns step, which moved VOUT at release from 1.2524 to 1.2518 V.

## 3. Findings

Each finding is a failing case with its severity and a suggested fix. No circuit was changed.

| Name | Failing case | Severity | Suggested fix |
|---|---|---|---|
| ST-1 | Start at 1 uA (run A). At PG the pass transistor still carries the replica current of about 0.18 mA, while 2.5 uA (load and divider) is needed. The follower moves the Cc node at only 0.4 V/us for about 0.9 us, so Cc is left short of the light-load gate voltage (ff_hot 4.30 V against PGATE 4.45 V at READY) and the amplifier moves the rest through Rc at about 0.1 V/us. VOUT overshoots and falls back only at 11 to 14 mV/us. At tt and 3.3 V it peaks at 1.2602 V and RESET_N rises 1.36 us after PG with VOUT at 1.2524 V, out of the window until 6.50 us. At ff_hot and 5.0 V it peaks at 1.2778 V, RESET_N rises with VOUT at 1.2679 V and VOUT is back in the window only at 11.6 us. At ss_cold and 2.0 V the peak is 1.2428 V and VOUT is still at 1.2145 V 8 us after the ramp (RESET_N is held there by the rail comparator). The same overshoot follows a restart after a rail dip (run G at 1 uA, VOUT 1.2251 V at release, in the window at 12.7 us) and a 4 us ramp (run E at 1 uA, 1.2314 V at release). | high | Release RESET_N only while VOUT is inside the window, with an over-voltage comparator on a divider tap (trip near 1.218 V) in the reset gate. Also raise the follower tail so that the Cc node can cover about 0.5 V within the tracking time (about 48 uA for 1.6 V/us), or sink about 100 uA from VOUT while TRACK is high. |
| ST-2 | EN low for 8 us at 1 uA (run B). VOUT drifts down at about 12 mV/us, but PG stays high because its falling trip is near 1.03 V, and the Cc node drifts to the rail through Rc. When EN rises, START is skipped and tracking starts from PGATE and Cc at the rail. RESET_N rises 1.1 to 1.3 us after EN with VOUT at 1.1106 V at tt (1.0976 V at ff_hot), VOUT falls further to 1.0906 V, and it is back in the window only 9.6 us after EN at tt (4.4 us at ff_hot). | high | Force PG low while EN is low (EN in the power-good output stage), so that every rising EN runs the start phase from the replicas and the full release delay. The window comparator of ST-1 also covers this case. |
| ST-3 | Load falling from 100 to 1 uA with a 1 us edge from 1.25 us, just after PG, at ff_hot and 5.0 V (run D). Tracking ends with the Cc node at the 100 uA gate voltage, so VOUT rises after READY to 1.2511 V. RESET_N rises with VOUT at 1.2368 V, and VOUT is back in the window at 7.9 us. | medium | As ST-1. |

## 4. Cases without a fault

The cases below showed no fault. Each line gives the figure and the run.

- Start at 100 uA, 1 us ramp: peak 1.2134 V and VOUT 1.2001 V at release 1.37 us after PG at tt, 1.2277 V and 1.2009 V at ff_hot (run A). At ss_cold and 2.0 V the peak is 1.2043 V and RESET_N stays low as the rail is below the release threshold.
- 1 ms ramp at 1 uA: peak 1.2617 V at a 1.74 V rail at ff_hot and 1.2305 V at a 1.80 V rail at ss_cold, and VOUT 1.2015 V when RESET_N rises at a 2.30 V rail at ff_hot (run F). LOW toggled three times near 1.72 V (ff_hot) and 1.76 V (ss_cold) before it settled, and START toggled with it, with no effect on VOUT at release. Before the bias runs LOW is low, so START is briefly active on a 0.6 to 0.9 V rail and VOUT reaches 0.45 V at ff_hot, which is harmless.
- EN low for 0.3 us during tracking at 100 uA (run C): VOUT falls to 1.07 V, PG stays high, tracking restarts, and VOUT is 1.2009 V at release.
- EN low for 0.3 us during the release delay at 100 uA (run C): the delay restarts, and VOUT is 1.2012 V at release 1.34 us after EN rises.
- Load rising from 100 to 199 uA just after PG at ff_hot (run D): VOUT 1.1876 V at release.
- Rail falling from 2.2 to 1.5 V at 1 V/us during the start phase and rising to 3.3 V at 2.6 V/us, 100 uA (run G): the start phase runs again after the dip, and VOUT is 1.2005 V at release.
- Rail still rising when PG rises, 100 uA (run E): PGD follows PG after 0.82 us (4 us ramp) and 0.84 us (8 us ramp) at tt, against 1.37 us on a steady 3.3 V rail, because RTIM starts from the rail level at the PG edge while the trip of its inverter keeps rising with the rail. VOUT is 1.1829 V and 1.1934 V at release, inside the window by only 0.9 mV in the first case. At ss_cold on the 8 us ramp the delay is 1.27 us and VOUT 1.1890 V. TIMER shortens the same way. The release delay now discharges RTIM through a resistor to an nfet threshold, so it no longer shortens while the rail rises (design failure note on the fast follower). Run E repeated with it gives a delay of 1.82 us (4 us ramp) and 1.55 us (8 us ramp) at tt with VOUT at 1.2089 V and 1.1999 V at release, and 1.95 us with VOUT at 1.1930 V at ss_cold. TIMER is unchanged.
- Loop gain with the feed-forward capacitor (run J, extracted): the lowest phase margin is 56.9 degrees (ff_hot, 2.0 V, 1 uA, code 15) and the highest crossover 1.52 MHz (ff_hot, 5.0 V, 100 uA, code 0). Code 0 and code 15 differ by at most 3.9 degrees at any point. On the schematic at ff_hot, 2.0 V and code 15 the capacitor raises the margin from 57.4 to 59.4 degrees at 1 uA and from 71.3 to 94.3 degrees at 100 uA.
- Load step of 1 to 50 uA at 2.0 V (run K, extracted): undershoot 91.0, 83.7 and 94.9 mV at code 0 and 100.3, 92.0 and 104.6 mV at code 15 (tt, ss_cold, ff_hot), against the limit of 120 mV. On the schematic at ff_hot and code 15 it is 96.9 mV with the capacitor and 101.6 mV without.
- Field-on from empty, rectifier, limiter and storage into 47 kOhm (run H, field_on): peak 4.897 V and final 4.848 V at ss_passives_low with no ringing, 4.723 V at ss_cold.
- Rail at rest with no load at +7 dBm (run H, limit): 4.867 V at ss_passives_low and 4.777 V at ss_cold_5v0.
- Limiter loop with the 200 pF storage capacitor, fed by 0.1 and 1 mA (local loop-break copy, schematic): phase margin at least 59.7 degrees (ss_passives_low, 1 mA, crossover 5.2 MHz), 61.4 degrees at ff_cold and 64.4 degrees at tt. Note that with 1 mA into the shunt the rail sits at 4.975 V at ss_passives_low.

Rail dips with 0.1 us edges (18 V/us) were also run at tt. They are not counted, because a 200 pF rail that falls this fast needs about 4.6 mA, which no block of the chain draws. In them the amplifier's mirror lost its supply before LOW answered, and VOUT rose to 1.338 V at 1 uA.

The effect of the feed-forward capacitor on the start-up overshoot was not run separately, and no mismatch samples were run.
