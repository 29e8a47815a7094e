#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    trim testbench: measure, trim, verify and hold
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oletagsupply import trim, waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = """trim testbench
.include {header}
.include {netlist}
.include {root}/cells/ldo.spice
{nodesets}
.param vrail=3.3 rload=120k b0=0 b1=0 b2=0 b3=1

* rail, reference and tie-offs
Vrail  supply 0    {rail}
Rrail  supply vrect 2
Vref   refsrc 0    {vref}
Rref   refsrc vref 10k
Bt0    t0 0 V={{b0}}*v(vrect)
Bt1    t1 0 V={{b1}}*v(vrect)
Bt2    t2 0 V={{b2}}*v(vrect)
Bt3    t3 0 V={{b3}}*v(vrect)
Rt0    t0 trim0 10k
Rt1    t1 trim1 10k
Rt2    t2 trim2 10k
Rt3    t3 trim3 10k
Ren    vrect en 10k

* The load is a resistor of 1.2 V over the current, so it draws nothing
* while VOUT is at 0 V.
Rload  vout 0 {{rload}}
{disturbance}
* chain without the rectifier, whose floating stage node stalls the solver
* while the rail is forced with no field
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
"""

# Rail, load, trim code and temperature of one point
POINT_SETUP = """alterparam vrail={rail}
alterparam rload={rload}
alterparam b0={b0}
alterparam b1={b1}
alterparam b2={b2}
alterparam b3={b3}
{disturb}reset
option temp={temp}
"""

# Current pulse drawn from VOUT once the check transient has ended. It is
# placed in hold decks alone, because even at zero its edges are breakpoints.
# In a seeding start they moved the started state a little (tt sample 8), and
# the operating point at -20 C, 2.0 V and 100 uA steered by that state failed
# after 16 minutes, where it had converged in 5 s.
DISTURBANCE = """
* disturbance
.param idist=0
Idist  vout 0 pulse(0 {{idist}} {check}u 1n 1n {width}n)
"""

# Start from zero with a 1 ns step, so that the regulator finds its own state.
# At the end of the rail ramp a 200 ns step, and once even a 5 ns step, jumped
# into a false state with NBIAS near 3.2 V. The fine step is kept until 1 us
# after the ramp. From there the start is continued in a deck of its own,
# under initial conditions that hold every node at its value at that time,
# at a 20 ns step. At that trapezoidal step the 1 ms rail ramps of the
# sequence testbench passed the end of the start assist's hold-off in all 27
# cases of the clean-clone run of commit b59a188, where a 50 ns step jumped
# into a false state (ss_cold, 2.5 V, 1 uA).
START = POINT_SETUP + """unlet vo vearly nb
tran {step}n {stop}u {record}u {step}n{uic}
meas tran vo avg v(vout) from={late}u to={stop}u
meas tran vearly avg v(vout) from={early}u to={late}u
meas tran nb avg v(nbias) from={late}u to={stop}u
let drift = abs(vo - vearly)
echo "start_point code={code} temp={temp} rail={rail} load={load} vout=$&vo drift=$&drift nbias=$&nb"
{keep}"""

# Seeding start: its state is the whole recorded end
SEED_KEEP = "write {state}\n"

# Settling start: VOUT over the judged window, then the state from the last
# two averaging windows alone. A state over the whole window would be some
# 20,000 points of every node. cutout leaves out the very last point, so the
# state is taken one step before the stop.
SETTLE_KEEP = """wrdata {wave} v(vout)
compose cut-tstart values {early}e-6
cutout
write {state}
destroy all
"""

# A seeding start only needs to reach the regulating state. A settling start
# must also outlast the start assist, whose cut came up to 62 us after a 1 us
# ramp at ss_cold (design failure note on the light-load release, section Start
# assist), and see the start-up overshoot decay at 1 uA.
SEED_US = 6
SETTLE_US = 90
FINE_US = 3
FINE_STEP_NS = 1
CONTINUED_STEP_NS = 20

