#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# enable_post.py    reset and recovery around an EN low pulse
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from oletagsupply import waveform  # noqa: E402

# stop time of enable.sp
STOP_S = 50e-6

WINDOW_V = (1.182, 1.218)
RESET_LEVEL_V = 0.6
SETTLE_WINDOW_S = 1e-6

# A recovery must be followed by this much of the run inside the window, so
# a regulator that is still outside near the end gives no recovery figure.
HOLD_S = 1e-6


def inside(vout):
    return WINDOW_V[0] <= vout <= WINDOW_V[1]


def enable_edges(time, enable):
    """Falling and then rising edge of EN at half of its highest level."""
    level = 0.5 * max(enable)
    falls = waveform.crossings(time, enable, level, "fall")
    if not falls:
        raise waveform.WaveformError("EN never falls")
    rises = [t for t in waveform.crossings(time, enable, level, "rise") if t > falls[0]]
    if not rises:
        raise waveform.WaveformError("EN never rises after it falls")
    return falls[0], rises[0]


def window_entry(time, vout, last):
    """Time at which VOUT enters the window after sample last, the last one outside."""
    edge = WINDOW_V[0] if vout[last] < WINDOW_V[0] else WINDOW_V[1]
    share = (vout[last] - edge) / (vout[last] - vout[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def reset_low_ok(time, vout, reset, fall, rise):
    """RESET_N is never high with VOUT outside the window once EN has fallen,
    rises again after EN returns with VOUT inside at every rise, and ends high."""
    for t, v, r in zip(time, vout, reset):
        if t >= fall and r > RESET_LEVEL_V and not inside(v):
            return 0
    releases = [t for t in waveform.crossings(time, reset, RESET_LEVEL_V, "rise") if t > rise]
    if not releases or reset[-1] <= RESET_LEVEL_V:
        return 0
    if not all(inside(waveform.value_at(time, vout, t)) for t in releases):
        return 0
    return 1


def figures(columns):
    time, vout, reset, enable = (columns[name] for name in ("time", "v(vout)", "v(reset_n)", "v(en)"))
    fall, rise = enable_edges(time, enable)

    # regulating before EN falls
    if fall - SETTLE_WINDOW_S < time[0]:
        raise waveform.WaveformError("EN falls before the output has had time to settle")
    settled = waveform.mean(time, vout, fall - SETTLE_WINDOW_S, fall)
    if not inside(settled):
        raise waveform.WaveformError(f"VOUT is {settled:.4f} V before EN falls, not in regulation")

    after_fall = [v for t, v in zip(time, vout) if t >= fall]
    result = {
        "reset_low_ok": reset_low_ok(time, vout, reset, fall, rise),
        "vout_min_v": min(after_fall),
    }

    # last entry into the window after EN rises
    outside = [i for i, (t, v) in enumerate(zip(time, vout)) if t >= rise and not inside(v)]
    if not outside:
        result["recover_us"] = 0.0
    elif outside[-1] < len(time) - 1:
        entry = window_entry(time, vout, outside[-1])
        if entry <= time[-1] - HOLD_S:
            result["recover_us"] = (entry - rise) * 1e6
    return result


def main():
    return waveform.report("enable.txt", ["v(vout)", "v(reset_n)", "v(en)"], figures, stop=STOP_S)


if __name__ == "__main__":
    sys.exit(main())
