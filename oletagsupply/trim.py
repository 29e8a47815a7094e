# ----------------------------------------------------------------------------
# trim.py    trim code search and hold check
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

from oletagsupply import divider

TARGET_V = 1.2
WINDOW = 0.015
MEASURE_CODE = 8
MEASURE_POINT = (27.0, 3.3, 10e-6)

HOLD_TEMPS = (-20.0, 27.0, 70.0)
HOLD_RAILS = (2.0, 3.3, 5.0)
HOLD_LOADS = (1e-6, 10e-6, 100e-6)

# A hold point is an operating point followed by a short fine-step transient.
# Over that transient VOUT must stay within this, or the point is no steady
# state and gives no figure.
STEADY_V = 1e-3

# The bias unit nfet carries 0.25 uA near 0.8 V. NBIAS above this is a false
# state of the solver, which no device can hold.
NBIAS_MAX_V = 1.5

# A point this far from the target is solved again from its own start
SUSPECT_V = 0.1

# Nodes left out of the nodesets: those that the testbench's sources set, and
# those inside the poly resistors and the divider. Set at the taps of another
# code, the divider's nodes drove the resistor model's voltage term out of
# range, and the solver fell back to gmin stepping and a false state.
UNSET = re.compile(r"supply|vrect|refsrc|vref|en|t[0-3]|trim[0-3]|.*\.t[12]|.*\.xdiv\..*")

# Nodes that the testbench's sources drive, left out of the initial
# conditions that continue a start
DRIVEN = re.compile(r"supply|refsrc|t[0-3]")

# Nodes whose steady-state value differs from their value at the end of the
# seeding start. The start assist's hold node is still charged 6 us after the
# ramp, and leaks to VSS within 62 us (cells, pass_device, start assist); a
# nodeset at its charged value steered operating points at 27 C, 3.3 V and
# 10 uA, the start's own point, into false states far from regulation.
STEADY_NODES = {"xldo.assist": 0.0}

# An operating point that holds the assist's hold node above this is no
# steady state, whatever its VOUT.
ASSIST_OFF_V = 0.1

# Judged window of VOUT after the pulse that disturbs a hold point. At 1 uA a
# cycle grows from the pulse over some 30 us (tt sample 12 at -20 C and 5.0 V:
# 9.3, 20.8 and 35.1 mV peak to peak over the first three 10 us after the
# pulse), so those points are judged longest. A point taken from a start of
# its own is judged over the end of that start.
JUDGED_US = 10
JUDGED_LONG_US = 20
JUDGED_LONG_LOAD_A = 1e-6
JUDGED_SETTLED_US = 20

# No node of a steady state lies more than a junction's drop outside VSS and
# the rail. The resistor model's false states put divider nodes at tens of
# volts while VOUT still read 1.104 V, steady over the check transient.
RAIL_MARGIN_V = 0.5

