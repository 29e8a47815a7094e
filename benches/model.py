#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model testbench: block runs feeding the Python model
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oletagsupply import divider, model, netlist, trim, waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

# Forced rails of the rectifier runs, from empty to beyond the limiter's clamp
RAILS_V = (0.1, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0)

# Follower runs: (rail, load) at the trim script's point, at the corner's
# rail, and at the lightest and heaviest loads
FOLLOWER_VOUT_V = 0.6

RAIL_STOP_S = 200e-9
FOLLOWER_STOP_S = 2e-6
START_STOP_S = 6e-6
RAMP_START_S = 0.6e-6
RAMP_STOP_S = 20.5e-6
RESET_STEP_S = 24e-6
RESET_STOP_S = 30e-6
NOISE_LOAD_A = 50e-6
NOISE_BAND_HZ = (10, 100e3)
LOAD_OHM = 12e3

# Blocks of the noise run, as placed in its deck
NOISE_TOP = [
    ("xbias", "bias", ["vrect", "nbias", "0"]),
    ("xldo", "ldo", ["vrect", "vout", "vref", "trim3", "trim2", "trim1", "trim0", "en", "pg", "nbias",
                     "fb_pg", "0"]),
    ("xbor", "bor", ["vrect", "vout", "vref", "fb_pg", "nbias", "en", "pg_bor", "reset_n", "0"]),
]

# Elements of the noise deck that belong to the testbench, not to the IP
BENCH_NOISE = ("rrail", "rref", "rt0", "rt1", "rt2", "rt3", "ren", "rpg", "rload")

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

HEAD = """model {name}
.include {header}
.include {netlist}
.include {root}/cells/ldo.spice
"""

TIES = """Vref0  refsrc 0     {vref}
Rref   refsrc vref  10k
Rt3    vrect  trim3 10k
Rt2    trim2  0     10k
Rt1    trim1  0     10k
Rt0    trim0  0     10k
Ren    vrect  en    10k
"""

RAIL = """.include {root}/benches/rf_drive.spice
.param vrail=1

* rectifier and limiter on a forced rail
Xrf    rfp rfn rf_drive
Xrect  rfp rfn vrect 0 rectifier
Xlimit vrect 0 limiter
Vrail  supply 0 {{vrail}}
Rrail  supply vrect 2

* storage capacitor alone, for its value at this corner
Vcap   ctop 0 dc 0 ac 1
Xcap   ctop 0 mim_200p

.control
ac lin 1 1meg 1meg
let rail_capacitance = abs(imag(i(vcap))) / (2 * pi * 1e6)
echo "rail_capacitance = $&rail_capacitance"
foreach rail {rails}
  alterparam vrail=$rail
  reset
  tran 50p {stop} 0 50p
  let iearly = 0
  let ilate = 1
  meas tran iearly avg i(vrail) from=100n to=150n
  meas tran ilate avg i(vrail) from=150n to=200n
  let drift = ilate - iearly
  let reached = time[length(time) - 1]
  echo "rail_point rail=$rail current=$&ilate drift=$&drift reached=$&reached"
end
.endc
.end
"""

# The bias unit copy on NBIAS reads the bias current, as in bias_start
PROBE = """Vprobe vrect  probe 0
Xprobe probe  nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
"""

BIAS = """Vrail  rail   0     PWL({curve})
Rrail  rail   vrect 2
Xbias  vrect  nbias 0 bias
{probe}
.save v(vrect) i(vprobe)
.control
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 2n uic
wrdata bias.txt v(vrect) i(vprobe)
.endc
.end
"""

REGULATOR = """Vrail  rail   0     PWL({curve})
Rrail  rail   vrect 2
{ties}
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor
Rload  vout  0 {load}
{probe}
.save v(vrect) v(vout) v(pg) i(vprobe) i(vrail)
.control
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 2n uic
wrdata {file}.txt v(vrect) v(vout) v(pg) i(vprobe) i(vrail)
.endc
.end
"""

