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
     - Each sample starts the regulator once a rail with a 1 ns step. Every
       point is an operating point steered by that state and checked by 2 us
       of fine-step transient. A point far from regulation is taken from a
       settled start of its own, and a point that drifts or holds NBIAS above
       1.5 V gives no figure. The bor sweep runs with a 50 ns step, which
       starts ss_cold sample 7.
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

3. Status of the covering runs
==============================

After the first cut the start-up was changed. Power good now ends an
open-loop phase held at pass replicas and starts a tracking phase of about
0.8 us, in which a follower moves the Rc-Cc node to PGATE, and bor releases
RESET_N about 1 us after power good. The covering rows of DR-1 (ldo_startup,
ldo_startup_peak and the own rows at 2.0 and 5.0 V) and of DR-2
(enable_reset) were then met at tt, ss_cold and ff_hot in single-testbench
runs on the schematic (`signoff sim`), with a worst peak of 1.306 V at
ss_cold on a 1 us ramp to 5.0 V and a worst settling of 2.88 us at ss_cold
on a 1 us ramp to 2.0 V. Bias start-up is met at every corner (bias_start,
schematic).
