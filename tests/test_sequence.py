# ----------------------------------------------------------------------------
# test_sequence.py    reset supervision figures of the regulator sequences
# ----------------------------------------------------------------------------


import pytest

from conftest import post
from oletagsupply import waveform

sequence = post("sequence_post")

US = 1e-6


def pwl(corners, time):
    """Values of a piecewise-linear trace given by (time in us, value) corners."""
    values = []
    for t in time:
        t = min(t / US, corners[-1][0])
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (t - t0) / (t1 - t0) * (v1 - v0))
                break
    return values


def columns(reset, vout, stop_us=10, points=201):
    time = [stop_us * US * i / (points - 1) for i in range(points)]
    return {"time": time, "v(reset_n)": pwl(reset, time), "v(vout)": pwl(vout, time)}


def case(tstop_us=10, releases=1, falls=0, tstep=1.0):
    return {"tstop": tstop_us * US, "tstep": tstep, "releases": releases, "falls": falls}


# ----------------------------------------------------------------------------
# Releases and time outside the window
# ----------------------------------------------------------------------------

# rises at 1.25 and 6.25 us, falls at 4.25 us
TWO_RELEASES = [(0, 0), (1.0, 0), (1.5, 1.2), (4.0, 1.2), (4.5, 0), (6.0, 0), (6.5, 1.2), (10, 1.2)]


@pytest.mark.parametrize("vout, at_release", [
    ([(0, 1.15), (10, 1.25)], [1.1625, 1.2125]),
    ([(0, 1.25), (10, 1.15)], [1.2375, 1.1875]),
])
def test_every_release_in_order(vout, at_release):
    result = sequence.figures(columns(TWO_RELEASES, vout), case(releases=2, falls=1))
    assert result["releases"] == 2 and result["reset_falls"] == 1
    assert result["release_us"] == pytest.approx([1.25, 6.25])
    assert result["vout_at_release_v"] == pytest.approx(at_release)


@pytest.mark.parametrize("vout", [[(0, 1.15), (10, 1.25)], [(0, 1.25), (10, 1.15)]])
def test_time_outside_while_released(vout):
    # outside below and above the window for 3.2 us each, of which 1.95 and
    # 3.2 us fall while RESET_N is high
    result = sequence.figures(columns(TWO_RELEASES, vout), case(releases=2, falls=1))
    assert result["outside_us"] == pytest.approx(5.15, rel=1e-9)


def test_time_outside_is_cut_inside_an_interval():
    # RESET_N passes 0.6 V at 0.5 s, VOUT enters the window at 0.5333 s
    time, reset, vout = [0.0, 1.0], [0.0, 1.2], [1.25, 1.19]
    assert sequence.time_outside(time, vout, reset) == pytest.approx(0.032 / 0.06 - 0.5)
    assert sequence.time_outside(time, [1.2, 1.2], reset) == 0


def test_no_time_outside_when_reset_stays_low():
    result = sequence.time_outside([0, 1, 2], [0.0, 1.3, 1.0], [0.0, 0.5, 0.0])
    assert result == 0


@pytest.mark.parametrize("releases, falls", [(3, 2), (1, 0), (2, 0), (2, 2)])
def test_unexpected_edges_give_no_release_figure(releases, falls):
    result = sequence.figures(columns(TWO_RELEASES, [(0, 1.2), (10, 1.2)]), case(releases=releases, falls=falls))
    assert result["releases"] == 2
    assert not {"vout_at_release_v", "release_us", "outside_us"} & set(result)


def test_no_release_gives_no_release_figure():
    result = sequence.figures(columns([(0, 0), (10, 0)], [(0, 1.2), (10, 1.2)]), case())
    assert result["releases"] == 0
    assert "vout_at_release_v" not in result and "outside_us" not in result


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------

RELEASED = [(0, 0), (1.0, 0), (1.5, 1.2), (20, 1.2)]
UNDER_THEN_OVER = [(0, 1.2), (5, 1.2), (6, 1.15), (7, 1.2), (9, 1.23), (10, 1.2), (20, 1.2)]
OVER_THEN_UNDER = [(0, 1.2), (5, 1.2), (6, 1.25), (7, 1.2), (9, 1.17), (10, 1.2), (20, 1.2)]


@pytest.mark.parametrize("vout, back_us", [
    (UNDER_THEN_OVER, 9.4 - 5),               # last entry from above at 9.4 us
    (OVER_THEN_UNDER, 9 + 0.012 / 0.03 - 5),  # last entry from below at 9.4 us
    ([(0, 1.2), (5, 1.2), (6, 1.15), (6.5, 1.2), (20, 1.2)], 6.32 - 5),
    ([(0, 1.2), (20, 1.2)], 0),
])
def test_step_recovery_takes_the_last_entry(vout, back_us):
    result = sequence.figures(columns(RELEASED, vout, stop_us=20), case(tstop_us=20, tstep=5 * US))
    assert result["step_recover_us"] == pytest.approx(back_us)
    assert result["step_falls"] == 0


