# ----------------------------------------------------------------------------
# model.py    untrimmed output, trim code, start-up time and noise
# ----------------------------------------------------------------------------

import math
import re

from oletagsupply import divider, trim

# Operating point at which the trim script measures
MEASURE_RAIL_V = 3.3
MEASURE_LOAD_A = 10e-6

# Kit geometry of res_xhigh_po: effective length and width of the body, for
# the noise copies of the model testbench
LENGTH_OFFSET_UM = 0.0592
WIDTH_OFFSET_UM = 0.056


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Untrimmed output
# ----------------------------------------------------------------------------

def untrimmed_vout(vref, offset, line, load, code=trim.MEASURE_CODE):
    """VOUT at a code: the reference and the amplifier's offset over the
    divider ratio, plus the rail and load terms, each in volts at VOUT."""
    return (vref + offset) / divider.ratio(code) + line + load


def reference_offset(offsets):
    """Input offset at the trim script's rail and load, in volts at the input.

    offsets maps (rail, load) to the follower's VOUT minus VREF."""
    return _lookup(offsets, (MEASURE_RAIL_V, MEASURE_LOAD_A))


def line_term(offsets, rail, code=trim.MEASURE_CODE):
    """Change of VOUT from the measuring rail to rail, at the measuring load."""
    shift = _lookup(offsets, (rail, MEASURE_LOAD_A)) - _lookup(offsets, (MEASURE_RAIL_V, MEASURE_LOAD_A))
    return shift / divider.ratio(code)


def load_term(offsets, load_current, code=trim.MEASURE_CODE):
    """Change of VOUT from the measuring load to load_current, at the measuring rail,
    from a straight line through the lightest and heaviest loads run."""
    loads = sorted(load for rail, load in offsets if abs(rail - MEASURE_RAIL_V) < 1e-9)
    if len(loads) < 2:
        raise ModelError("load term needs the follower at two loads on the measuring rail")
    light, heavy = loads[0], loads[-1]
    slope = (_lookup(offsets, (MEASURE_RAIL_V, heavy)) - _lookup(offsets, (MEASURE_RAIL_V, light))) / (heavy - light)
    return slope * (load_current - MEASURE_LOAD_A) / divider.ratio(code)


def _lookup(table, key):
    for point, value in table.items():
        if all(abs(a - b) <= 1e-9 * max(1.0, abs(b)) for a, b in zip(point, key)):
            return value
    raise ModelError(f"no follower run at rail {key[0]} V, load {key[1]} A")


def predicted_code(vout_at_code_8):
    """Code that the trim script would program for this VOUT at code 8."""
    return trim.choose_code(vout_at_code_8)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def rail_current(rails, currents, rail):
    """Rectifier current into the rail at a rail voltage, linear between runs and
    flat beyond the first and last."""
    if len(rails) != len(currents) or len(rails) < 2:
        raise ModelError("rail current needs at least two runs")
    if any(b <= a for a, b in zip(rails, rails[1:])):
        raise ModelError("rail voltages must rise")
    if rail <= rails[0]:
        return currents[0]
    for (v0, i0), (v1, i1) in zip(zip(rails, currents), zip(rails[1:], currents[1:])):
        if rail <= v1:
            return i0 + (i1 - i0) * (rail - v0) / (v1 - v0)
    return currents[-1]


def settled_rail(rails, currents):
    """Rail at which the rectifier's current first falls to zero (the limiter's clamp)."""
    for (v0, i0), (v1, i1) in zip(zip(rails, currents), zip(rails[1:], currents[1:])):
        if i0 > 0 >= i1:
            return v0 + i0 * (v1 - v0) / (i0 - i1)
    if currents[0] <= 0:
        return rails[0]
    return math.inf


def loaded_rail_curve(rails, currents, capacitance, load_times, load_currents, stop, step=1e-9):
    """Rail against time from field-on when the blocks on the rail draw
    load_currents at load_times as well: C dV/dt = I(V) - I_load(t), stepped
    forward in time. The rail does not fall below 0 V."""
    if capacitance <= 0:
        raise ModelError(f"rail capacitance {capacitance} F is not positive")
    if len(load_times) != len(load_currents) or len(load_times) < 2:
        raise ModelError("the load current needs at least two points")
    curve = [(0.0, 0.0)]
    voltage = 0.0
    index = 0
    for number in range(1, int(round(stop / step)) + 1):
        time = number * step
        while index < len(load_times) - 2 and load_times[index + 1] < time:
            index += 1
        t0, t1 = load_times[index], load_times[index + 1]
        share = min(max((time - t0) / (t1 - t0), 0.0), 1.0)
        load = load_currents[index] + share * (load_currents[index + 1] - load_currents[index])
        voltage = max(0.0, voltage + step * (rail_current(rails, currents, voltage) - load) / capacitance)
        curve.append((time, voltage))
    return curve


def crossing_time(curve, level):
    """First time a (time, voltage) curve reaches level, infinite if never."""
    for (t0, v0), (t1, v1) in zip(curve, curve[1:]):
        if v0 < level <= v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return math.inf


