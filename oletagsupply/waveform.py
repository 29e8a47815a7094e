# ----------------------------------------------------------------------------
# waveform.py    reading and measuring ngspice transient data
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys


STOP_TOLERANCE = 1e-6


class WaveformError(RuntimeError):
    pass


def load(path, names, stop=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    With stop given, a run that ends before it is refused, because ngspice
    leaves the points up to an aborted time step in the file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    index = [header.index(name) for name in wanted]
    columns = {name: [] for name in wanted}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError as error:
            raise WaveformError(f"{path}:{number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number} is not finite")
        for name, value in zip(wanted, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} has time running backwards")
    if stop is not None and time[-1] < stop * (1 - STOP_TOLERANCE):
        raise WaveformError(f"{path} ends at {time[-1]:.6g} s, before the stop time of {stop:.6g} s")
    return columns


def crossings(time, values, level, edge):
    """Times at which values pass level, rising or falling, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before >= 0 > after:
            share = before / (before - after)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when} s lies outside the run")
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def mean(time, values, start, stop):
    """Time-weighted mean from start to stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start} to {stop} s lies outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def extremes(time, values, start):
    """Highest and lowest value from start to the end of the run, with the
    value at start interpolated."""
    if not time[0] <= start < time[-1]:
        raise WaveformError(f"window from {start} s lies outside the run")
    window = [value_at(time, values, start)] + [v for t, v in zip(time, values) if t > start]
    return max(window), min(window)


def report(filename, names, figures, stop=None):
    """Print the figures of a run's wrdata file as name = value lines. A file
    that cannot be read, a short run or a waveform that the figures cannot
    judge prints no figure and returns 1."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(load(folder / filename, names, stop))
    except WaveformError as error:
        print(f"{filename}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def final_state(path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().splitlines()
    fields = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            variables_at = number
            break
        key, _, value = line.partition(":")
        fields[key] = value.strip()
    else:
        raise WaveformError(f"{path} has no variable list")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path} has no readable header") from error
    if fields.get("Flags") != "real" or count < 2 or points < 1:
        raise WaveformError(f"{path} is not a real-valued ASCII raw file with data")

    names = []
    for line in lines[variables_at + 1:variables_at + 1 + count]:
        parts = line.split()
        if len(parts) < 3:
            raise WaveformError(f"{path} has a garbled variable line: {line!r}")
        names.append(parts[1])
    try:
        values_at = lines.index("Values:", variables_at + count)
    except ValueError as error:
        raise WaveformError(f"{path} has no values") from error

    numbers = [line.split()[-1] for line in lines[values_at + 1:] if line.strip()]
    if len(numbers) != count * points:
        raise WaveformError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    try:
        last = [float(value) for value in numbers[-count:]]
    except ValueError as error:
        raise WaveformError(f"{path} has a value that is not numeric") from error
    if not all(math.isfinite(value) for value in last):
        raise WaveformError(f"{path} has a value that is not finite")

    state = {}
    for name, value in zip(names, last):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = value
    if not state:
        raise WaveformError(f"{path} holds no node voltage")
    return state