# Operating point steered by the nodesets of a started regulator, then 2 us of
# fine-step transient from it, which a false operating point cannot survive.
# An operating point far from regulation skips the transient, because a
# transient from it ran on for more than 20 minutes at 2.0 V and 100 uA. So
# does one that holds the start assist's hold node above 0.1 V: in a steady
# state that node has leaked to VSS (cells, pass_device, start assist), and a
# transient from such a point at 2.0 V and 100 uA ran on for more than 7
# minutes. Its measures keep the values set here, which mark it a suspect. A
# transient that stops leaves them as well. The operating point is written
# out, so that a suspect point can be solved again from the nodesets of a
# solved neighbour.
#
# A disturbed hold point runs on past the check, through the pulse drawn from
# VOUT and its judged window, because a transient started on an unstable
# equilibrium does not leave it. A loop whose DN trip lies on the regulation
# point holds VOUT there until the pulse starts its cycle.
HOLD = POINT_SETUP + """op
write {state}
let vo = 0
let vstart = -1
let nb = 0
if abs(v(vout) - {target}) < {suspect}
  if v(xldo.assist) < {assist_off}
    tran {step}n {stop}u 0 {step}n
    let vo = 0
    let vstart = -1
    let nb = 0
    meas tran vstart find v(vout) at=0
    meas tran vo avg v(vout) from={check_from}u to={check}u
    meas tran nb avg v(nbias) from={check_from}u to={check}u
{record}  end
end
let drift = abs(vo - vstart)
echo "trim_point code={code} temp={temp} rail={rail} load={load} vout=$&vo drift=$&drift nbias=$&nb"
destroy all
"""

# Check transient and disturbance
CHECK_US = 2
CHECK_STEP_NS = 5
DISTURB_A = 10e-6
DISTURB_NS = 100

# The pulse dips VOUT by about 5 mV. A stable loop at 1 uA is back at its level
# 3 us after the pulse at tt, but at ff_hot it can ring for longer: sample 2 at
# 27 C, 3.3 V and 1 uA, with DN off, swung 8.4 mV peak to peak over the first
# 10 us after the pulse, 2.9 mV over the next 10 us and 1.1 mV after that.
RECOVERY_US = 10

# A disturbed point runs at 100 ns, its check included; the truncation error
# shortens the step through the pulse and any cycle. On the replica
# comparators, at 20 ns, the cycle of tt sample 12 at -20 C, 5.0 V and 1 uA
# read 42.43 mV peak to peak over 20 to 40 us against 42.42 mV at 5 ns, and all
# 372 hold checks of tt samples 1 to 12 read the same VOUT and drift as at 5 ns
# within 20 uV. On the mirror-referenced comparators the extremes of every
# judged window of the 3.3 V hold deck of tt sample 1 lie within 9 uV of
# those at 20 ns at 100 and at 200 ns, and those of the 2.0 V deck of tt
# sample 7, the largest swings of the run at 20 ns, within 3 uV at 200 ns.
DISTURBED_STEP_NS = 100


def deck(rail_source, nodesets, steps, disturbance=""):
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, vref=os.environ.get("SIGNOFF_VREF", "0.6"), rail=rail_source,
                       nodesets=nodesets, disturbance=disturbance, steps="".join(steps))


def run(name, text):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise trim.MeasurementError(f"ngspice failed on {name}, exit {result.returncode}")
    return folder, result.stdout


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def bits(code):
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def start(name, points, stop=SEED_US):
    """Regulator started from zero at each point, with its last results, node
    voltages and, for a settling start, the judged window of VOUT. Every
    start runs its first FINE_US at the fine step, all points in one deck, and
    is then continued from that state alone."""
    files = [f"{name}_fine_{index}.raw" for index in range(len(points))]
    steps = []
    for (code, temp, rail, load), state in zip(points, files):
        steps.append(START.format(code=code, temp=temp, rail=rail, load=load, rload=trim.TARGET_V / load, disturb="",
                                  step=FINE_STEP_NS, uic=" uic", stop=FINE_US, record=FINE_US - 0.2,
                                  late=FINE_US - 0.1, early=FINE_US - 0.2, keep=SEED_KEEP.format(state=state),
                                  **bits(code)))
    folder, text = run(name, deck("pwl(0 0 2u {vrail})", "", steps))
    false_state(points, trim.parse_points(text, points))
    return [continued(f"{name}_{index}", point, waveform.final_state(folder / state), stop - FINE_US)
            for index, (point, state) in enumerate(zip(points, files))]