# The rail climbs slowly through the release threshold while power good is
# low, then steps to the rail that the start-up reaches at power good. VOUT
# and FB_PG then step through the power-good trip, as the divider would move
# them.
RESET = """Vrail  rail   0     PWL(0 0 0.5u 1.9 20.5u 2.7 21u {high})
Rrail  rail   vrect 2
{ties}
Xbias  vrect  nbias 0 bias
Vvout  outsrc 0     PWL(0 0 1u 1.0 {step} 1.0 {edge} 1.2)
Rvout  outsrc vout  10
Vfbpg  pgsrc  0     PWL(0 0 1u {fb_low} {step} {fb_low} {edge} {fb_high})
Rfbpg  pgsrc  fb_pg 10k
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0 bor
.save v(vrect) v(xbor.railok) v(pg) v(reset_n)
.control
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 5n uic
wrdata reset.txt v(vrect) v(xbor.railok) v(pg) v(reset_n)
.endc
.end
"""

# Error amplifier and pass device as a follower, FB on VOUT, with PG and EN
# high as in regulation. Each point is an operating point checked by 2 us of
# fine-step transient, which a false operating point does not survive. C_out
# stays on VOUT, because without it the follower rang at 1 uA at ss_cold.
# itl1=500: at ss_cold, 3.3 V, 10 uA the operating point needs more than the
# default 100 Newton steps; ngspice's gmin and source stepping then fail and
# its transient fallback settles on VOUT at the rail with PGATE below ground.
# DN and UP are off in regulation and set so; without them the operating
# point at ff_hot, 5.0 V and 10 uA landed with VOUT near VSS.
FOLLOWER = """.param vrail=3.3 rload=60k
.options itl1=500
Vrail  supply 0     {{vrail}}
Rrail  supply vrect 2
{ties}
Rpg    vrect  pg    10k
Xbias  vrect  nbias 0 bias
Xamp   vrect  vref  vout pgate nbias dn up assist ben act_n 0 error_amp
Xpass  vrect  pgate vout en pg nbias dn up assist ben act_n 0 pass_device
Rload  vout   0     {{rload}}
Xout   vout   0     mim_200p
.nodeset v(vout)={vout} v(nbias)=0.8 v(dn)=0 v(up)=0
.control
{steps}
.endc
.end
"""

FOLLOWER_STEP = """alterparam vrail={rail}
alterparam rload={rload}
reset
op
let vo = 0
let vstart = -1
let reached = 0
if abs(v(vout) - {vout}) < 0.1
  tran 5n 2u 0 5n
  let vo = 0
  let vstart = -1
  meas tran vstart find v(vout) at=0
  meas tran vo avg v(vout) from=1.5u to=2u
  let reached = time[length(time) - 1]
end
let offset = vo - {vref}
let drift = abs(vo - vstart)
echo "follower_point rail={rail} load={load} offset=$&offset drift=$&drift reached=$&reached"
"""

# The regulator at 50 uA with power good tied high, led to its regulating
# state and checked, as in the psrr testbench. Each res_xhigh_po body is a
# noiseless behavioural element in ngspice, so every body of the blocks gets
# a noise copy: a resistor of the body's value on a node of its own, whose
# voltage drives a current of value over R across the body. That adds the
# body's 4kT/R of current noise and nothing else.
NOISE = """Vrail  rail   0     dc {rail} ac 1
Rrail  rail   vrect 2
{ties}
Rpg    vrect  pg    10k
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg_bor reset_n 0          bor
Rload  vout  0 {load}
{copies}
.nodeset v(pg_bor)={rail} v(vout)=1.2 v(reset_n)=1.2 v(xldo.fb)=0.6 v(fb_pg)=0.66
+ v(nbias)=0.8 v(xldo.pgate)={gate} v(xldo.xpass.cc)={gate}
+ v(xldo.xpass.low)=0 v(xldo.xpass.low_n)={rail} v(xldo.xpass.sense)={sense}
+ v(xldo.xpass.start)=0 v(xldo.xpass.start_n)={rail}
+ v(xldo.xdiv.u093)=0.558 v(xldo.xdiv.u100)=0.600 v(xldo.xdiv.u109)=0.654
+ v(xldo.up)=0 v(xldo.dn)=0 v(xldo.xamp.cmpd)={rail}
.control
set plausible = 0
foreach setting sparse gmin=1e-12 noopiter gmin=1e-14 gminsteps=50
  if $plausible = 0
    option $setting
    op
    let vout_op = v(vout)
    let pg_op   = v(pg)
    let rail_op = v(vrect)
    let plausible = (vout_op gt 1.1) & (vout_op lt 1.3) & (pg_op gt 0.5*rail_op)
    set plausible = $&plausible
  end
end
if $plausible
  echo "noise_vout_v = $&vout_op"
  option sparse
  noise v(vout) vrail dec 20 {start} {stop} 1
  setplot noise2
  print all
else
  echo "no plausible operating point"
end
.endc
.end
"""

