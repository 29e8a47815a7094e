# RESET_N rises during the start-up overshoot at light load

At 1 uA the regulator overshoots after the tracking phase, and RESET_N rises while VOUT is still above the window. On the schematic (`signoff sim signoff/oletagsupply.toml ldo_sequence --schematic --at iload=1u`) at tt and 3.3 V on a 1 us ramp VOUT peaked at 1.2602 V and was 1.2524 V at release, and at ff_hot and 5.0 V it peaked at 1.2778 V and was 1.2679 V at release, back in the window only at 11.6 us. A load falling from 100 to 1 uA just after power good gave 1.2368 V at release at ff_hot.

When power good rises, the pass transistor still carries the replica current of about 0.18 mA, while the load and the divider take 2.5 uA. At 1 uA VOUT rises at 1.6 V/us in the open-loop phase, so the 50 to 70 ns that the power-good comparator and the turn-off of the pass transistor take are worth 0.1 V. The pass transistor can only source current, and the surplus charge on the 200 pF output drains through the load at 12 mV/us. The release delay is a fixed time after power good and does not look at VOUT.

Five changes were tried. Figures are VOUT at release from ldo_sequence at 1 uA on a 1 us ramp (limit 1.182 to 1.218 V). The table below lists them.

| Attempt | Change | View | tt, 3.3 V | ff_hot, 5.0 V |
|---|---|---|---|---|
| 1 | Follower tail 12 to 48 uA, so that the Cc node moves at up to 1.6 V/us | schematic | 1.2143 V | 1.2192 V |
| 2 | As 1, follower pair 8 to 32 um wide | schematic | 1.2100 V (after EN low) | 1.2127 V |
| 2 | The same | extracted core | 1.2939 V | not run |
| 3 | As 2, FB_PG feed-forward capacitor 12 to 21 um (0.9 pF), so that power good leads VOUT on a fast start | extracted core | 1.2037 V | 1.1856 V |
| 4 | As 2, power-good tail boost of 24 bias units instead of 8, feed-forward capacitor of 12 or 15 um | extracted core | 1.2965 V, 1.2561 V | 1.2182 V, 1.2014 V |
| 5 | As 2, an overshoot clamp that sinks about 40 uA from VOUT while a 2/5 copy of the pass current is below 0.5 uA | extracted core | 1.1562 V | 1.2159 V |

Attempts 1 and 2 met the window on the schematic, but the drawn core lost the early power-good trip that the schematic's lightly loaded string gave (FB_PG at 0.57 of VOUT on a fast ramp, against 0.545 extracted). Attempt 3 met the window at every point but made FB lead too, so the amplifier turned the pass transistor off for 0.4 us after power good, VOUT rose to 1.2707 V after release at ff_hot and 5.0 V, and the locked ldo_startup row failed at ss_cold and 2.0 V (3.83 us against 3 us). Attempt 4 gained nothing at tt, and its run at tt and 5.0 V with the default 10 ns step entered a false state with PGATE at -1 V and VOUT at the rail, which a 1 ns step does not enter (1.2105 V). The clamp of attempt 5 answered too late for the peak (1.3182 V) and then pulled VOUT below the window. Attempt 2 was kept until the whole sign-off run showed that the stronger follower let the chain at ff_hot release RESET_N in a dip at 1.086 V (design failure note on the fast follower), and the follower is back at its first size. The case stays an own row that is not met (light_load_release, and enable_light_release for the same overshoot after EN), and the ldo_sequence testbench now runs with a 2 ns maximum step.

With the release delay timed by an RC discharge (design failure note on the fast follower) the release comes later, and `signoff sim signoff/oletagsupply.toml ldo_sequence` at the three corners on the extracted core gives 1.2505 to 1.3158 V on the 1 us ramp and 1.2541 to 1.3064 V after EN is low for 8 us, still above the window.

## Large-signal path

The regulator now has an output sink that parks PGATE near the pass transistor's turn-on, an overshoot clamp of about 20 uA driven by the UP comparator (FB about 6 mV high) and a Cc slew drive driven by DN (design failure note on the chattering slew paths). On the schematic this met the window at 1 uA on the 1 us ramp to 3.3 and 5.0 V and after EN, with VOUT at release from 1.2069 to 1.2103 V at tt and ff_hot and no time outside the window with RESET_N high over 30 us (`signoff sim signoff/oletagsupply.toml ldo_sequence --schematic --at iload=1u --at tstop=30u --at tmax=2n` at each corner, with the earlier testbench that judged the last release, before DN was held low through the start and the sink's reference was halved). On the extracted core power good trips late on the fast start, as in attempt 2, with VOUT already near 1.2 V while the replicas still drive about 0.18 mA, so VOUT peaks at 1.31 to 1.36 V. The clamp then pulls it back before the release, but it undershoots to 1.17 to 1.19 V while the main pair moves the Cc node, and the worst VOUT at release is 1.1743 V (ff_hot, 3.3 V).