def continued(name, point, state, stop):
    """A start continued from its state at FINE_US for stop more
    microseconds, with its results, final state and, for a settling start,
    the judged window of VOUT, all on the continued run's own time."""
    settle = stop + FINE_US > SEED_US
    window = 0.5 if settle else 0.1
    begin = stop - trim.JUDGED_SETTLED_US
    record = begin - 2 * window if settle else stop - 2 * window
    code, temp, rail, load = point
    keep = SETTLE_KEEP if settle else SEED_KEEP
    step = START.format(code=code, temp=temp, rail=rail, load=load, rload=trim.TARGET_V / load, disturb="",
                        step=CONTINUED_STEP_NS, uic="", stop=stop, record=record, late=stop - window,
                        early=stop - 2 * window,
                        keep=keep.format(state=f"{name}.raw", wave=f"{name}.txt", early=stop - 2 * window), **bits(code))
    folder, text = run(name, deck("{vrail}", trim.ic_lines(state), [step]))
    results = trim.parse_points(text, [point])
    false_state([point], results)
    judged_window = (folder / f"{name}.txt", begin * 1e-6, stop * 1e-6) if settle else None
    return results[0], waveform.final_state(folder / f"{name}.raw"), judged_window


def false_state(points, results):
    wrong = [point for point, (_, _, nbias) in zip(points, results) if not nbias <= trim.NBIAS_MAX_V]
    if wrong:
        raise trim.MeasurementError(f"start at {wrong[0]} ends in a false state")


def hold(name, points, state, disturbed):
    """VOUT, drift and NBIAS at each point, steered by one started state, with
    the file of each point's operating point and, for a disturbed point, the
    judged window of VOUT."""
    files = [f"{name}_{index}.raw" for index in range(len(points))]
    waves = [f"{name}_{index}.txt" for index in range(len(points))]
    begin = CHECK_US + RECOVERY_US
    stops = [begin + trim.judged_us(point) if disturbed else CHECK_US for point in points]
    steps = []
    for (code, temp, rail, load), file, wave, stop in zip(points, files, waves, stops):
        if disturbed:
            step, current, record = DISTURBED_STEP_NS, DISTURB_A, f"    wrdata {wave} v(vout)\n"
        else:
            step, current, record = CHECK_STEP_NS, 0, ""
        steps.append(HOLD.format(code=code, temp=temp, rail=rail, load=load, rload=trim.TARGET_V / load,
                                 disturb=f"alterparam idist={current:g}\n",
                                 target=trim.TARGET_V, suspect=trim.SUSPECT_V, assist_off=trim.ASSIST_OFF_V,
                                 state=file, step=step, stop=stop, check=CHECK_US, check_from=CHECK_US - 0.5,
                                 record=record, **bits(code)))
    disturbance = DISTURBANCE.format(check=CHECK_US, width=DISTURB_NS)
    folder, text = run(name, deck("{vrail}", trim.nodeset_lines(state), steps, disturbance))
    windows = [(folder / wave, begin * 1e-6, stop * 1e-6) if disturbed else None for wave, stop in zip(waves, stops)]
    return trim.parse_points(text, points), [folder / file for file in files], windows


def judged(points, results, states):
    """Results with the drift of a point set to 1 V, a false state, where its
    operating point or final state holds a node outside VSS and the rail."""
    marked = []
    for (_, _, rail, _), (vout, drift, nbias), state in zip(points, results, states):
        if not isinstance(state, dict):
            state = waveform.final_state(state) if state.is_file() else {}
        if not state or trim.outside_rails(state, rail):
            drift = 1.0
        marked.append((vout, drift, nbias))
    return marked


def extremes(window):
    """Highest and lowest VOUT over a judged window."""
    path, begin, end = window
    columns = waveform.load(path, ["v(vout)"], end)
    return waveform.extremes(columns["time"], columns["v(vout)"], begin)


# Points taken from a start of their own in this sample, with their result,
# final state and judged window, so that measure and verify do not start the
# same point twice and a settled point can steer its neighbours.
SETTLED = {}


