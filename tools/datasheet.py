#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py    datasheet plots from recorded runs
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oletagsupply import divider, trim, waveform  # noqa: E402

IMAGES = ROOT / "doc" / "img"
SIZE_IN = (6.4, 4.0)
DPI = 100
PLOT_POINTS = 1600
RESET_LEVEL_V = 0.6
WINDOW = (trim.TARGET_V * (1 - trim.WINDOW), trim.TARGET_V * (1 + trim.WINDOW))


class MissingRun(SystemExit):
    pass


def need(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise MissingRun(f"datasheet: {path} is missing, run the testbench that makes it first")
    return path


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def table(path, columns):
    """Rows of the first markdown table in a record, as floats of the named columns."""
    lines = [line for line in need(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"datasheet: {path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SystemExit(f"datasheet: {path} has no column {', '.join(missing)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        try:
            rows.append({name: float(cells[header.index(name)].split()[0]) for name in columns})
        except (ValueError, IndexError) as error:
            raise SystemExit(f"datasheet: {path} has an unreadable row {line!r}") from error
    return rows


def curve(path, names):
    """Columns of a wrdata file of real AC vectors, with the frequency first."""
    lines = need(path).read_text().splitlines()
    header = lines[0].split()
    if header[0] != "frequency" or any(name not in header for name in names):
        raise SystemExit(f"datasheet: {path} lacks frequency or {', '.join(names)}")
    columns = {name: [] for name in ["frequency", *names]}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SystemExit(f"datasheet: {path}:{number} has {len(fields)} fields, not {len(header)}")
        for name in columns:
            columns[name].append(float(fields[header.index(name)]))
    return columns


def view(folder):
    """Whether a signoff run folder simulated the extracted core or schematics only."""
    cells = need(pathlib.Path(folder) / "cells.spice").read_text()
    return "extracted core" if "extracted by Magic" in cells else "schematic"


def run_folders(base, prefix):
    folders = sorted(path for path in need(base).iterdir() if path.is_dir() and path.name.startswith(prefix))
    if not folders:
        raise MissingRun(f"datasheet: {base} holds no run folder {prefix}*")
    return folders


def decimate(columns, points=PLOT_POINTS):
    """Every n-th sample, keeping the last, so that the plot stays small."""
    stride = max(1, len(columns["time"]) // points)
    return {name: values[::stride] + values[-1:] for name, values in columns.items()}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure():
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    path = IMAGES / f"{name}.png"
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def rectifier(record):
    rows = table(record, ["power dBm", "VRECT V", "efficiency %"])
    power = [row["power dBm"] for row in rows]
    fig, left = figure()
    left.plot(power, [row["efficiency %"] for row in rows], "o-", color="tab:blue", label="efficiency")
    left.axhline(25, color="tab:blue", linestyle=":", linewidth=1)
    left.set_xlabel("available power (dBm)")
    left.set_ylabel("efficiency (%)", color="tab:blue")
    left.set_ylim(0, 60)
    right = left.twinx()
    right.plot(power, [row["VRECT V"] for row in rows], "s--", color="tab:red", label="VRECT")
    right.axhline(5.0, color="tab:red", linestyle=":", linewidth=1)
    right.set_ylabel("VRECT (V)", color="tab:red")
    right.set_ylim(0, 6)
    left.grid(True, alpha=0.3)
    left.set_title("Rectifier into 10 kOhm at tt (make rect-power, extracted rectifier)", fontsize=10)
    save(fig, "rect_power")


def codes(record):
    rows = table(record, ["code", "temp C", "rail V", "load uA", "VOUT V"])
    rows = [row for row in rows if row["temp C"] == 27 and row["rail V"] == 3.3 and row["load uA"] == 10]
    by_code = {int(row["code"]): row["VOUT V"] for row in rows}
    if sorted(by_code) != list(divider.CODES):
        raise SystemExit(f"datasheet: {record} lacks codes at 3.3 V and 10 uA")
    fig, axes = figure()
    axes.axhspan(*WINDOW, color="tab:green", alpha=0.15, label="1.2 V +- 1.5%")
    axes.plot(list(divider.CODES), [divider.ideal_vout(code) for code in divider.CODES], "--", color="gray",
              label="ideal, 0.6 V / ratio")
    axes.plot(list(by_code), list(by_code.values()), "o-", color="tab:blue", label="untrimmed")
    axes.set_xlabel("trim code")
    axes.set_ylabel("VOUT (V)")
    axes.set_xticks(list(divider.CODES))
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("VOUT against trim code at tt, 3.3 V, 10 uA (make sweeps, schematic)", fontsize=10)
    save(fig, "trim_codes")


def regulation(record):
    rows = table(record, ["code", "temp C", "rail V", "load uA", "VOUT V"])
    rows = [row for row in rows if row["code"] == trim.MEASURE_CODE and row["temp C"] == 27]
    load = sorted({(row["load uA"], row["VOUT V"]) for row in rows if row["rail V"] == 3.3})
    line = sorted({(row["rail V"], row["VOUT V"]) for row in rows if row["load uA"] == 10})
    if len(load) < 2 or len(line) < 2:
        raise SystemExit(f"datasheet: {record} lacks the load or rail sweep at code 8")
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    left.semilogx([value for value, _ in load], [1e3 * vout for _, vout in load], "o-", color="tab:blue")
    left.set_xlabel("load (uA), rail 3.3 V")
    left.set_ylabel("VOUT (mV)")
    right.plot([value for value, _ in line], [1e3 * vout for _, vout in line], "o-", color="tab:red")
    right.set_xlabel("VRECT (V), load 10 uA")
    left.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    fig.suptitle("Load and line regulation at code 8, tt (make sweeps, schematic)", fontsize=10)
    save(fig, "regulation")


def startup(path):
    columns = waveform.load(path, ["v(vout)", "v(reset_n)", "v(vrect)"])
    release = waveform.crossings(columns["time"], columns["v(reset_n)"], RESET_LEVEL_V, "rise")
    data = decimate(columns)
    time = [1e6 * moment for moment in data["time"]]
    fig, axes = figure()
    axes.plot(time, data["v(vrect)"], color="tab:red", label="VRECT")
    axes.plot(time, data["v(vout)"], color="tab:blue", label="VOUT")
    axes.plot(time, data["v(reset_n)"], color="tab:green", label="RESET_N")
    if release:
        axes.axvline(1e6 * release[-1], color="gray", linestyle=":", linewidth=1)
        axes.annotate(f"release {1e6 * release[-1]:.2f} us", (1e6 * release[-1], 2.6), xytext=(5, 0),
                      textcoords="offset points", fontsize=8)
    axes.set_xlabel("time after field on (us)")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Field-on at tt, +7 dBm, 12 kOhm (chain testbench, {view(pathlib.Path(path).parent)})",
                   fontsize=10)
    save(fig, "startup")


def rejection(base):
    folder = run_folders(base, "tt")[0]
    data = curve(folder / "psrr_curve.txt", ["rejection_db"])
    point = re.search(r"vdd_([\d.]+)", folder.name)
    rail = f"{point[1]} V" if point else "3.3 V"
    fig, axes = figure()
    axes.semilogx(data["frequency"], data["rejection_db"], color="tab:blue")
    axes.axhline(40, color="gray", linestyle=":", linewidth=1)
    axes.axvline(1e3, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VRECT to VOUT rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"Supply rejection at tt, {rail}, 50 uA (psrr testbench, {view(folder)})", fontsize=10)
    save(fig, "psrr")


def loop(base):
    folders = run_folders(base, "tt")
    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    styles = {"2.0": "-", "5.0": "--"}
    colours = {"1u": "tab:blue", "100u": "tab:red"}
    for folder in folders:
        point = re.search(r"iload_(\w+?)_vdd_([\d.]+)", folder.name)
        if not point:
            raise SystemExit(f"datasheet: {folder} names no load and rail")
        load, rail = point[1], point[2]
        data = curve(folder / "loop_curve.txt", ["gdb", "gph"])
        inside = [index for index, frequency in enumerate(data["frequency"]) if 1e2 <= frequency <= 1e8]
        frequency = [data["frequency"][index] for index in inside]
        label = f"{load.replace('u', ' uA')}, {rail} V"
        style = dict(color=colours.get(load, "black"), linestyle=styles.get(rail, "-."), label=label)
        upper.semilogx(frequency, [data["gdb"][index] for index in inside], **style)
        lower.semilogx(frequency, [data["gph"][index] for index in inside], **style)
    upper.axhline(0, color="gray", linewidth=0.8)
    lower.axhline(-180, color="gray", linewidth=0.8)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=7, ncol=2)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.set_title(f"Loop gain at tt, broken at FB (loop testbench, {view(folders[0])})", fontsize=10)
    save(fig, "loop_gain")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from recorded runs")
    parser.add_argument("--rect", default="runs/rect_power_tt.md")
    parser.add_argument("--sweeps", default="runs/sweeps_tt.md")
    parser.add_argument("--chain", default="build/signoff/oletagsupply/spec/chain/tt/chain.txt")
    parser.add_argument("--psrr", default="build/sheet_ac/spec/psrr")
    parser.add_argument("--loop", default="build/sheet_ac/spec/loop")
    args = parser.parse_args()

    # every input first, so that a missing run stops before any plot is written
    for path in (args.rect, args.sweeps, args.chain, args.psrr, args.loop):
        need(ROOT / path)

    IMAGES.mkdir(parents=True, exist_ok=True)
    rectifier(ROOT / args.rect)
    codes(ROOT / args.sweeps)
    regulation(ROOT / args.sweeps)
    startup(ROOT / args.chain)
    rejection(ROOT / args.psrr)
    loop(ROOT / args.loop)


if __name__ == "__main__":
    main()