Four further changes were tried on the extracted core against that design, each with `signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ff_hot,ss_cold --at iload=1u --at tstop=30u`. The table below lists the worst VOUT at release and the longest time outside the window with RESET_N high over the 1 uA points at 2.5, 3.3 and 5.0 V.

| Attempt | Change | VOUT at release (V) | Outside the window (us) |
|---|---|---|---|
| 6 | Clamp off during the start phase, replica tail 0.1 uA, amplifier tail 2.75 uA | 1.1746 to 1.2052 | 5.66 |
| 7 | As 6 with a clamp of 5 uA | 1.1451 to 1.2886 | 8.16 |
| 8 | As 6 without the clamp, output sink up to 20 uA | 1.1702 to 1.3211 | 16.70 |
| 9 | As 8 with the 20 uA clamp only while tracking | 1.2011 to 1.3081 | 10.36 |

In attempt 6 VOUT settled into an oscillation of 1.195 to 1.23 V with a period of 1.8 us, because UP sat in its linear range at the regulation point and the clamp closed a second loop of high gain through the nanoamp comparator. Attempts 7 to 9 left the overshoot to the slower sink and released high. A UP trip moved out to 1.4 and 1.5 times gave 1.1663 to 1.2272 V and up to 9.77 us outside. The first form was kept, but at ff_hot, 5.0 V and 1 uA its UP comparator stood partly on in regulation and the loop testbench gave 10.7 degrees of phase margin (design failure note on the chattering slew paths). The clamp's trip was therefore moved to 1.5 times (9.4 to 13.2 mV at FB) and the output sink's copy to 1/5 of the pass transistor, which restores 57.5 degrees and leaves VOUT at release from 1.0904 to 1.2360 V over the 1 uA points (`signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ss_cold,ff_hot`, extracted core), with the lowest at ss_cold and 5.0 V. The light-load rows stay open with the figures of `signoff/pending`. What remains is the late power good of the drawn divider on a fast start, which the redrawn divider is to remove.

## UP after the start overshoot

Runs with more nodes saved show where the excursion after a light-load release comes from. At tt, 3.3 V and 1 uA (a single deck of the ldo_sequence testbench with the extracted error amplifier of this design, outside signoff) the start overshoot (FB 51 mV above VREF at 2.0 us) raises UP to 1.56 V, and UP stays above the clamp switch's threshold until about 4.0 us, about 1 us after FB has fallen below VREF. The clamp therefore pulls VOUT down to 1.172 V, and RESET_N rises at 3.4 us inside that undershoot. The loop then carries VOUT up to 1.234 V at 6.25 us, where UP is only partly on (0.5 to 0.7 V) and the clamp pulls back slowly, and VOUT swings about the upper edge of the window for several microseconds more. Near balance the UP branch has only 10 to 20 nA to move its node. With more copies on the replica's diode nodes, as in the release windows of section 4 of the design failure note on the release window, UP even charged to the rail and took about 3 us to fall (from 2.35 V at 3.0 us to 1.0 V at 6.0 us). Two changes to UP were tried, and neither was kept.

| Attempt | Change | Seen | Cause |
|---|---|---|---|
| 1 | UP as four unit pairs of its pfet and nfet copies, so that the ratio stays and the current is four times | UP again charged near the rail at the start and fell at 0.67 V/us, against 0.44 V/us for one pair with the window's copies on the replica, and VOUT still rose to 1.234 V after the release (5.4 us outside at tt, 3.3 V, 1 uA) | From the slopes, UP's capacitance grew with the copies almost as much as its current (about 36 fF to 95 fF); not separated further |
| 2 | UP stopped at two stacked nfet thresholds (1.6 to 2.1 V) rather than at the rail | At tt, 3.3 V and 1 uA the time outside fell from 5.4 to 1.67 us, and over the three corners steady_load_window fell to 5.07 us and falling_rail_window to 5.55 us, but at ss_cold, 5.0 V and 1 uA the clamp pulled VOUT from 1.39 V down to 1.018 V after the release, power good fell and RESET_N fell again, so power_up_release had no figure there and load_step_up_reset, met before, failed (`signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ss_cold,ff_hot`, extracted core) | Not analysed further: VOUT fell at about 0.2 V/us, far faster than the 1 uA load drains it, so the clamp or the output sink still sank current after FB had fallen below UP's trip; which of the two was not separated |

The comparator needs either more current near balance, which the quiescent budget does not leave while it is always on, or an output that is reset once the error has changed sign, which needs a second comparison at balance; the release window of the design failure note on the release window would give one before the release.

## Start assist