POINT = re.compile(
    r"^(?:trim|start)_point code=(?P<code>\d+) temp=(?P<temp>\S+) rail=(?P<rail>\S+) "
    r"load=(?P<load>\S+) vout=(?P<vout>\S+) drift=(?P<drift>\S+) nbias=(?P<nbias>\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


def hold_points():
    return [(temp, rail, load) for temp in HOLD_TEMPS for rail in HOLD_RAILS for load in HOLD_LOADS]


def judged_us(point):
    """Length of the judged window of a disturbed hold point."""
    return JUDGED_LONG_US if math.isclose(point[3], JUDGED_LONG_LOAD_A) else JUDGED_US


def predict(vout_measured, code_measured, code):
    """VOUT at another code, scaled by the tap ratio."""
    return vout_measured * divider.tap(code_measured) / divider.tap(code)


def plausible(vout):
    """A VOUT that a trim code can still bring into the window."""
    return 0.5 < vout < 2.0


def choose_code(vout_measured, code_measured=MEASURE_CODE, target=TARGET_V):
    """Code whose predicted VOUT lies nearest the target."""
    if not plausible(vout_measured):
        raise MeasurementError(f"implausible VOUT {vout_measured} V at code {code_measured}")
    return min(divider.CODES, key=lambda code: abs(predict(vout_measured, code_measured, code) - target))


def trimmed(vout_measured, code_measured=MEASURE_CODE):
    """Code to program and the VOUT predicted for it. A VOUT that no code
    brings into the window fails."""
    code = choose_code(vout_measured, code_measured)
    predicted = predict(vout_measured, code_measured, code)
    if not in_window([predicted]):
        raise MeasurementError(f"no code brings {vout_measured} V at code {code_measured} within "
                               f"{TARGET_V} V +- {WINDOW:.1%}: the nearest, code {code}, gives {predicted:.4f} V")
    return code, predicted


def error_mv(vout, target=TARGET_V):
    return (vout - target) * 1e3


def worst_error_mv(vouts, target=TARGET_V):
    """Signed error of the point farthest from the target."""
    if not vouts:
        raise MeasurementError("no VOUT to judge")
    return error_mv(max(vouts, key=lambda vout: abs(vout - target)), target)


def window_values(vouts, peaks):
    """Settled VOUT of every hold point, then the highest and lowest VOUT over
    its judged window."""
    if len(vouts) != len(peaks):
        raise MeasurementError(f"{len(vouts)} settled values against {len(peaks)} judged windows")
    return [*vouts, *(value for peak in peaks for value in peak)]


def swing_mv(peaks):
    """Largest peak-to-peak VOUT over the judged windows."""
    if not peaks:
        raise MeasurementError("no judged window")
    if any(not high >= low for high, low in peaks):
        raise MeasurementError("a judged window has its highest VOUT below its lowest")
    return max(high - low for high, low in peaks) * 1e3


def in_window(vouts, target=TARGET_V, window=WINDOW):
    return all(abs(vout - target) <= window * target for vout in vouts)


def nodeset_lines(state):
    """Nodesets that steer an operating point to a state read from a run."""
    state = {node: STEADY_NODES.get(node, value) for node, value in state.items()}
    lines = [f".nodeset v({node})={value:.6g}" for node, value in sorted(state.items())
             if not UNSET.fullmatch(node)]
    if not lines:
        raise MeasurementError("no node left to set")
    return "\n".join(lines) + "\n"


def ic_lines(state):
    """Initial conditions that continue a run from its state: every node but
    those that a source drives, at its own value."""
    lines = [f".ic v({node})={value:.10g}" for node, value in sorted(state.items()) if not DRIVEN.fullmatch(node)]
    if not lines:
        raise MeasurementError("no node left to set")
    return "\n".join(lines) + "\n"


def suspects(points, results, target=TARGET_V):
    """Points far from regulation, or in a false state."""
    wrong = false_states(points, results)
    return [point for point, (vout, _, _) in zip(points, results)
            if point in wrong or not abs(vout - target) <= SUSPECT_V]


def false_states(points, results):
    """Points that moved over their check transient or hold an impossible bias."""
    return [point for point, (_, drift, nbias) in zip(points, results)
            if not (drift <= STEADY_V and nbias <= NBIAS_MAX_V)]


def neighbour(point, solved):
    """The solved point nearest to a point on the same rail, or None.

    Nearest means the same code and temperature first, then the load nearest
    in decades, then the temperature nearest; a tie takes the lower load and
    then the lower temperature, so the choice does not depend on the order of
    the solved points.
    """
    code, temp, rail, load = point
    candidates = [other for other in solved if other[2] == rail and other != point]
    if not candidates:
        return None
    return min(candidates, key=lambda other: (other[0] != code, other[1] != temp,
                                              abs(math.log10(other[3] / load)), abs(other[1] - temp),
                                              other[3], other[1], other[0]))


def outside_rails(state, rail, margin=RAIL_MARGIN_V):
    """Nodes of a state that lie outside VSS and the rail by more than the margin."""
    if not state:
        raise MeasurementError("no node voltage to judge")
    return sorted(node for node, value in state.items() if not -margin <= value <= rail + margin)


def number(text, line, error=MeasurementError):
    """A finite number read from a simulator line, or error naming the line."""
    try:
        value = float(text)
    except ValueError as cause:
        raise error(f"unreadable line: {line!r}") from cause
    if not math.isfinite(value):
        raise error(f"unreadable line: {line!r}")
    return value


def parse_points(text, expected):
    """VOUT, its drift over the check transient and NBIAS at each point asked for."""
    points = []
    for line in text.splitlines():
        if line.startswith(("trim_point", "start_point")):
            match = POINT.match(line)
            if not match:
                raise MeasurementError(f"unreadable line: {line!r}")
            try:
                point = (int(match["code"]), float(match["temp"]), float(match["rail"]), float(match["load"]))
            except ValueError as error:
                raise MeasurementError(f"unreadable line: {line!r}") from error
            points.append((point, tuple(number(match[name], line) for name in ("vout", "drift", "nbias"))))
    asked = [(code, temp, rail, load) for code, temp, rail, load in expected]
    got = [point for point, _ in points]
    if len(got) != len(asked) or any(
            g[0] != a[0] or abs(g[1] - a[1]) > 1e-9 or abs(g[2] - a[2]) > 1e-9 or abs(g[3] - a[3]) > 1e-15
            for g, a in zip(got, asked)):
        raise MeasurementError(f"expected {len(asked)} operating points, read {len(got)} that differ")
    return [result for _, result in points]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m oletagsupply.trim",
        description="Trim code for VOUT measured at code 8, 27 C, 3.3 V and 10 uA.")
    parser.add_argument("vout", type=float, metavar="VOUT_AT_CODE_8", help="measured VOUT in volts")
    arguments = parser.parse_args(argv)
    try:
        code, predicted = trimmed(arguments.vout)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code {code} (TRIM3..TRIM0 = {code:04b}), predicted VOUT {predicted:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
