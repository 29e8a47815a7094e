# ----------------------------------------------------------------------------
# test_waveform.py    transient measurements and chain figures
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import post
from oletagsupply import waveform



def ramp():
    time = [i * 1e-9 for i in range(11)]
    return time, [t * 1e8 for t in time]   # 0 to 1 V in 10 ns


def test_crossing_of_a_ramp():
    time, values = ramp()
    assert waveform.crossings(time, values, 0.35, "rise") == pytest.approx([3.5e-9])
    assert waveform.crossings(time, values, 0.35, "fall") == []


def test_edges_are_told_apart():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert waveform.crossings(time, values, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert waveform.crossings(time, values, 0.5, "fall") == pytest.approx([1.5, 3.5])
    with pytest.raises(ValueError):
        waveform.crossings(time, values, 0.5, "both")


def test_mean_of_a_ramp_and_a_sine():
    time, values = ramp()
    assert waveform.mean(time, values, 0, 10e-9) == pytest.approx(0.5)
    assert waveform.mean(time, values, 5e-9, 10e-9) == pytest.approx(0.75)
    steps = 2000
    time = [i / steps for i in range(steps + 1)]
    sine = [1.2 + 0.1 * math.sin(2 * math.pi * 4 * t) for t in time]
    assert waveform.mean(time, sine, 0, 1) == pytest.approx(1.2, abs=1e-6)


def test_window_outside_the_run_fails():
    time, values = ramp()
    with pytest.raises(waveform.WaveformError):
        waveform.mean(time, values, -1e-9, 5e-9)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_load_reads_named_columns(tmp_path):
    path = write(tmp_path, "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = waveform.load(path, ["v(b)"])
    assert columns == {"time": [0, 1e-9], "v(b)": [2, 4]}


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n1e-9 2\n",
    "time v(b)\n0 1\n1e-9 x\n",
    "time v(b)\n0 1\n1e-9\n",
    "time v(b)\n0 1\n",
    "time v(b)\n1e-9 1\n0 2\n",
    "time v(b)\n0 1\n1e-9 nan\n",
])
def test_load_refuses_bad_data(tmp_path, text):
    with pytest.raises(waveform.WaveformError):
        waveform.load(write(tmp_path, text), ["v(b)"])


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.load(tmp_path / "none.txt", ["v(b)"])


def chain_columns(reset):
    time = [i * 0.1e-6 for i in range(len(reset))]
    vout = [1.0 + 0.01 * i for i in range(len(reset))]
    return {"time": time, "v(vout)": vout, "v(reset_n)": reset, "v(vrect)": [2.0 + 0.1 * i for i in range(len(reset))]}