The design was then changed at the cause rather than tuned again. At a light load nothing drains the start overshoot, and the amplifier moves PGATE at its transconductance times the error over Cc, about 13 mV/us for 10 mV at FB, while after the hand-over PGATE has to travel about 170 mV to the 1 uA operating point. VOUT therefore sits near the window's upper edge for tens of microseconds whatever the release does. The pass device now holds a start assist: a bleed of about 30 uA on VOUT and a tail boost of about 9 uA in the amplifier from power good onwards, held on a capacitor and faded after tracking (pass device schematic, section Start assist). The forms below were run first as single decks of the ldo_sequence, ldo_start and iq testbenches on the extracted core with devices added to the extracted netlist or with the changed cells redrawn, outside signoff, at 1 uA on a 1 us ramp unless named.

| Form | Seen | Cause |
|---|---|---|
| Bleed of 15 uA, level held from SINK while ACT is high, 2 nA leak | Release at 1.2030 V at tt, 3.3 V, but 10.7 us outside the window | VOUT sat at 1.22 V while PGATE drifted: the bleed alone does not speed the loop |
| Bleed of 30 or 60 uA, with or without the UP clamp | tt, 3.3 V and ss_cold, 3.3 V met; at ff_hot, 5.0 V release at 1.236 to 1.257 V, and 1.4 to 7.2 us outside at ss_cold and ff_hot | The loop still rang after the overshoot; at ff_hot the held level also fell by 0.17 V when ACT ended, because SINK was pulled to VSS through the switch still on |
| Bleed of 30 uA and tail boost of 9 uA, level taken while START is high | In the whole ldo_sequence bench at tt, ss_cold and ff_hot (`signoff sim`, extracted core) all 27 power-up releases lay from 1.2005 to 1.2103 V with no time outside the window, and only sag_release and load_step_down_recovery missed | The boost moves PGATE four times as fast at the same error. But the slow 2 nA leak held the assist for over 60 us, and iq read 8.16 uA at tt (quiescent_current missed) |
| The same, boost also during START | VOUT peaked at 1.63 V on the 1 ms ramp at tt (ldo_startup_peak missed) | Power good rises near a 1.75 V rail on a slow ramp, where the mirror cannot carry the boosted tail and the amplifier pulls PGATE low |
| Boost gated by power good, 6 nA leak on 0.4 pF, cut at a bleed of about 0.5 uA, level from SINK | iq 7.79 uA at tt; 1.01 us outside at ff_hot, 3.3 V, 1 uA; ldo_start at ss_cold, 2.0 V settled in 3.15 us (ldo_startup missed) and peaked at 1.516 V on the 1 ms ramp at ff_hot | The fade at 21 mV/us at ff_hot was faster than the loop follows; the hold capacitor on SINK and the bleed during START slowed the start; the boost still acted at the slow ramp's 1.75 V rail |
| Level from a diode of its own (AD), bleed only after power good, 0.8 pF hold, boost only after tracking (READY) | ldo_start met, but at ss_cold, 5.0 V release at 1.1369 V and at ff_hot, 5.0 V at 1.2224 V | Without the boost during tracking the overshoot is not pulled back in time |
| As the last, boost gated by power good | Light-load points met, but VOUT peaked at 1.406 V on the 1 ms ramp at ff_hot | The boost at the slow ramp's low rail, as above |

The form kept gates the boost by power good and by HR, a pfet with VOUT on its gate that conducts once the rail stands a threshold above VOUT, so that the boost is off while power good rises on a slow ramp at 1.75 V. With it, the 1 uA points at 2.5, 3.3 and 5.0 V at ff_hot and at 5.0 V at ss_cold released at 1.2004 to 1.2101 V with no time outside the window over 30 us, and the 1 ms ramp with 100 uA peaked at 1.2716 V at ff_hot and 1.2120 V at tt (single decks as above). The whole sign-off figures of this form are in the README.

The whole ldo_sequence bench on the form kept (`signoff sim signoff/oletagsupply.toml ldo_sequence --corner tt,ss_cold,ff_hot`, extracted core) met light_load_release, enable_light_release, power_up_release, steady_load_window and falling_rail_window at every corner. sag_release is not met: at 1 uA the release after the sag to 1.5 V comes at 1.131 V (tt), 1.1705 V (ss_cold) and 1.129 V (ff_hot). The waveforms at tt show the cause. While the rail sits at 1.5 V the amplifier's mirror has no headroom, the tail pulls PGATE to about 0.35 V before the hold-off has risen, and VOUT is pumped to about 1.45 V. Power good stays high, so when the rail returns there is no start phase and no assist, and the UP clamp pulls VOUT through the window into an undershoot, in which the release delay after the brown-out ends. The assist would need to be armed by the rail's brown-out as well, which was not tried.
