#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gap_post.py    reset hold through a field gap
# ----------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from oletagsupply import waveform  # noqa: E402

# stop time of gap.sp
STOP_S = 3e-6

RESET_LEVEL_V = 0.6


def figures(columns):
    time, reset, vrect = columns["time"], columns["v(reset_n)"], columns["v(vrect)"]
    falls = waveform.crossings(time, reset, RESET_LEVEL_V, "fall")
    held = reset[0] > RESET_LEVEL_V and not falls and reset[-1] > RESET_LEVEL_V
    return {"held": int(held), "vrect_min_v": min(vrect), "reset_min_v": min(reset)}


def main():
    return waveform.report("gap.txt", ["v(reset_n)", "v(vrect)"], figures, stop=STOP_S)


if __name__ == "__main__":
    sys.exit(main())