COPY = """Rcopy{index} ncopy{index} 0 {{{value}}}
Gcopy{index} {a} {b} ncopy{index} 0 {{1/({value})}}
"""


def body_expression(width, length):
    # the kit's own sheet resistance and poly bias, so the copy follows the corner
    return (f"sw_sky130_fd_pr__res_xhigh_po_rs*({length}-{model.LENGTH_OFFSET_UM})"
            f"/({width}-{model.WIDTH_OFFSET_UM}+2*sw_polycd-0.0672*max(0.69-{width},0))")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def environment(name):
    try:
        return os.environ[name]
    except KeyError as error:
        raise model.ModelError(f"{name} is not set; run through signoff") from error


def deck(name, body, **values):
    head = HEAD.format(name=name, header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       root=ROOT)
    return head + body.format(root=ROOT, **values)


def run(name, text):
    environment("SIGNOFF_DIR")
    return TRIM_BENCH.run(f"model_{name}", text)


def pwl(curve):
    return " ".join(f"{time:.6g} {voltage:.6g}" for time, voltage in curve)


def ties():
    return TIES.format(vref=environment("SIGNOFF_VREF"))


def load_run(path, names, stop):
    """Columns of a run's wrdata file, which must reach the end of the run."""
    columns = waveform.load(path, names)
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise model.ModelError(f"{path.name} ends at {columns['time'][-1]} s, before {stop} s")
    return columns


def first_rise(time, values, level, after=0.0, what="signal"):
    rises = [crossing for crossing in waveform.crossings(time, values, level, "rise") if crossing >= after]
    if not rises:
        raise model.ModelError(f"{what} never rises through {level:g}")
    return rises[0]


def half_rail_rise(columns, name, after=0.0):
    """First time a logic node rises through half the rail."""
    time = columns["time"]
    difference = [value - rail / 2 for value, rail in zip(columns[name], columns["v(vrect)"])]
    return first_rise(time, difference, 0.0, after, name)


def bias_alive(time, current):
    """Time the bias current first reaches 80% of its final value, infinite
    when the bias has not started by the end of the run."""
    final = current[-1]
    if not final > 50e-9:
        return math.inf
    return first_rise(time, current, 0.8 * final, what="bias current")


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def rectifier_runs():
    _, text = run("rail", deck("rail", RAIL, rails=" ".join(f"{rail:g}" for rail in RAILS_V),
                                  stop=RAIL_STOP_S))
    currents = model.rail_points(text, RAILS_V, RAIL_STOP_S)
    capacitance = model.figures(text, ["rail_capacitance"])["rail_capacitance"]
    return currents, capacitance


def bias_run(curve):
    folder, _ = run("bias", deck("bias", BIAS, curve=pwl(curve), probe=PROBE, stop=START_STOP_S))
    columns = load_run(folder / "bias.txt", ["v(vrect)", "i(vprobe)"], START_STOP_S)
    return bias_alive(columns["time"], columns["i(vprobe)"])


def regulator_run(name, curve):
    """Regulator start on a rail curve: time from bias alive to power good, and
    the current that the blocks draw from the rail against time."""
    folder, _ = run(name, deck(name, REGULATOR, file=name, curve=pwl(curve), ties=ties(), probe=PROBE,
                               load=LOAD_OHM, stop=START_STOP_S))
    columns = load_run(folder / f"{name}.txt", ["v(vrect)", "v(vout)", "v(pg)", "i(vprobe)", "i(vrail)"],
                       START_STOP_S)
    drawn = (columns["time"], [-current for current in columns["i(vrail)"]])
    alive = bias_alive(columns["time"], columns["i(vprobe)"])
    if math.isinf(alive):
        return math.inf, drawn
    try:
        good = half_rail_rise(columns, "v(pg)", alive)
    except model.ModelError:
        # power good never rises on this rail
        return math.inf, drawn
    return good - alive, drawn


