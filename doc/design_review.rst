=====================================
oletagsupply design review findings
=====================================

1. Scope
========

The plan of the supply chain was reviewed before design work by working
concrete cases through it by hand. No circuit was simulated in the review.
Each finding below was then built into the first transistor-level cut, and
the last column names the testbench or run that exercises the case. A second
reading of the plan added case SR-1, which held for the plan and was designed
out in the pass device.

The findings RV-n came from a review of the first cut on transistors, and
RD-1 and RD-2 from the extraction of the drawn divider. The two-phase
start-up of RV-3, the divider's feed-forward capacitor and the limiter's gate
driver were then read against the specification alone, with cases worked in
simulation at the worst corner, which gave ST-1 to ST-3. Their runs and the
cases that held are kept in the review record of the two-phase start-up.

2. Findings
===========

The table lists every finding with its failing case, severity, fix and the
testbench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 36 8 30 18

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Rail ramp of 1 us. Cc to VRECT holds PGATE at the rail and the 1 uA
       tail alone needs about 10 us to pull it down, so VOUT settles far past
       the 3 us start-up limit.
     - high
     - Start-up pull-down on PGATE, mirrored from NBIAS, on while power good
       is low and EN is high, off without bias.
     - ldo_start at 1 us and 1 ms ramps, chain
   * - DR-2
     - Field on at tt. VRECT passes the release threshold while VOUT is still
       rising, so RESET_N follows VOUT up with no valid reset.
     - high
     - Power-good comparator on the fixed tap FB_PG. RESET_N rises only when
       the brown-out and power-good outputs both agree.
     - chain (vout_at_release_v, own row chain_release_window), enable
       (enable_reset)
   * - DR-3
     - Taps placed at 93 + k units make code 8 give 1.188 V and the code run
       backwards.
     - medium
     - Tap of code k at 108 - k units, generated with the netlist from one
       table (tools/gen_divider.py, oletagsupply/divider.py).
     - codes (trim_rising, trim_code8_typical), tests/test_divider.py, trim
   * - DR-4
     - ss_cold, rail rising through release. A native-pair output only falls
       to about 0.55 V, so a VOUT-supplied pfet never turns on.
     - medium
     - Restoring inverters on VRECT after each comparator and an output
       stage sized for ss_cold.
     - bor and chain at ss_cold
   * - DR-5
     - ff_hot at 1 uA. Low Rc and Cc raise the lead-lag zero close to the
       crossover and leave about 45 degrees.
     - medium
     - Cc near 15 pF.
     - loop at 2.0 and 5.0 V, 1 and 100 uA
   * - DR-6
     - The trimmed-output budget summed to 18.1 to 19.1 mV with half a step
       and the unit mismatch of narrow units.
     - medium
     - Divider units of W = 1.41 um, worst-case sum 17 mV.
     - trim (in_window, worst_error_mv)
   * - DR-7
     - The CPU budget used a 5 us chain and too few transistors.
     - medium
     - Chain timed at tt in the first cut and the budget recounted.
     - chain CPU time in the README
   * - DR-8
     - A release near 5 us leaves a 6 us chain too short to see VOUT settle.
     - low
     - Chain of 8 us, vout_v as the mean of the last 0.5 us, printed only
       after RESET_N has risen.
     - chain (main_typical, main)
   * - SR-1
     - Field on from empty, ss_cold, 12 kOhm. The pull-down stops when power
       good trips while Cc still holds about 0.3 V, PGATE relaxes to the rail,
       VOUT falls and RESET_N chatters. A first-edge release time hides it.
     - high
     - During start-up the Rc-Cc node is also charged to the gate voltage of
       a diode-connected pass replica. The chain measures release at the last
       rising edge of RESET_N and counts every later fall.
     - chain (chain_release, chain_reset_clean)
   * - RV-1
     - Trim hold points read from a 50 us start with a 200 ns step. The
       nominal sample at tt, code 8, 27 C, 5.0 V and 10 uA read -0.872 V with
       NBIAS at 3.2 V, a false state that a 5 ns step does not enter, and
       every miss of that run regulated with a fine step.
     - high
     - Each sample starts the regulator once a rail with a 1 ns step until
       1 us after the ramp, continued at 20 ns. Every point is an operating
       point steered by that state and checked by 2 us of transient. A point
       far from regulation is taken from a settled start of its own, and a
       point that drifts or holds NBIAS above 1.5 V gives no figure. The
       bor sweep runs with a 100 ns step, which starts ss_cold sample 7.
     - trim (trimmed_output), bor (reset_release, reset_assert,
       reset_hysteresis), make sweeps
   * - RV-2
     - The trim testbench's ideal current sink pulled VOUT to -1.2 V while the
       regulator was off and forward-biased the divider's junctions.
     - medium
     - The load is a resistor of 1.2 V over the load current.
     - trim
   * - RV-4
     - The iq testbench ran without the rectifier, so its reverse leakage was
       missing from the quiescent current.
     - medium
     - The rectifier is placed in iq with RFP and RFN resting on the source
       resistors and matching inductor, and its leakage is printed apart.
     - iq (quiescent_current, rectifier_leak_na)
   * - RV-8
     - Field on from empty at ss_cold. The shunt gate on SENSE, charged only
       by the sense stack, lagged the rail, which passed 5.0 V for about
       320 ns in the chain.
     - high
     - SENSE drives a small copy of the shunt, and a 1:10 pfet mirror and a
       gate diode drive the shunt with the same DC gain.
     - field_on and chain (field_on_rail_limit, chain_rail_limit), limit
       (rail_limit)
   * - RV-3
     - Start-up overshoot. 1.355 V at the end of a 2 us ramp to 5.0 V at tt
       with 10 uA, 1.416 V at ff_hot on the 1 ms ramp, 1.292 V at release in
       the chain at tt and 1.29 V after EN rose with RESET_N already high
       (schematic). The open-loop start-up drive ran until power good, VOUT
       then rose at up to 3 V/us, and RESET_N followed power good.
     - high
     - Two-phase start. While power good is low PGATE and the Rc-Cc node are
       held at pass replicas with the amplifier kept out. Power good starts
       a tracking phase of about 0.8 us, in which a follower drives the Cc
       node towards PGATE, and bor releases RESET_N about 1 us after power
       good. A second feed-forward capacitor carries VOUT to FB_PG, because
       the drawn string delayed power good (RD-2).
     - ldo_start (ldo_startup, ldo_startup_peak, ldo_start_peak_rails,
       ldo_start_settle_rails), chain (chain_release_window), enable
       (enable_reset)
   * - RV-6
     - Every res_xhigh_po body is a behavioural element in simulation, so 200
       drawn divider units would make the chain about 90 CPU minutes a
       corner.
     - medium
     - The untapped stretches of the string are drawn as four long devices
       placed symmetrically around the 17 tap units, and the amplifier's
       tail filter as three pieces.
     - chain CPU time in the README, divider (divider_code8_ratio)
   * - RV-5
     - Every res_xhigh_po body is a behavioural element that ngspice's
       .noise leaves silent, so a .noise of the regulator omits the divider,
       Rc and the tail filter.
     - medium
     - The model's noise run places a noise copy beside each of the 34 poly
       bodies of bias, regulator and bor: a resistor of the body's value on
       a node of its own, whose voltage drives a current of value over R
       across the body. The copies add 36 to 37 uV of the 56 to 57 uV.
     - model (output_noise)
   * - RV-7
     - The planted rectifier fault (stage 2's auxiliary capacitors on VSS)
       is not caught, because the limiter clamps the rail.
     - low
     - A pump-capacitor slip (a side of 2.7 um in place of 27 um) planted
       as two fault entries on one patch, on reset_time and on
       rectifier_efficiency. In stage 2 it could not be simulated within
       the testbenches' limits, so it is planted in stage 1. The first
       rectifier fault stays a listed miss.
     - faults (rect_pump_capacitor_unit,
       rect_pump_capacitor_unit_efficiency, rect_stage2_aux_to_vss)
   * - RV-9
     - Brown-out that power good rides through, ff_hot, 2.5 V, 50 uA. The
       rail falls to 2.05 V in 1 us, stays there for 0.3 us and climbs to
       4.4 V in 1 us. RTIM was restarted only by PG and EN, so RESET_N rose
       again 0.43 us after it fell, as soon as the rail comparator released.
       VOUT was 1.172 V at that rise and then stayed below the window, down
       to 1.101 V, for 1.09 us with RESET_N high.
     - high
     - RTIM is also held at the rail, and its discharge stack opened, while
       RAILOK or BIASOK is low (four transistors, no quiescent current), so
       every reset cause restarts the whole release delay. The thresholds
       and hysteresis of the rail comparator are unchanged.
     - ldo_sequence (brown_out_release)
   * - RV-10
     - Drift through the window after a light-load start. At 1 uA the
       overshoot left VOUT at 1.295 V (ss_cold) and 1.316 V (ff_hot) at the
       release. The amplifier then slewed PGATE down relative to the rail at
       about 36 mV/us while VOUT drained at 10 mV/us, and VOUT passed on
       through the window to 1.121 V and 1.144 V, outside the window for
       21.4 and 13.7 us of the first 30 us with RESET_N high.
     - high
     - A large-signal path. An output sink in the pass device, driven by a
       1/5 copy of the pass transistor held against 50 nA, parks PGATE near
       the pass transistor's turn-on instead of at the rail, and pulls an
       overshoot back through the loop. Error comparators on the main
       pair's mirror clamp VOUT with about 20 uA while FB is 18 to 28 mV
       high (UP) and slew the Cc node down with 4 uA while FB is 20 to
       23 mV low (DN). That left the light-load release outside the window, so a
       start assist in the pass device now holds a bleed of about 30 uA
       on VOUT and a tail boost of about 9 uA in the amplifier from power
       good onwards, and fades both after tracking; the boost also waits
       for the rail to stand a pfet threshold above VOUT.
     - ldo_sequence (steady_load_window, falling_rail_window,
       light_load_release, enable_light_release, power_up_release), met
       at every corner on the extracted core; the forms of the assist
       that failed, and the release windows and UP changes tried before
       it, are in the design failure notes on the light-load release and
       on the release window
   * - RV-11
     - Wake-up load step from 1 to 100 uA in 1 us at 2.3 V. VOUT fell to
       0.957 V (ss_cold) and 0.976 V (ff_hot), power good fell, RESET_N
       dropped for 2.7 and 1.9 us and the open-loop start ran again.
     - high
     - The DN comparator switches 4 uA onto the Cc node after tracking has
       ended, so the compensation follows a large undershoot at 0.13 V/us
       more than the main pair gives. After a load release from 100 to
       1 uA the clamp and the output sink hold VOUT 20 to 25 mV high, and
       it returns to the window 8.2 to 13.6 us after the step.
       The steps come 70 us after the ramp, once the start assist has
       ended.
     - ldo_sequence (load_step_up_reset, load_step_up_recovery,
       load_step_down_reset; load_step_down_recovery not met)
   * - RV-12
     - Figures that could not fail. enable.recover_us saturated at its 20 us
       limit, enable.reset_low_ok was 1 with RESET_N stuck low,
       ldo_sequence judged only the last rise of RESET_N, and chain_post.py
       and gap_post.py judged a transient that stopped early.
     - medium
     - enable is judged by a post script that needs a release with VOUT in
       the window and a recovery that holds before the end. ldo_sequence
       judges every rise and counts the expected releases and falls. Every
       post script refuses a run that ends before its stop time.
     - tests/test_posts.py, tests/test_sequence.py
   * - RV-13
     - Carrier stopping while the chain runs. With the chain in regulation
       at 10 uA and the carrier cut to zero in 20 ns, the transient on the
       schematic rectifier stalls once the carrier is gone: the rectifier's
       MID and pump nodes ring by about 20 mV while the matching inductor
       rings down, and the time step falls to about 25 fs (5 ns of
       simulated time in 7 minutes at tt).
     - high
     - The stall comes from the p-well to deep n-well diode model on MID
       (XDW2). A copy of the testbench cut at 50 ns stalls with it and
       passes the cut in 14 s without it. The drawn rectifier's netlist
       holds no well diodes, because Magic extracts none, so the testbench
       now runs on the extracted rectifier. It lifts the step limit while
       the carrier is off and takes 5 to 7 CPU-minutes a corner. RESET_N
       holds and VOUT stays below 1.218 V, but after the return VOUT falls
       to 1.1743 to 1.1774 V for about 0.4 us while the climbing rail lifts
       FB (RD-3), so carrier_window_low is not met.
     - carrier (carrier_reset_hold, carrier_window_low,
       carrier_window_high)
   * - RV-14
     - Mismatch put the replica DN trip at the regulation point; VOUT
       cycled by up to 59 mV once disturbed.
     - high
     - Comparators weigh a mirror-diode copy against tail-unit shares,
       11 mV or more from regulation.
     - trim, amp_trip
   * - RD-1
     - Drawn divider at 100 uA. The wiring of the taps (15 to 30 fF each to
       quiet nets, about 200 kOhm into the string) delayed FB against VOUT
       near the loop crossover, and the extracted core lost about 25 degrees
       of phase margin (35.9 degrees at tt, 31.8 degrees at ss_cold).
     - high
     - A 0.3 pF MIM capacitor from VOUT to FB in the divider. It was checked
       at trim codes 0 and 15 in the loop and step testbenches: at least
       56.9 degrees and at most 104.6 mV.
     - loop (ldo_phase_margin), step (load_step_undershoot) on the
       extracted core
   * - RD-2
     - Drawn divider on a start at 1.8 V/us. FB_PG followed VOUT at 0.512 of
       it where the string gives 0.55, power good rose about 0.1 V late and
       VOUT peaked at 1.3235 V at tt on a 1 us ramp to 5.0 V.
     - high
     - A 0.3 pF MIM capacitor from VOUT to FB_PG in the divider (1.2377 V
       with divider and amplifier drawn).
     - ldo_start (ldo_start_peak_rails) on the extracted core
   * - RD-3
     - Drawn divider while the rail climbs after power good. The wiring of
       the string and the selector couples to the VRECT and TRIM tracks, and
       at up to 1.7 V/us FB sits 27 to 37 mV above VOUT/2, so VOUT sags by up
       to 70 mV (1.127 V at ff_hot). On a rail ramped at 5 V/us with VOUT at
       0 V the extracted divider gives FB at 0.121 V against 0.037 V on the
       schematic and without those coupling capacitors (ff_hot).
     - medium
     - The trim gates and selector wells are routed in a channel under the
       row, so that no strap of the rail or a trim line crosses a tap or
       selector track. On the 5 V/us ramp with VOUT held at 1.2 V, FB rises
       by 44.7 to 56.6 mV against 116.4 to 144.3 mV before and 34.8 to
       46.1 mV on the schematic. The release delay of bor (RC discharge to
       an nfet threshold) was then shortened to 1.2 to 1.8 us.
     - divider_lift (divider_fb_lift), chain (chain_release_window) on the
       extracted core
   * - ST-1
     - Start at 1 uA. At power good the pass transistor still carries about
       0.18 mA, the follower left the Cc node short of the light-load gate
       voltage, and VOUT was 1.2524 V at release at tt and 1.2679 V at
       ff_hot and 5.0 V (schematic), back in the window only after 6.5 and
       11.6 us.
     - high
     - None that holds. A follower of 48 uA with a wider pair met the
       window on the schematic (1.2143 V at tt), but on the extracted core
       power good is late at 1.6 V/us, and the stronger follower released
       the chain at ff_hot in a dip at 1.086 V, so it was taken out. The five
       attempts are recorded in the design failure note on the light-load
       release, and the row is listed as not met.
     - ldo_sequence (light_load_release, not met)
   * - ST-2
     - EN low for 8 us at 1 uA. VOUT drifted to 1.13 V, power good stayed
       high, the start phase was skipped and tracking began from PGATE and
       Cc at the rail. RESET_N rose with VOUT at 1.1106 V at tt.
     - high
     - Power good is held low while EN is low, and VOUT is discharged while
       EN is low, so every rise of EN runs the whole start. The release then
       carries the overshoot of ST-1.
     - ldo_sequence (enable_light_release, not met), enable (enable_reset,
       enable_recovery)
   * - ST-3
     - Load falling from 100 to 1 uA just after power good at ff_hot and
       5.0 V. Tracking ended with the Cc node set for 100 uA and VOUT was
       1.2368 V at release.
     - medium
     - None, for the same reason as ST-1. No own row, because a load change
       within the start-up is outside the specification's cases.
     - not covered by a row

3. Status of the covering runs
==============================

The covering rows were judged in the whole sign-off run on the extracted
core that the README names. The rows of DR-1 and RV-3 (ldo_startup,
ldo_startup_peak, ldo_start_peak_rails, ldo_start_settle_rails) are met at
tt, ss_cold and ff_hot, with a worst settling of 2.42 us at ss_cold on the
1 us ramp to 2.0 V and a highest peak of 1.244 V. The rows of DR-2 and SR-1
(chain_release, chain_reset_clean, enable_reset) are met. chain_release_window
was missed at ff_hot (1.1277 V) in that run, and after the release delay of
RD-3 it is met at every corner (1.2055 V at tt, 1.1975 V at ss_cold and
1.1965 V at ff_hot, chain testbench run at each corner with `signoff sim`,
extracted core), with chain_release at 4.242 us or less. The rows of ST-1 and
ST-2 (light_load_release, enable_light_release) are not met. RD-1 holds the
phase margin at 58.99 degrees or more and the undershoot at 98.99 mV or less.
The trim and bor rows of RV-1 hold at every sample, tt with the hold points
that check their operating point first (20 of 20, worst 8.21 mV, `signoff sim
signoff/oletagsupply.toml trim --corner tt`). The output_noise row of RV-5
reads 56.37 uV at tt, 55.55 uV at ss_cold and 57.25 uV at ff_hot (model
testbench, `signoff sim signoff/oletagsupply.toml model --corner C`,
extracted core). Under the fault of RV-7 the model's release time is 3.99,
4.79 and 5.08 us and the efficiency 12.9, 14.1 and 8.4 percent at tt,
ss_cold and ff_hot, so reset_time is missed at ff_hot alone and
rectifier_efficiency at every corner (design failure note on the
pump-capacitor fault). The stage 2 auxiliary capacitor fault still reads 37.6,
39.0 and 34.0 percent. Every row that is not met stands in the list of open
rows with its best figure.

The case of RV-9 was run with `signoff sim signoff/oletagsupply.toml
ldo_sequence --corner C --at vdd=2.5 --at iload=50u --at tdip=8u --at
tedge=1u --at vdip=2.05 --at tdipw=0.3u --at vend=4.4 --at tstop=14u` on the
extracted core. The table below gives the release after the brown-out with
the fix, timed from the rail's return through 2.30 V at 9.41 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - RESET_N falls (us)
     - RESET_N rises (us)
     - Delay after the rail (us)
     - VOUT at the rise (V)
     - Lowest VOUT in reset (V)
   * - ff_hot
     - 9.112
     - 10.812
     - 1.41
     - 1.2025
     - 1.1014
   * - tt
     - 9.170
     - 11.076
     - 1.67
     - 1.2037
     - 1.0804
   * - ss_cold
     - 9.246
     - 11.346
     - 1.94
     - 1.2025
     - 1.0645

The delay is a little shorter than after power good at start-up (1.47,
1.74 and 2.04 us in the same runs), because RTIM starts from the rail at
2.3 V in place of 2.5 V. VOUT stays in the window after every release. At
tt and ss_cold VOUT rises above 1.218 V (to 1.2201 and 1.2235 V) while the
rail falls and before the brown-out asserts, for 0.56 and 0.72 us with
RESET_N still high, which a reset path that follows the rail cannot
prevent. The bor testbench at tt (`signoff sim signoff/oletagsupply.toml bor
--corner tt`, 20 samples) gives release at 2.277 to 2.328 V, assertion at
2.098 to 2.141 V and hysteresis of 179.6 to 187.0 mV. The release now
comes one delay after the rail comparator, so on that testbench's climb of
3.3 mV/us it is expected about 6 mV above the comparator's own trip.