def simulate(name, points, states, disturbed=False):
    """VOUT, drift and NBIAS at each point, from the started state of its
    rail, and for disturbed points the judged window of each.

    The resistor model admits steady false states, which a short transient
    does not leave, and an operating point steered by a state at another
    temperature and load lands in one now and then. Such a point is solved
    again, steered by the operating point of its nearest solved neighbour on
    the same rail. A point that still lands far from regulation is taken from
    a start of its own, from zero at its own temperature, load and code, run
    until VOUT has settled. Such a start counts as disturbed, and its judged
    window is its end.
    """
    results = {point: SETTLED[point][0] for point in points if point in SETTLED}
    solved = {point: SETTLED[point][1] for point in results}
    windows = {point: SETTLED[point][2] for point in results}
    for rail in sorted({point[2] for point in points if point not in results}):
        group = [point for point in points if point[2] == rail and point not in results]
        found, files, judged_windows = hold(f"{name}_{rail:g}V", group, states[rail], disturbed)
        results.update(zip(group, judged(group, found, files)))
        solved.update(zip(group, files))
        windows.update(zip(group, judged_windows))

    suspects = trim.suspects(points, [results[point] for point in points])
    for point in suspects:
        solved.pop(point, None)
    retry = {}
    for point in dict.fromkeys(suspects):
        near = trim.neighbour(point, solved)
        if near is not None:
            retry.setdefault(near, []).append(point)
    for index, (near, group) in enumerate(sorted(retry.items())):
        state = solved[near] if isinstance(solved[near], dict) else waveform.final_state(solved[near])
        found, files, judged_windows = hold(f"{name}_retry_{index}", group, state, disturbed)
        results.update(zip(group, judged(group, found, files)))
        windows.update(zip(group, judged_windows))

    suspects = list(dict.fromkeys(trim.suspects(points, [results[point] for point in points])))
    if suspects:
        # A start from zero is no solver state. Its VOUT may still move at
        # the end where the loop cycles, which its judged window shows, so
        # its drift is left out.
        started = start(f"{name}_settle", suspects, SETTLE_US)
        settled = [(vout, 0.0, nbias) for (vout, _, nbias), _, _ in started]
        results.update(zip(suspects, judged(suspects, settled, [state for _, state, _ in started])))
        windows.update(zip(suspects, [window for _, _, window in started]))
        SETTLED.update((point, (results[point], state, window))
                       for point, (_, state, window) in zip(suspects, started))

    found = [results[point] for point in points]
    wrong = trim.false_states(points, found)
    if wrong:
        raise trim.MeasurementError(f"no true steady state at {len(wrong)} points, first {wrong[0]}")
    return found, [windows[point] for point in points]


# ----------------------------------------------------------------------------
# Trim and hold
# ----------------------------------------------------------------------------

def untrimmable(untrimmed, vout):
    # A regulator that does not regulate cannot be trimmed, so the sample is
    # out of the window with the error it showed.
    print(f"untrimmed_v = {untrimmed:.6f}")
    print(f"worst_error_mv = {trim.error_mv(vout):.3f}")
    print("in_window = 0")


def main():
    temp, rail, load = trim.MEASURE_POINT
    measure = (trim.MEASURE_CODE, temp, rail, load)

    starts = [(trim.MEASURE_CODE, temp, hold_rail, load) for hold_rail in trim.HOLD_RAILS]
    states = {point[2]: state for point, (_, state, _) in zip(starts, start("start", starts))}

    ((untrimmed, _, _),), _ = simulate("measure", [measure], states)
    if not trim.plausible(untrimmed):
        untrimmable(untrimmed, untrimmed)
        return
    code = trim.choose_code(untrimmed)

    ((repeat, _, _), (checked, _, _)), _ = simulate("verify", [measure, (code, temp, rail, load)], states)
    if abs(repeat - untrimmed) > 50e-6:
        raise trim.MeasurementError(f"mismatch draw changed between runs: {untrimmed} V, then {repeat} V")
    if not trim.plausible(checked):
        untrimmable(untrimmed, checked)
        return
    better = trim.choose_code(checked, code)
    if better != code:
        code = better
        ((checked, _, _),), _ = simulate("correct", [(code, temp, rail, load)], states)

    holds, windows = simulate("hold", [(code, *point) for point in trim.hold_points()], states, disturbed=True)
    vouts = [vout for vout, _, _ in holds]
    drift = max(drift for _, drift, _ in holds)
    peaks = [extremes(window) for window in windows]
    judged_values = trim.window_values(vouts, peaks)

    print(f"untrimmed_v = {untrimmed:.6f}")
    print(f"code = {code}")
    print(f"trimmed_v = {checked:.6f}")
    print(f"worst_error_mv = {trim.worst_error_mv(judged_values):.3f}")
    print(f"settle_drift_mv = {drift * 1e3:.3f}")
    print(f"swing_mv = {trim.swing_mv(peaks):.3f}")
    print(f"in_window = {int(trim.in_window(judged_values))}")


if __name__ == "__main__":
    try:
        main()
    except (trim.MeasurementError, waveform.WaveformError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