def thinned(curve, points=200):
    """A few points of a long curve, first and last kept, for a PWL source."""
    stride = max(1, len(curve) // points)
    kept = curve[::stride]
    if kept[-1] != curve[-1]:
        kept.append(curve[-1])
    return kept


def power_good_time(bias_alive, regulator_start):
    """Field-on to power good: the bias comes alive, then the regulator starts."""
    return bias_alive + regulator_start


def release_time(rail_release, power_good, reset_delay):
    """Field-on to RESET_N: the later of rail release and power good, then the
    reset path's delay."""
    return max(rail_release, power_good) + reset_delay


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def output_noise(contributions):
    """Total rms noise from integrated rms contributions, which add in power.

    ngspice gives a fully-on nfet_g5v0d10v5 a negative thermal noise, whose
    integral it prints as nan. Those devices are left out and counted."""
    power = 0.0
    left_out = []
    for name, value in contributions.items():
        if math.isnan(value):
            left_out.append(name)
            continue
        if value < 0 or math.isinf(value):
            raise ModelError(f"noise of {name} is {value}")
        power += value * value
    if not power > 0:
        raise ModelError("no noise contribution read")
    return math.sqrt(power), left_out


# ----------------------------------------------------------------------------
# Reading the simulator's output
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^(?P<name>[A-Za-z_][\w.#]*)\s*=\s*(?P<value>\S+)\s*$")


def figures(text, names):
    """Values printed as 'name = value' for each name asked for. A name that
    is missing, printed twice or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise ModelError(f"{match['name']} printed twice")
        found[match["name"]] = _number(match["value"], line)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"simulator output lacks {', '.join(missing)}")
    return found


def _number(text, line):
    return trim.number(text, line, ModelError)


def _point_lines(text, prefix, pattern, names):
    """The numbers of every line that starts with prefix, in order. A line
    with that prefix that pattern does not read fails."""
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ModelError(f"unreadable line: {line!r}")
        yield tuple(_number(match[name], line) for name in names)


RAIL_POINT = re.compile(
    r"^rail_point rail=(?P<rail>\S+) current=(?P<current>\S+) drift=(?P<drift>\S+) reached=(?P<reached>\S+)\s*$")


def rail_points(text, rails, stop, drift_share=0.05, drift_floor=10e-6):
    """Rectifier current at each forced rail, in the order asked for. A run
    that stopped before stop fails, and so does a point whose current still
    moved over the second half of its run by more than drift_share of itself
    or drift_floor, whichever is larger. The floor serves the rails near the
    clamp, where the current itself is near zero."""
    found = []
    for rail, current, drift, reached in _point_lines(text, "rail_point", RAIL_POINT,
                                                      ("rail", "current", "drift", "reached")):
        if reached < stop * (1 - 1e-6):
            raise ModelError(f"rectifier run at {rail} V stopped at {reached} s")
        if abs(drift) > max(drift_share * abs(current), drift_floor):
            raise ModelError(f"rectifier current at {rail} V still moving by {drift} A")
        found.append((rail, current))
    if [round(rail, 6) for rail, _ in found] != [round(rail, 6) for rail in rails]:
        raise ModelError(f"expected rectifier runs at {list(rails)} V, read {[rail for rail, _ in found]}")
    return [current for _, current in found]


FOLLOWER_POINT = re.compile(
    r"^follower_point rail=(?P<rail>\S+) load=(?P<load>\S+) offset=(?P<offset>\S+) drift=(?P<drift>\S+) "
    r"reached=(?P<reached>\S+)\s*$")


def follower_points(text, points, steady, stop):
    """Offset at each (rail, load) asked for, in order. A point whose check
    transient stopped before stop, or whose VOUT moved by more than steady over
    it, is no steady state and fails."""
    found = []
    for rail, load, offset, drift, reached in _point_lines(text, "follower_point", FOLLOWER_POINT,
                                                           ("rail", "load", "offset", "drift", "reached")):
        if reached < stop * (1 - 1e-6):
            raise ModelError(f"follower at {rail} V, {load} A stopped at {reached} s")
        if not drift <= steady:
            raise ModelError(f"follower at {rail} V, {load} A is no steady state (drift {drift} V)")
        found.append(((rail, load), offset))
    read = [point for point, _ in found]
    if len(read) != len(points) or any(abs(a[0] - b[0]) > 1e-9 or abs(a[1] - b[1]) > 1e-15
                                       for a, b in zip(read, points)):
        raise ModelError(f"expected follower runs at {points}, read {read}")
    return [offset for _, offset in found]


NOISE_LINE = re.compile(r"^onoise_total[._](?P<device>\S+)\s*=\s*(?P<value>\S+)\s*$")


def noise_contributions(text, keep):
    """Integrated output noise of each device whose name keep accepts, read
    from ngspice's noise summary. The parts of a device's noise (1/f, thermal,
    drain current, resistances), printed under the device's name with a
    suffix, are left to its total."""
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError as error:
            raise ModelError(f"unreadable line: {line!r}") from error
        found.setdefault(match["device"], value)
    totals = {name: value for name, value in found.items()
              if not any(name.startswith(other + ".") or name.startswith(other + "_")
                         for other in found if other != name)}
    kept = {name: value for name, value in totals.items() if keep(name)}
    if not kept:
        raise ModelError("no device noise read")
    return kept
