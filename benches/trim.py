#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    trim testbench: measure, trim, verify and hold
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oletagsupply import trim  # noqa: E402

DECK = """trim testbench
.include {header}
.include {netlist}
.include {root}/cells/ldo.spice

.param vrail=3.3 iload=10u b0=0 b1=0 b2=0 b3=1

* rail, reference and tie-offs
Vrail  supply 0    pwl(0 0 2u {{vrail}})
Rrail  supply vrect 2
Vref   refsrc 0    {vref}
Rref   refsrc vref 10k
Bt0    t0 0 V={{b0}}*v(vrect)
Bt1    t1 0 V={{b1}}*v(vrect)
Bt2    t2 0 V={{b2}}*v(vrect)
Bt3    t3 0 V={{b3}}*v(vrect)
Rt0    t0 trim0 10k
Rt1    t1 trim1 10k
Rt2    t2 trim2 10k
Rt3    t3 trim3 10k
Ren    vrect en 10k
Iload  vout 0 {{iload}}

* chain without the rectifier, whose floating stage node stalls the solver
* while the rail is forced with no field
Xlimit vrect 0                                                  limiter
Xstore vrect 0                                                  mim_200p
Xbias  vrect nbias 0                                            bias
Xldo   vrect vout vref trim3 trim2 trim1 trim0 en pg nbias fb_pg 0 ldo
Xout   vout 0                                                   mim_200p
Xbor   vrect vout vref fb_pg nbias en pg reset_n 0              bor

.save v(vout)

.control
{steps}
.endc
.end
"""

STEP = """alterparam vrail={rail}
alterparam iload={load}
alterparam b0={b0}
alterparam b1={b1}
alterparam b2={b2}
alterparam b3={b3}
reset
option temp={temp}
unlet vo vearly
tran 50n 50u 0 200n uic
meas tran vo avg v(vout) from=45u to=50u
meas tran vearly avg v(vout) from=40u to=45u
let drift = abs(vo - vearly)
echo "trim_point code={code} temp={temp} rail={rail} load={load} vout=$&vo drift=$&drift"
"""


def deck(points):
    steps = []
    for code, temp, rail, load in points:
        bits = {f"b{bit}": (code >> bit) & 1 for bit in range(4)}
        steps.append(STEP.format(code=code, temp=temp, rail=rail, load=load, **bits))
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, vref=os.environ.get("SIGNOFF_VREF", "0.6"), steps="".join(steps))


def simulate(name, points):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(deck(points))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise trim.MeasurementError(f"ngspice failed on {name}, exit {result.returncode}")
    return trim.parse_points(result.stdout, points)


def untrimmable(untrimmed, vout):
    # A regulator that starts into a wrong state cannot be trimmed, so the
    # sample is out of the window with the error it showed.
    print(f"untrimmed_v = {untrimmed:.6f}")
    print(f"worst_error_mv = {trim.error_mv(vout):.3f}")
    print("in_window = 0")


def main():
    temp, rail, load = trim.MEASURE_POINT
    measure = (trim.MEASURE_CODE, temp, rail, load)

    untrimmed, _ = simulate("measure", [measure])[0]
    if not trim.plausible(untrimmed):
        untrimmable(untrimmed, untrimmed)
        return
    code = trim.choose_code(untrimmed)

    (repeat, _), (checked, _) = simulate("verify", [measure, (code, temp, rail, load)])
    if abs(repeat - untrimmed) > 50e-6:
        raise trim.MeasurementError(f"mismatch draw changed between runs: {untrimmed} V, then {repeat} V")
    if not trim.plausible(checked):
        untrimmable(untrimmed, checked)
        return
    better = trim.choose_code(checked, code)
    if better != code:
        code = better
        checked, _ = simulate("correct", [(code, temp, rail, load)])[0]

    holds = simulate("hold", [(code, *point) for point in trim.hold_points()])
    vouts = [vout for vout, _ in holds]
    drift = max(drift for _, drift in holds)

    print(f"untrimmed_v = {untrimmed:.6f}")
    print(f"code = {code}")
    print(f"trimmed_v = {checked:.6f}")
    print(f"worst_error_mv = {trim.worst_error_mv(vouts):.3f}")
    print(f"settle_drift_mv = {drift * 1e3:.3f}")
    print(f"in_window = {int(trim.in_window(vouts))}")


if __name__ == "__main__":
    try:
        main()
    except (trim.MeasurementError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
