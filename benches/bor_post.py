#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bor_post.py    reset release and assert levels of the rail sweep
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from oletagsupply import waveform  # noqa: E402

# The rail passes 1.9 V at 40 us on the way up and starts down from 2.7 V at
# 300 us, so the release lies between and the assertion after.
RISING_FROM_S = 40e-6
RISING_TO_S = 290e-6
FALLING_FROM_S = 300e-6
FLOOR_V = 0.05


def figures(columns):
    time, vrect, vout, reset = (columns[name] for name in ("time", "v(vrect)", "v(vout)", "v(reset_n)"))
    # RESET_N against half of VOUT, held at least 50 mV while VOUT is still low
    edge = [r - max(0.5 * v, FLOOR_V) for r, v in zip(reset, vout)]
    rises = [t for t in waveform.crossings(time, edge, 0.0, "rise") if RISING_FROM_S <= t <= RISING_TO_S]
    falls = [t for t in waveform.crossings(time, edge, 0.0, "fall") if t >= FALLING_FROM_S]
    result = {}
    if rises:
        result["release_v"] = waveform.value_at(time, vrect, rises[0])
    if falls:
        result["assert_v"] = waveform.value_at(time, vrect, falls[0])
    if rises and falls:
        result["hysteresis_mv"] = (result["release_v"] - result["assert_v"]) * 1e3
    return result


def main():
    return waveform.report("bor.txt", ["v(vrect)", "v(vout)", "v(reset_n)"], figures)


if __name__ == "__main__":
    sys.exit(main())