def test_step_recovery_after_an_unsettled_start():
    # VOUT is above the window at the step and enters it at 6.4 us
    vout = [(0, 1.25), (10, 1.2), (20, 1.2)]
    result = sequence.figures(columns(RELEASED, vout, stop_us=20), case(tstop_us=20, tstep=5 * US))
    assert result["step_recover_us"] == pytest.approx(1.4)


def test_step_falls_count_only_after_the_step():
    reset = [(0, 0), (1, 0), (1.5, 1.2), (2, 1.2), (2.5, 0), (3, 0), (3.5, 1.2),
             (8, 1.2), (8.5, 0), (9, 0), (9.5, 1.2), (20, 1.2)]
    result = sequence.figures(columns(reset, [(0, 1.2), (20, 1.2)], stop_us=20),
                              case(tstop_us=20, tstep=5 * US))
    assert result["step_falls"] == 1
    assert result["reset_falls"] == 2


def test_step_without_recovery_gives_no_figure():
    vout = [(0, 1.2), (5, 1.2), (6, 1.15), (20, 1.16)]
    result = sequence.figures(columns(RELEASED, vout, stop_us=20), case(tstop_us=20, tstep=5 * US))
    assert "step_recover_us" not in result
    assert result["step_falls"] == 0


def test_step_with_reset_low_gives_no_figure():
    reset = [(0, 0), (6, 0), (6.5, 1.2), (20, 1.2)]
    result = sequence.figures(columns(reset, [(0, 1.2), (20, 1.2)], stop_us=20),
                              case(tstop_us=20, tstep=5 * US))
    assert "step_falls" not in result and "step_recover_us" not in result


def test_step_past_the_run_gives_no_figure():
    result = sequence.figures(columns(RELEASED, [(0, 1.2), (20, 1.2)], stop_us=20), case(tstop_us=20))
    assert "step_falls" not in result


# ----------------------------------------------------------------------------
# Stopped run, case file and data file
# ----------------------------------------------------------------------------

def test_stopped_run_fails():
    with pytest.raises(waveform.WaveformError):
        sequence.figures(columns(RELEASED, [(0, 1.2), (20, 1.2)], stop_us=20), case(tstop_us=25))


CASE = "tstop = 2E-05\ntstep = 1\nreleases = 1\nfalls = 0\n"


def test_case_file_is_read(tmp_path):
    path = tmp_path / "sequence_case.txt"
    path.write_text(CASE)
    assert sequence.read_case(path) == {"tstop": 2e-5, "tstep": 1.0, "releases": 1, "falls": 0}


@pytest.mark.parametrize("change", [
    ("tstop = 2E-05\n", ""),
    ("releases = 1", "releases = 1.5"),
    ("falls = 0", "falls = -1"),
    ("tstop = 2E-05", "tstop = x"),
    ("tstop = 2E-05", "tstop = 0"),
    ("tstop = 2E-05", "tstop = nan"),
    ("tstep = 1", "tstep 1"),
    ("tstep = 1", "tstop = 1"),
    ("falls = 0", "falls = 0\nramp = 1e-6"),
])
def test_garbled_case_fails(tmp_path, change):
    path = tmp_path / "sequence_case.txt"
    path.write_text(CASE.replace(*change))
    with pytest.raises(waveform.WaveformError):
        sequence.read_case(path)


def write_run(folder, stop_us=20, tstop="2E-05"):
    data = columns(RELEASED, [(0, 1.2), (20, 1.2)], stop_us=stop_us, points=41)
    lines = ["time v(vout) v(reset_n)"]
    lines += [f"{t:.10e} {v:.10e} {r:.10e}" for t, v, r in zip(data["time"], data["v(vout)"], data["v(reset_n)"])]
    (folder / "sequence.txt").write_text("\n".join(lines) + "\n")
    (folder / "sequence_case.txt").write_text(CASE.replace("2E-05", tstop))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    assert sequence.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "vout_at_release_v = 1.2" in printed
    assert "release_us = 1.25" in printed
    assert "outside_us = 0" in printed


@pytest.mark.parametrize("damage", ["stopped", "no_case", "no_data", "garbled_data"])
def test_main_fails_without_a_whole_run(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, tstop="2.5E-05" if damage == "stopped" else "2E-05")
    if damage == "no_case":
        (tmp_path / "sequence_case.txt").unlink()
    if damage == "no_data":
        (tmp_path / "sequence.txt").unlink()
    if damage == "garbled_data":
        path = tmp_path / "sequence.txt"
        path.write_text(path.read_text().replace("1.2000000000e+00", "1.2e+0x", 1))
    assert sequence.main() == 1
    assert capsys.readouterr().out == ""
