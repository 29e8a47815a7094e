#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sequence_post.py    reset supervision figures of the regulator sequences
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from oletagsupply import waveform  # noqa: E402

RESET_LEVEL_V = 0.6
VOUT_LOW_V = 1.182
VOUT_HIGH_V = 1.218

CASE_KEYS = ("tstop", "tstep", "releases", "falls")
COUNT_KEYS = ("releases", "falls")

# The deck writes the stop time with six digits.
STOP_TOLERANCE = 1e-5


# ----------------------------------------------------------------------------
# Case and run
# ----------------------------------------------------------------------------

def read_case(path):
    """Stop time, step time and expected reset edges that the deck wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise waveform.WaveformError(f"{path} is missing")
    case = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or name not in CASE_KEYS or name in case:
            raise waveform.WaveformError(f"{path}:{number} is not a case line: {line!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise waveform.WaveformError(f"{path}:{number} is not numeric") from error
        if not math.isfinite(value):
            raise waveform.WaveformError(f"{path}:{number} is not finite")
        if name in COUNT_KEYS:
            if value != round(value) or value < 0:
                raise waveform.WaveformError(f"{path}:{number} is not a count")
            value = int(value)
        case[name] = value
    missing = [name for name in CASE_KEYS if name not in case]
    if missing:
        raise waveform.WaveformError(f"{path} lacks {', '.join(missing)}")
    if case["tstop"] <= 0:
        raise waveform.WaveformError(f"{path} gives no stop time")
    return case


def check_complete(time, tstop):
    if time[-1] < tstop * (1 - STOP_TOLERANCE):
        raise waveform.WaveformError(f"run stopped at {time[-1]:.6g} s, before {tstop:.6g} s")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def outside(vout):
    return vout < VOUT_LOW_V or vout > VOUT_HIGH_V


def time_outside(time, vout, reset):
    """Time VOUT spends outside the window while RESET_N is high.

    Both traces are taken as linear between points, and each interval is cut at
    every crossing of the reset level and the window edges, so the figure holds
    no sampling error of its own."""
    total = 0.0
    for i in range(1, len(time)):
        t0, t1 = time[i - 1], time[i]
        cuts = {t0, t1}
        for values, level in ((reset, RESET_LEVEL_V), (vout, VOUT_LOW_V), (vout, VOUT_HIGH_V)):
            before, after = values[i - 1] - level, values[i] - level
            if before * after < 0:
                cuts.add(t0 + before / (before - after) * (t1 - t0))
        cuts = sorted(cuts)
        for start, stop in zip(cuts, cuts[1:]):
            share = ((start + stop) / 2 - t0) / (t1 - t0)
            reset_mid = reset[i - 1] + share * (reset[i] - reset[i - 1])
            vout_mid = vout[i - 1] + share * (vout[i] - vout[i - 1])
            if reset_mid > RESET_LEVEL_V and outside(vout_mid):
                total += stop - start
    return total


def recovery(time, vout, start):
    """Time from start until VOUT enters the window for the last time, or None
    if it ends the run outside."""
    if outside(vout[-1]):
        return None
    entries = waveform.crossings(time, vout, VOUT_LOW_V, "rise")
    entries += waveform.crossings(time, vout, VOUT_HIGH_V, "fall")
    entries = [entry for entry in entries if entry > start]
    return max(entries) - start if entries else 0.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(columns, case):
    """Figures by name, each a number or a list judged value by value."""
    time, vout, reset = columns["time"], columns["v(vout)"], columns["v(reset_n)"]
    check_complete(time, case["tstop"])

    rises = waveform.crossings(time, reset, RESET_LEVEL_V, "rise")
    falls = waveform.crossings(time, reset, RESET_LEVEL_V, "fall")
    result = {"releases": len(rises), "reset_falls": len(falls), "vout_peak_v": max(vout)}

    # release figures only for the expected sequence of edges
    expected = (case["releases"], case["falls"])
    if (len(rises), len(falls)) != expected:
        print(f"RESET_N rose {len(rises)} and fell {len(falls)} times, "
              f"not {expected[0]} and {expected[1]}, no release figure", file=sys.stderr)
    else:
        result["release_us"] = [rise * 1e6 for rise in rises]
        result["vout_at_release_v"] = [waveform.value_at(time, vout, rise) for rise in rises]
        result["outside_us"] = time_outside(time, vout, reset) * 1e6

    # load step figures, only with RESET_N released before the step
    tstep = case["tstep"]
    if tstep < case["tstop"]:
        if waveform.value_at(time, reset, tstep) <= RESET_LEVEL_V:
            print("RESET_N is low at the load step, no step figure", file=sys.stderr)
        else:
            result["step_falls"] = sum(1 for fall in falls if fall > tstep)
            back = recovery(time, vout, tstep)
            if back is None:
                print("VOUT ends the run outside the window, no recovery figure", file=sys.stderr)
            else:
                result["step_recover_us"] = back * 1e6
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        case = read_case(folder / "sequence_case.txt")
        columns = waveform.load(folder / "sequence.txt", ["v(vout)", "v(reset_n)"])
        result = figures(columns, case)
    except waveform.WaveformError as error:
        print(f"sequence_post: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