def reset_run(rail_at_power_good):
    high = max(rail_at_power_good, 2.7)
    ratio = divider.POWER_GOOD_TAP / divider.UNITS
    folder, _ = run("reset", deck("reset", RESET, ties=ties(), high=f"{high:.4f}", step=RESET_STEP_S,
                                  edge=RESET_STEP_S + 100e-9, fb_low=f"{1.0 * ratio:.4f}",
                                  fb_high=f"{1.2 * ratio:.4f}", stop=RESET_STOP_S))
    columns = load_run(folder / "reset.txt", ["v(vrect)", "v(xbor.railok)", "v(pg)", "v(reset_n)"], RESET_STOP_S)
    time = columns["time"]
    release_v = rail_release_threshold(columns)
    good = half_rail_rise(columns, "v(pg)", RESET_STEP_S)
    early = waveform.crossings(time, columns["v(reset_n)"], 0.6, "rise")
    if early and early[0] < good:
        raise model.ModelError(f"RESET_N rose at {early[0]} s, before power good")
    reset = first_rise(time, columns["v(reset_n)"], 0.6, good, "RESET_N")
    return release_v, reset - good


def rail_release_threshold(columns):
    """Rail at the last rise of OK_RAIL on the slow climb. OK_RAIL must be low
    when the climb begins, because it is undefined while the rail is too low
    to run the comparator."""
    time, rail, rail_ok = columns["time"], columns["v(vrect)"], columns["v(xbor.railok)"]
    difference = [ok - supply / 2 for ok, supply in zip(rail_ok, rail)]
    if waveform.value_at(time, difference, RAMP_START_S) > 0:
        raise model.ModelError("OK_RAIL is high at 1.9 V, below the release threshold")
    rises = [crossing for crossing in waveform.crossings(time, difference, 0.0, "rise")
             if RAMP_START_S <= crossing <= RAMP_STOP_S]
    if not rises:
        raise model.ModelError("OK_RAIL never rises on the climb to 2.7 V")
    return waveform.value_at(time, rail, rises[-1])


def follower_runs(rail):
    points = [(model.MEASURE_RAIL_V, model.MEASURE_LOAD_A), (rail, model.MEASURE_LOAD_A),
              (model.MEASURE_RAIL_V, min(trim.HOLD_LOADS)), (model.MEASURE_RAIL_V, max(trim.HOLD_LOADS))]
    points = list(dict.fromkeys(points))
    steps = [FOLLOWER_STEP.format(rail=point_rail, load=load, rload=f"{FOLLOWER_VOUT_V / load:.6g}",
                                  vout=FOLLOWER_VOUT_V, vref=environment("SIGNOFF_VREF"))
             for point_rail, load in points]
    _, text = run("follower", deck("follower", FOLLOWER, ties=ties(), vout=FOLLOWER_VOUT_V, steps="".join(steps)))
    offsets = model.follower_points(text, points, trim.STEADY_V, FOLLOWER_STOP_S)
    return dict(zip(points, offsets))


def transistor_run(rail, temp):
    point = (trim.MEASURE_CODE, temp, rail, model.MEASURE_LOAD_A)
    (_, state, _), = TRIM_BENCH.start("agree_start", [point])
    found, _ = TRIM_BENCH.simulate("agree", [point], {rail: state})
    (vout, _, _), = found
    return vout


