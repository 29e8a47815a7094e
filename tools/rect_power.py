#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rect_power.py    rectifier efficiency against available input power
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import sweeps  # noqa: E402
from oletagsupply import waveform  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "rectifier.spice"
POWERS_DBM = [float(dbm) for dbm in range(-2, 11)]
DEFAULT_AMPLITUDE_V = 0.7
LOAD_OHM = 10e3
STOP_NS = 1100
WINDOW_NS = 55
STEP_PS = 20
FINE_STEP_PS = 5
PASSES = 3

# Near -2 dBm the rail climbs back from the dip of each start almost linearly
# over a whole short run, so a point that has not settled after its short
# runs gets two runs four times as long.
LONG_STOP_NS = 4400
LONG_PASSES = 2

# Settled means at most DRIFT_MV between the last two windows, as the rect
# testbench measures it, and at most LATE_MV over the second half of the run.
DRIFT_MV = 0.2
LATE_MV = 1.0

# A point whose efficiency is this far from the mean of its two neighbours is
# run again with the fine step before it is recorded.
NEIGHBOUR_PCT = 3.0

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

DECK = """rect_power: rectifier, limiter and storage capacitor into 10 kOhm at {dbm:+.2f} dBm
.include {header}
.include {root}/benches/rf_drive.spice
.temp {temp}

Xrf    RFP RFN rf_drive{amplitude}
Xrect  RFP RFN VRECT 0 rectifier
Xlimit VRECT 0 limiter
Xstore VRECT 0 mim_200p
Rload  VRECT 0 {load:g}

.ic v(VRECT)={start:.6f} v(Xrect.MID)={half:.6f}

.tran {step}p {stop}n 0 {step}p

.control
save v(VRECT)
run
linearize v(VRECT)
let last     = length(time) - 1
let window   = {points}
let late     = v(VRECT)[last - window + 1, last]
let early    = v(VRECT)[last - 2 * window + 1, last - window]
let vrect_v  = mean(late)
let vrect_drift_mv = 1000 * (vrect_v - mean(early))
print vrect_v
print vrect_drift_mv
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(VRECT)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Source and efficiency
# ----------------------------------------------------------------------------

def amplitude(dbm):
    """Amplitude of each source of rf_drive for an available power."""
    return math.sqrt(1e-3 * 10 ** (dbm / 10) * 100)


def available_w(amplitude_v):
    return amplitude_v ** 2 / 100


def source_parameter(amplitude_v):
    # The default amplitude is left to rf_drive, so that the point is the rect testbench's own source
    return "" if amplitude_v == DEFAULT_AMPLITUDE_V else f" amp={amplitude_v!r}"


def efficiency_pct(vrect, amplitude_v):
    return 100 * vrect * vrect / LOAD_OHM / available_w(amplitude_v)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def run(folder, name, entry, amplitude_v, start, step, stop):
    text = DECK.format(dbm=10 * math.log10(available_w(amplitude_v) / 1e-3), header=folder / "header.spice",
                       root=ROOT, temp=entry["temp"], amplitude=source_parameter(amplitude_v), load=LOAD_OHM, start=start,
                       half=start / 2, step=step, stop=stop, points=WINDOW_NS * 1000 // step, name=name)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"rect_power: ngspice failed on {name}, exit {result.returncode}")

    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() in ("vrect_v", "vrect_drift_mv"):
            figures[key.strip()] = float(value)
    if len(figures) != 2:
        raise SystemExit(f"rect_power: {name} printed no rail figures")

    columns = waveform.load(folder / f"{name}.txt", ["v(VRECT)"])
    means = window_means(columns["v(VRECT)"], WINDOW_NS * 1000 // step)
    if abs(means[-1] - figures["vrect_v"]) > 1e-3:
        raise SystemExit(f"rect_power: {name} waveform and printed rail disagree")
    return figures["vrect_v"], figures["vrect_drift_mv"], means


def window_means(values, points):
    """Mean rail in each window of the linearized run, counted back from its end."""
    means = []
    for end in range(len(values), points, -points):
        window = values[end - points:end]
        means.insert(0, sum(window) / len(window))
    return means


def settled(means):
    late = means[-1] - means[len(means) // 2]
    return abs(means[-1] - means[-2]) * 1e3 <= DRIFT_MV and abs(late) * 1e3 <= LATE_MV


def restart(means, start):
    """Rail to start the next run from, and the end value that it aims at.

    The pump and the match ring up from rest on every run and take a dip out
    of the rail in the first tens of ns, which then recovers with the rail's
    own time constant. An exponential through three window means gives the
    end value and, extrapolated back to zero, the dip. The next run starts
    that dip above the end value, so that it stays near it throughout.
    """
    first, middle, last = 3, (3 + len(means) - 1) // 2, len(means) - 1
    rise, fall = means[middle] - means[first], means[last] - means[middle]
    if rise != 0 and 0 < fall / rise < 0.95:
        ratio = fall / rise
        final = means[last] + fall * ratio / (1 - ratio)
        tau = -(middle - first) * WINDOW_NS / math.log(ratio)
        at_zero = final - (final - means[first]) * math.exp((first + 0.5) * WINDOW_NS / tau)
        dip = max(min(start - at_zero, 0.1), -0.1)
    else:
        final = means[last] + 2 * (means[last] - means[1])
        dip = 0.0
    final = max(min(final, means[last] + 0.5), means[last] - 0.5)
    return max(min(final + dip, 4.95), 0.2), final


# ----------------------------------------------------------------------------
# One point, run until settled
# ----------------------------------------------------------------------------

def settle(folder, entry, label, amplitude_v, start, step=STEP_PS):
    history = []
    stops = [STOP_NS] * PASSES + [LONG_STOP_NS] * LONG_PASSES
    for attempt, stop in enumerate(stops, start=1):
        name = f"{label}_{step}ps_{attempt}"
        vrect, drift, means = run(folder, name, entry, amplitude_v, start, step, stop)
        history.append((start, vrect, drift, means))
        if settled(means):
            break
        start, _ = restart(means, start)
    return {"amplitude": amplitude_v, "vrect": vrect, "drift": drift, "runs": attempt,
            "late": 1e3 * (means[-1] - means[len(means) // 2]), "settled": settled(means),
            "history": history, "step": step}


def first_guess(dbm):
    # A third of the available power into the load, held below the clamp
    return min(math.sqrt(0.35 * 1e-3 * 10 ** (dbm / 10) * LOAD_OHM), 4.7)


def label_of(dbm):
    sign = "m" if dbm < 0 else "p"
    return f"{sign}{abs(dbm):04.1f}dbm".replace(".", "_")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record(corner, results, rerun):
    rows = []
    for dbm, point in sorted(results.items()):
        power_w = available_w(point["amplitude"])
        mark = "" if point["settled"] else " not settled"
        rows.append(f"| {dbm:>+6.2f} | {power_w * 1e3:>6.3f} | {point['vrect']:>6.4f} | "
                    f"{efficiency_pct(point['vrect'], point['amplitude']):>6.2f} | "
                    f"{point['drift']:>+6.3f} | {point['late']:>+6.2f} | {point['runs']:>2}{mark} |")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    fine = (f"The points at {', '.join(f'{dbm:+g}' for dbm in rerun)} dBm lay more than {NEIGHBOUR_PCT:g} points "
            f"from the mean of their neighbours and are recorded from a rerun with a {FINE_STEP_PS} ps step."
            if rerun else f"No point lay more than {NEIGHBOUR_PCT:g} points from the mean of its neighbours.")
    return "\n".join([
        f"# Rectifier efficiency against input power at {corner}",
        "",
        f"Made by `make rect-power CORNER={corner}` (tools/rect_power.py) on {stamp}, extracted rectifier",
        "(capacitance only, from `signoff extract signoff/rectifier.toml rectifier`), schematic limiter.",
        "The rectifier, limiter and C_store drive 10 kOhm from the RF source and matching inductor of the RF",
        "testbenches, with the amplitude of the two sources set for each available power. The +6.90 dBm row is",
        "the default amplitude of 0.7 V. Efficiency is the DC power into 10 kOhm over the available power, with",
        f"VRECT the mean over the last {WINDOW_NS} ns of the run, as in the rect testbench. Each run lasts {STOP_NS} ns",
        f"with a {STEP_PS} ps step. A point is run again, from a rail extrapolated from its last run, until VRECT",
        f"moves by at most {DRIFT_MV} mV between the last two {WINDOW_NS} ns windows (drift) and by at most {LATE_MV} mV",
        f"over the second half of the run (late). A point still moving after {PASSES} runs gets up to {LONG_PASSES} runs",
        f"of {LONG_STOP_NS} ns. {fine}",
        "",
        "| power dBm | power mW | VRECT V | efficiency % | drift mV | late mV | runs |",
        "|---:|---:|---:|---:|---:|---:|---:|",
        *rows, ""])


def main():
    parser = argparse.ArgumentParser(description="rectifier efficiency against available input power")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    entry = sweeps.corner(args.corner)

    folder = ROOT / "build" / "rect_power" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    # the rectifier as drawn, in place of its schematic
    if not EXTRACTED.exists():
        raise SystemExit(f"rect_power: {EXTRACTED.relative_to(ROOT)} is missing, make rect-power extracts it")
    header = sweeps.header(entry).replace(f"{ROOT}/cells/rectifier.spice", str(EXTRACTED))
    (folder / "header.spice").write_text(header + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # sweep points and the default amplitude
    points = {dbm: amplitude(dbm) for dbm in POWERS_DBM}
    reference_dbm = round(10 * math.log10(available_w(DEFAULT_AMPLITUDE_V) / 1e-3), 2)
    points[reference_dbm] = DEFAULT_AMPLITUDE_V
    starts = {dbm: first_guess(dbm) for dbm in points}
    starts[reference_dbm] = 4.36

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {dbm: pool.submit(settle, folder, entry, label_of(dbm), points[dbm], starts[dbm]) for dbm in points}
        results = {dbm: job.result() for dbm, job in jobs.items()}

    # outliers against their neighbours on the 1 dB grid
    rerun = []
    for left, middle, right in zip(POWERS_DBM, POWERS_DBM[1:], POWERS_DBM[2:]):
        values = [efficiency_pct(results[dbm]["vrect"], results[dbm]["amplitude"]) for dbm in (left, middle, right)]
        if abs(values[1] - (values[0] + values[2]) / 2) > NEIGHBOUR_PCT:
            rerun.append(middle)
    for dbm in rerun:
        results[dbm] = settle(folder, entry, label_of(dbm), points[dbm], results[dbm]["vrect"], FINE_STEP_PS)

    report = ROOT / "runs" / f"rect_power_{args.corner}.md"
    report.write_text(record(args.corner, results, rerun))
    print(report.read_text())
    for dbm, point in sorted(results.items()):
        trail = ", ".join(f"{start:.4f} -> {vrect:.4f} ({drift:+.2f} mV)" for start, vrect, drift, _ in point["history"])
        print(f"{dbm:+6.2f} dBm: {trail}")
    if not all(point["settled"] for point in results.values()):
        raise SystemExit("rect_power: some points did not settle, see the record")


if __name__ == "__main__":
    main()
