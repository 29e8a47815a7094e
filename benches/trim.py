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
reset
option temp={temp}
"""

# Start from zero with a 1 ns step, so that the regulator finds its own state.
# At the end of the rail ramp a 200 ns step, and once even a 5 ns step, jumped
# into a false state with NBIAS near 3.2 V.
START = POINT_SETUP + """unlet vo vearly nb
tran 1n {stop}u {early}u 1n uic
meas tran vo avg v(vout) from={late}u to={stop}u
meas tran vearly avg v(vout) from={early}u to={late}u
meas tran nb avg v(nbias) from={late}u to={stop}u
let drift = abs(vo - vearly)
write {state}
echo "start_point code={code} temp={temp} rail={rail} load={load} vout=$&vo drift=$&drift nbias=$&nb"
"""

# A seeding start only needs to reach the regulating state. A settling start
# must also outlast the start assist, whose cut came up to 62 us after a 1 us
# ramp at ss_cold (design failure note on the light-load release, section Start
# assist), and see the start-up overshoot decay at 1 uA.
SEED_US = 6
SETTLE_US = 90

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
HOLD = POINT_SETUP + """op
write {state}
let vo = 0
let vstart = -1
let nb = 0
if abs(v(vout) - {target}) < {suspect}
  if v(xldo.assist) < {assist_off}
    tran 5n 2u 0 5n
    let vo = 0
    let vstart = -1
    let nb = 0
    meas tran vstart find v(vout) at=0
    meas tran vo avg v(vout) from=1.5u to=2u
    meas tran nb avg v(nbias) from=1.5u to=2u
  end
end
let drift = abs(vo - vstart)
echo "trim_point code={code} temp={temp} rail={rail} load={load} vout=$&vo drift=$&drift nbias=$&nb"
"""


def deck(rail_source, nodesets, steps):
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, vref=os.environ.get("SIGNOFF_VREF", "0.6"), rail=rail_source,
                       nodesets=nodesets, steps="".join(steps))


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
    """Regulator started from zero at each point, with its last results and node voltages."""
    files = [f"{name}_{index}.raw" for index in range(len(points))]
    window = 0.5 if stop > SEED_US else 0.1
    steps = [START.format(code=code, temp=temp, rail=rail, load=load, rload=trim.TARGET_V / load,
                          state=state, stop=stop, late=stop - window, early=stop - 2 * window, **bits(code))
             for (code, temp, rail, load), state in zip(points, files)]
    folder, text = run(name, deck("pwl(0 0 2u {vrail})", "", steps))
    results = trim.parse_points(text, points)
    wrong = [point for point, (_, _, nbias) in zip(points, results) if not nbias <= trim.NBIAS_MAX_V]
    if wrong:
        raise trim.MeasurementError(f"start at {wrong[0]} ends in a false state")
    return [(result, waveform.final_state(folder / state)) for result, state in zip(results, files)]


def hold(name, points, state):
    """VOUT, drift and NBIAS at each point, steered by one started state, with
    the file of each point's operating point."""
    files = [f"{name}_{index}.raw" for index in range(len(points))]
    steps = [HOLD.format(code=code, temp=temp, rail=rail, load=load, rload=trim.TARGET_V / load,
                         target=trim.TARGET_V, suspect=trim.SUSPECT_V, assist_off=trim.ASSIST_OFF_V, state=file, **bits(code))
             for (code, temp, rail, load), file in zip(points, files)]
    folder, text = run(name, deck("{vrail}", trim.nodeset_lines(state), steps))
    return trim.parse_points(text, points), [folder / file for file in files]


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


# Points taken from a start of their own in this sample, with their result
# and final state, so that measure and verify do not start the same point
# twice and a settled point can steer its neighbours.
SETTLED = {}


def simulate(name, points, states):
    """VOUT, drift and NBIAS at each point, from the started state of its rail.

    The resistor model admits steady false states, which a short transient
    does not leave, and an operating point steered by a state at another
    temperature and load lands in one now and then. Such a point is solved
    again, steered by the operating point of its nearest solved neighbour on
    the same rail. A point that still lands far from regulation is taken from
    a start of its own, from zero at its own temperature, load and code, run
    until VOUT has settled.
    """
    results = {point: SETTLED[point][0] for point in points if point in SETTLED}
    solved = {point: SETTLED[point][1] for point in results}
    for rail in sorted({point[2] for point in points if point not in results}):
        group = [point for point in points if point[2] == rail and point not in results]
        found, files = hold(f"{name}_{rail:g}V", group, states[rail])
        results.update(zip(group, judged(group, found, files)))
        solved.update(zip(group, files))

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
        found, files = hold(f"{name}_retry_{index}", group, state)
        results.update(zip(group, judged(group, found, files)))

    suspects = list(dict.fromkeys(trim.suspects(points, [results[point] for point in points])))
    if suspects:
        started = start(f"{name}_settle", suspects, SETTLE_US)
        results.update(zip(suspects, judged(suspects, [result for result, _ in started],
                                            [state for _, state in started])))
        SETTLED.update(zip(suspects, started))

    found = [results[point] for point in points]
    wrong = trim.false_states(points, found)
    if wrong:
        raise trim.MeasurementError(f"no true steady state at {len(wrong)} points, first {wrong[0]}")
    return found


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
    states = {point[2]: state for point, (_, state) in zip(starts, start("start", starts))}

    (untrimmed, _, _), = simulate("measure", [measure], states)
    if not trim.plausible(untrimmed):
        untrimmable(untrimmed, untrimmed)
        return
    code = trim.choose_code(untrimmed)

    (repeat, _, _), (checked, _, _) = simulate("verify", [measure, (code, temp, rail, load)], states)
    if abs(repeat - untrimmed) > 50e-6:
        raise trim.MeasurementError(f"mismatch draw changed between runs: {untrimmed} V, then {repeat} V")
    if not trim.plausible(checked):
        untrimmable(untrimmed, checked)
        return
    better = trim.choose_code(checked, code)
    if better != code:
        code = better
        (checked, _, _), = simulate("correct", [(code, temp, rail, load)], states)

    holds = simulate("hold", [(code, *point) for point in trim.hold_points()], states)
    vouts = [vout for vout, _, _ in holds]
    drift = max(drift for _, drift, _ in holds)

    print(f"untrimmed_v = {untrimmed:.6f}")
    print(f"code = {code}")
    print(f"trimmed_v = {checked:.6f}")
    print(f"worst_error_mv = {trim.worst_error_mv(vouts):.3f}")
    print(f"settle_drift_mv = {drift * 1e3:.3f}")
    print(f"in_window = {int(trim.in_window(vouts))}")


if __name__ == "__main__":
    try:
        main()
    except (trim.MeasurementError, waveform.WaveformError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