def test_chain_release_at_the_last_rise():
    reset = [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    result = post("chain_post").figures(chain_columns(reset))
    assert result["release_us"] == pytest.approx(0.55)
    assert result["reset_falls"] == 1
    assert result["vout_at_release_v"] == pytest.approx(1.055)
    assert result["vrect_max_v"] == pytest.approx(3.1)
    assert result["vout_v"] == pytest.approx(1.085)


def test_chain_clean_release():
    reset = [0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    result = post("chain_post").figures(chain_columns(reset))
    assert result["release_us"] == pytest.approx(0.25)
    assert result["reset_falls"] == 0


def test_chain_without_release_prints_no_output_figure():
    result = post("chain_post").figures(chain_columns([0] * 10))
    assert "vout_v" not in result and "release_us" not in result


def test_gap_hold_and_loss():
    gap = post("gap_post")
    base = {"time": [0, 1, 2, 3], "v(vrect)": [2.5, 2.3, 2.2, 2.6]}
    assert gap.figures({**base, "v(reset_n)": [1.2, 1.19, 1.18, 1.2]})["held"] == 1
    assert gap.figures({**base, "v(reset_n)": [1.2, 0.1, 1.18, 1.2]})["held"] == 0
    assert gap.figures({**base, "v(reset_n)": [0.0, 0.0, 0.0, 0.0]})["held"] == 0


def bor_columns(reset):
    time = [i * 10e-6 for i in range(len(reset))]
    vrect = [2.0 + 0.01 * i if i < 30 else 2.3 - 0.01 * (i - 30) for i in range(len(reset))]
    return {"time": time, "v(vrect)": vrect, "v(vout)": [1.2] * len(reset), "v(reset_n)": reset}


def test_bor_release_before_assert():
    # rises at 95 us (2.095 V) and falls at 395 us (2.205 V); the glitch near 20 us lies
    # before the rising window and is ignored
    reset = [0, 0, 1.2, 0] + [0] * 6 + [1.2] * 30 + [0] * 10
    result = post("bor_post").figures(bor_columns(reset))
    assert result["release_v"] == pytest.approx(2.095)
    assert result["assert_v"] == pytest.approx(2.205)
    assert result["hysteresis_mv"] == pytest.approx(-110.0)


def test_bor_without_release_prints_nothing():
    assert post("bor_post").figures(bor_columns([0] * 50)) == {}


def test_report_prints_figures_and_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "time v(b)\n0 1\n1e-9 3\n")
    assert waveform.report("wave.txt", ["v(b)"], lambda columns: {"peak": max(columns["v(b)"])}) == 0
    assert capsys.readouterr().out == "peak = 3\n"
    assert waveform.report("none.txt", ["v(b)"], lambda columns: {}) == 1


RAW = """Title: state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vout)\tvoltage
\t2\tv(m.xldo.xm1.msky130_fd_pr__nfet_05v0_nvt#body)\tvoltage
\t3\tvrail#branch\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00
\t5.000000000000000e-01
\t-1.000000000000000e-06
 1\t1.000000000000000e-06
\t1.200000000000000e+00
\t6.000000000000000e-01
\t-2.000000000000000e-06
"""


def test_final_state_takes_last_point_of_nodes(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert waveform.final_state(path) == {"vout": pytest.approx(1.2)}


@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),
    ("\t1.200000000000000e+00", "\t1.2x"),
    ("\t1.200000000000000e+00", "\tnan"),
    ("Values:", "Data:"),
    ("Flags: real", "Flags: complex"),
])
def test_garbled_raw_fails(tmp_path, change):
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(waveform.WaveformError):
        waveform.final_state(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.final_state(tmp_path / "absent.raw")


def test_extremes_of_a_sine_after_the_start():
    steps = 4000
    time = [i * 1e-8 for i in range(steps + 1)]
    # 20 mV peak to peak at 1.2 V, 2.5 periods in 40 us, after a 50 mV dip at 1 us
    sine = [1.2 + 0.01 * math.sin(2 * math.pi * t / 16e-6) for t in time]
    sine[100] = 1.15
    high, low = waveform.extremes(time, sine, 2e-6)
    assert high == pytest.approx(1.21, abs=1e-6)
    assert low == pytest.approx(1.19, abs=1e-6)
    assert waveform.extremes(time, sine, 0) == (pytest.approx(1.21, abs=1e-6), 1.15)


def test_extremes_take_the_value_at_the_start():
    time = [0, 1, 2, 3]
    values = [0.0, 2.0, 1.0, 1.5]
    # the window opens at 1.5, halfway down from 2.0 to 1.0
    assert waveform.extremes(time, values, 1.5) == (pytest.approx(1.5), pytest.approx(1.0))
    # and at 1.25, a quarter of the way up from 1.0 to 2.0, the lowest
    assert waveform.extremes(time, [3.0, 1.0, 2.0, 1.8], 1.25) == (pytest.approx(2.0), pytest.approx(1.25))


def test_extremes_outside_the_run_fail():
    time, values = ramp()
    with pytest.raises(waveform.WaveformError):
        waveform.extremes(time, values, -1e-9)
    with pytest.raises(waveform.WaveformError):
        waveform.extremes(time, values, 10e-9)
