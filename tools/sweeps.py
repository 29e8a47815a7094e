#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweeps.py    trim-code, load and rail sweeps at one corner
# ----------------------------------------------------------------------------

import argparse
import datetime
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oletagsupply import divider, trim  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = ["rectifier", "limiter", "bias", "error_amp", "pass_device", "divider", "bor", "mim_200p"]
LEVELS = {"typ": "typical", "high": "high", "low": "low"}

CODES = list(divider.CODES)
LOADS = [1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6]
RAILS = [2.0, 2.25, 2.5, 2.75, 3.0, 3.3, 3.5, 4.0, 4.5, 5.0]


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "oletagsupply.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"sweeps: no corner {name}")


def header(entry):
    process = entry["process"]
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    nominal = {"typ": "nom", "high": "high", "low": "low"}
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{nominal[res]}.spice",
             f".include {KIT}/continuous/parameters_cap_{nominal[cap]}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{LEVELS[res]}__cap_{LEVELS[cap]}.spice",
              f".include {KIT}/rescap/res_{LEVELS[res]}__cap_{LEVELS[cap]}__lin.spice"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    return "\n".join(lines)


def points(entry):
    temp = entry["temp"]
    sweep = [(code, temp, 3.3, 10e-6) for code in CODES]
    sweep += [(8, temp, 3.3, load) for load in LOADS]
    sweep += [(8, temp, rail, 10e-6) for rail in RAILS]
    return sweep


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    entry = corner(args.corner)

    folder = ROOT / "build" / "sweeps" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_VREF=str(entry["params"]["vref"]))
    (folder / "header.spice").write_text(header(entry))
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    (folder / "empty.spice").write_text("* cells come with the header\n")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "empty.spice")

    sys.path.insert(0, str(ROOT / "benches"))
    import trim as bench  # noqa: E402

    sweep = points(entry)
    starts = [(trim.MEASURE_CODE, 27.0, rail, 10e-6) for rail in sorted({rail for _, _, rail, _ in sweep})]
    states = {point[2]: state for point, (_, state, _) in zip(starts, bench.start("start", starts))}
    vouts, _ = bench.simulate("sweeps", sweep, states)
    rows = []
    for (code, temp, rail, load), (vout, _, _) in zip(sweep, vouts):
        error = trim.error_mv(vout)
        mark = "in" if trim.in_window([vout]) else "OUT"
        rows.append(f"| {code:>4} | {temp:>6g} | {rail:>5.2f} | {load * 1e6:>6g} | {vout:.5f} | {error:>+7.2f} | {mark:>6} |")

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    report = ROOT / "runs" / f"sweeps_{args.corner}.md"
    report.write_text("\n".join([
        f"# Sweeps at {args.corner}",
        "",
        f"Made by `make sweeps CORNER={args.corner}` (tools/sweeps.py) on {stamp}, schematic netlists.",
        "Untrimmed codes at 3.3 V and 10 uA, then load and rail at code 8. Points outside 1.2 V +- 1.5% are marked OUT.",
        "Each point is an operating point steered by the state of a regulator started from zero at its rail,",
        "checked by 2 us of fine-step transient, as in the trim testbench.",
        "",
        "| code | temp C | rail V | load uA | VOUT V | error mV | window |",
        "|---:|---:|---:|---:|---:|---:|---:|",
        *rows, ""]))
    print(report.read_text())


if __name__ == "__main__":
    main()
