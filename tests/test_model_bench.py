# ----------------------------------------------------------------------------
# test_model_bench.py    measurements of the model testbench
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import pytest

from oletagsupply import model

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = bench()


def test_bias_alive_at_80_percent_of_its_final_current():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    current = [0.0, 0.1e-6, 0.5e-6, 0.5e-6]
    # 0.4 uA is reached three quarters of the way from 1 to 2 us
    assert BENCH.bias_alive(time, current) == pytest.approx(1.75e-6)


def test_bias_that_never_starts_is_infinitely_late():
    assert BENCH.bias_alive([0.0, 1e-6], [0.0, 10e-9]) == math.inf


def test_half_rail_rise_follows_the_moving_rail():
    # PG - VRECT/2 is -0.5 V at 1 us and +1 V at 2 us, so it crosses at 4/3 us,
    # not where PG passes a fixed 1.5 V (1.25 us)
    time = [0.0, 1e-6, 2e-6]
    columns = {"time": time, "v(vrect)": [2.0, 3.0, 4.0], "v(pg)": [0.0, 1.0, 3.0]}
    assert BENCH.half_rail_rise(columns, "v(pg)") == pytest.approx(4 / 3 * 1e-6)


def test_half_rail_rise_ignores_falling_edges_and_earlier_rises():
    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    columns = {"time": time, "v(vrect)": [4.0] * 5, "v(pg)": [4.0, 0.0, 0.0, 4.0, 4.0]}
    assert BENCH.half_rail_rise(columns, "v(pg)") == pytest.approx(2.5e-6)
    with pytest.raises(model.ModelError):
        BENCH.half_rail_rise(columns, "v(pg)", after=3e-6)


def climb(rise_at):
    """The reset run's slow climb from 1.9 V at 0.5 us to 2.7 V at 20.5 us,
    with OK_RAIL switching to the rail at rise_at."""
    time = [index * 0.1e-6 for index in range(211)]
    rail = [1.9 * t / 0.5e-6 if t < 0.5e-6 else 1.9 + 0.8 * (t - 0.5e-6) / 20e-6 for t in time]
    rail_ok = [supply if t >= rise_at else 0.0 for t, supply in zip(time, rail)]
    return {"time": time, "v(vrect)": rail, "v(xbor.railok)": rail_ok}


def test_release_threshold_read_on_the_climb():
    # at 11.05 us, halfway between the points at 11.0 and 11.1 us
    assert BENCH.rail_release_threshold(climb(11.05e-6)) == pytest.approx(1.9 + 0.8 * 10.55 / 20, abs=1e-3)


def test_release_threshold_fails_when_ok_rail_is_high_early_or_never_rises():
    with pytest.raises(model.ModelError):
        BENCH.rail_release_threshold(climb(0.0))
    with pytest.raises(model.ModelError):
        BENCH.rail_release_threshold(climb(1.0))


def test_run_that_ends_early_fails(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("time v(vrect) i(vprobe)\n0 0 0\n1e-06 1.0 1e-07\n")
    assert BENCH.load_run(path, ["v(vrect)", "i(vprobe)"], 1e-6)["time"][-1] == 1e-6
    with pytest.raises(model.ModelError):
        BENCH.load_run(path, ["v(vrect)", "i(vprobe)"], 6e-6)