def noise_run(rail):
    text = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text() + (ROOT / "cells" / "ldo.spice").read_text()
    bodies = netlist.poly_bodies(text, NOISE_TOP)
    copies = "".join(COPY.format(index=index, a=a, b=b, value=body_expression(width, length))
                     for index, (_, a, b, width, length) in enumerate(bodies))
    _, output = run("noise", deck("noise", NOISE, rail=rail, ties=ties(), load=f"{1.2 / NOISE_LOAD_A:.6g}",
                                  copies=copies, gate=f"{rail - 1.1:.3f}", sense=f"{rail - 1.2:.3f}",
                                  start=f"{NOISE_BAND_HZ[0]:g}", stop=f"{NOISE_BAND_HZ[1]:g}"))
    vout = model.figures(output, ["noise_vout_v"])["noise_vout_v"]
    contributions = model.noise_contributions(output, lambda device: device not in BENCH_NOISE)
    copied = {name: value for name, value in contributions.items() if name.startswith("rcopy")}
    if len(copied) != len(bodies):
        raise model.ModelError(f"noise of {len(copied)} body copies read, {len(bodies)} placed")
    total, left_out = model.output_noise(contributions)
    bodies_only, _ = model.output_noise(copied)
    return vout, total, bodies_only, len(bodies), left_out


def trim_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The trim testbench's runner and regulator start serve this testbench too
TRIM_BENCH = trim_bench()


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def main():
    rail = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    vref = float(environment("SIGNOFF_VREF"))

    # start-up
    # The rail is first charged by the rectifier alone. The regulator started
    # on that rail gives the current that the blocks draw, and the rail is
    # charged once more against that current, on which bias and regulator
    # start again.
    currents, capacitance = rectifier_runs()
    unloaded = model.loaded_rail_curve(RAILS_V, currents, capacitance, [0.0, START_STOP_S], [0.0, 0.0],
                                       START_STOP_S)
    _, (times, drawn) = regulator_run("regulator_unloaded", model.thinned(unloaded))
    loaded = model.loaded_rail_curve(RAILS_V, currents, capacitance, times, drawn, START_STOP_S)
    curve = model.thinned(loaded)
    bias = bias_run(curve)
    regulator, _ = regulator_run("regulator", curve)
    power_good = model.power_good_time(bias, regulator)
    rail_at_power_good = waveform.value_at([t for t, _ in loaded], [v for _, v in loaded],
                                           min(power_good, START_STOP_S))
    release_v, reset_delay = reset_run(rail_at_power_good)
    rail_release = model.crossing_time(loaded, release_v)
    release = model.release_time(rail_release, power_good, reset_delay)

    # untrimmed output and code
    offsets = follower_runs(rail)
    vout_model = model.untrimmed_vout(vref, model.reference_offset(offsets), model.line_term(offsets, rail),
                                      model.load_term(offsets, model.MEASURE_LOAD_A))
    vout_transistors = transistor_run(rail, temp)

    # noise
    noise_vout, noise, noise_bodies, body_count, left_out = noise_run(rail)

    if math.isinf(release):
        print(f"model: the rail ends at {loaded[-1][1]:.3f} V and RESET_N is never released", file=sys.stderr)
    print(f"rail_capacitance_pf = {capacitance * 1e12:.4f}")
    print(f"settled_rail_v = {model.settled_rail(RAILS_V, currents):.4f}")
    print(f"loaded_rail_v = {loaded[-1][1]:.4f}")
    print(f"release_threshold_v = {release_v:.4f}")
    print(f"rail_release_us = {rail_release * 1e6:.4f}")
    print(f"bias_alive_us = {bias * 1e6:.4f}")
    print(f"regulator_start_us = {regulator * 1e6:.4f}")
    print(f"power_good_us = {power_good * 1e6:.4f}")
    print(f"reset_delay_us = {reset_delay * 1e6:.4f}")
    print(f"release_us = {release * 1e6:.4f}")
    print(f"offset_mv = {model.reference_offset(offsets) * 1e3:.4f}")
    print(f"vout_model_v = {vout_model:.6f}")
    print(f"vout_transistors_v = {vout_transistors:.6f}")
    print(f"agreement_mv = {abs(vout_model - vout_transistors) * 1e3:.4f}")
    print(f"code = {model.predicted_code(vout_model)}")
    print(f"noise_vout_v = {noise_vout:.5f}")
    print(f"noise_bodies_uv = {noise_bodies * 1e6:.4f}")
    print(f"noise_bodies = {body_count}")
    print(f"noise_left_out = {len(left_out)}")
    print(f"noise_uv = {noise * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, trim.MeasurementError, waveform.WaveformError, netlist.NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
