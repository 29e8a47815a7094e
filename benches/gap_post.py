#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gap_post.py    reset hold through a field gap
# ----------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from oletagsupply import waveform  # noqa: E402

RESET_LEVEL_V = 0.6


def figures(columns):
    time, reset, vrect = columns["time"], columns["v(reset_n)"], columns["v(vrect)"]
    falls = waveform.crossings(time, reset, RESET_LEVEL_V, "fall")
    held = reset[0] > RESET_LEVEL_V and not falls and reset[-1] > RESET_LEVEL_V
    return {"held": int(held), "vrect_min_v": min(vrect), "reset_min_v": min(reset)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = waveform.load(folder / "gap.txt", ["v(reset_n)", "v(vrect)"])
    except waveform.WaveformError as error:
        print(f"gap_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures(columns).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
