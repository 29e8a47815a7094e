#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# chain_post.py    release, reset chatter and settled rail of the chain
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from oletagsupply import waveform  # noqa: E402

# stop time of chain.sp
STOP_S = 8e-6

RESET_LEVEL_V = 0.6
SETTLE_WINDOW_S = 0.5e-6


def figures(columns):
    time, vout, reset, vrect = (columns[name] for name in ("time", "v(vout)", "v(reset_n)", "v(vrect)"))
    result = {"vrect_max_v": max(vrect)}
    rises = waveform.crossings(time, reset, RESET_LEVEL_V, "rise")
    if not rises:
        return result
    falls = waveform.crossings(time, reset, RESET_LEVEL_V, "fall")
    release = rises[-1]
    result["release_us"] = release * 1e6
    result["reset_falls"] = sum(1 for fall in falls if fall > rises[0])
    result["vout_at_release_v"] = waveform.value_at(time, vout, release)
    if reset[-1] > RESET_LEVEL_V:
        result["vout_v"] = waveform.mean(time, vout, time[-1] - SETTLE_WINDOW_S, time[-1])
    return result


def main():
    return waveform.report("chain.txt", ["v(vout)", "v(reset_n)", "v(vrect)"], figures, stop=STOP_S)


if __name__ == "__main__":
    sys.exit(main())
