# ----------------------------------------------------------------------------
# test_posts.py    enable, chain and gap figures on synthetic runs
# ----------------------------------------------------------------------------


import pytest

from conftest import post
from oletagsupply import waveform



enable_post = post("enable_post")
chain_post = post("chain_post")
gap_post = post("gap_post")

US = 1e-6
STEP_S = 10e-9


def sampled(points, stop):
    """Piecewise-linear signal through (time, value) points, sampled every 10 ns."""
    count = round(stop / STEP_S)
    time = [i * STEP_S for i in range(count + 1)]
    values = []
    for t in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return time, values


def write(folder, name, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns.values())]
    (folder / name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Enable
# ----------------------------------------------------------------------------

# EN low from 10 to 30 us, 10 ns edges, as in enable.sp
EN = [(0, 3.3), (10 * US, 3.3), (10.01 * US, 0), (30 * US, 0), (30.01 * US, 3.3), (50 * US, 3.3)]

# VOUT falls with EN and is back at 1.2 V at 31.6 us, so it enters the window
# at 31.591 us, 1.586 us after EN crosses half its level at 30.005 us.
VOUT = [(0, 1.2), (10 * US, 1.2), (12 * US, 0), (30 * US, 0), (31 * US, 0), (31.6 * US, 1.2), (50 * US, 1.2)]

# RESET_N falls with EN and rises at 32.5 us
RESET = [(0, 1.2), (10 * US, 1.2), (10.02 * US, 0), (32.4 * US, 0), (32.5 * US, 1.2), (50 * US, 1.2)]


def enable_columns(vout=VOUT, reset=RESET, enable=EN, stop=50 * US):
    time, vout_values = sampled(vout, stop)
    return {
        "time": time,
        "v(vout)": vout_values,
        "v(reset_n)": sampled(reset, stop)[1],
        "v(en)": sampled(enable, stop)[1],
    }


def test_enable_known_recovery():
    result = enable_post.figures(enable_columns())
    assert result["reset_low_ok"] == 1
    assert result["recover_us"] == pytest.approx(1.586, abs=0.002)
    assert result["vout_min_v"] == pytest.approx(0.0, abs=1e-9)


def test_enable_recovery_counts_from_the_rising_edge():
    # everything after the rise of EN moved 2 us later
    later = [(t + 2 * US if t >= 30 * US and t < 50 * US else t, v) for t, v in EN]
    vout = [(t + 2 * US if t >= 30 * US and t < 50 * US else t, v) for t, v in VOUT]
    reset = [(t + 2 * US if t >= 30 * US and t < 50 * US else t, v) for t, v in RESET]
    result = enable_post.figures(enable_columns(vout=vout, reset=reset, enable=later))
    assert result["recover_us"] == pytest.approx(1.586, abs=0.002)
    assert result["reset_low_ok"] == 1


def test_enable_recovery_is_the_last_entry_into_the_window():
    # An overshoot to 1.30 V leaves the window again, and VOUT is back inside
    # at 33.91 us. A larger first excursion must not win over the later one.
    overshoot = VOUT[:-1] + [(33 * US, 1.2), (33.5 * US, 1.30), (34 * US, 1.2), (50 * US, 1.2)]
    result = enable_post.figures(enable_columns(vout=overshoot))
    assert result["recover_us"] == pytest.approx(3.905, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.9, 0.5), (0.5, 0.9)])
def test_enable_lowest_output_in_either_order(first, second):
    dips = [(0, 1.2), (10 * US, 1.2), (11 * US, first), (20 * US, first), (21 * US, second), (31 * US, second),
            (31.6 * US, 1.2), (50 * US, 1.2)]
    assert enable_post.figures(enable_columns(vout=dips))["vout_min_v"] == pytest.approx(0.5)


def test_enable_reset_stuck_low_fails():
    result = enable_post.figures(enable_columns(reset=[(0, 1.2), (10 * US, 1.2), (10.02 * US, 0), (50 * US, 0)]))
    assert result["reset_low_ok"] == 0


def test_enable_reset_released_out_of_the_window_fails():
    early = [(0, 1.2), (10 * US, 1.2), (10.02 * US, 0), (31.3 * US, 0), (31.32 * US, 1.2), (50 * US, 1.2)]
    assert enable_post.figures(enable_columns(reset=early))["reset_low_ok"] == 0


def test_enable_reset_held_high_fails():
    assert enable_post.figures(enable_columns(reset=[(0, 1.2), (50 * US, 1.2)]))["reset_low_ok"] == 0


def test_enable_reset_that_falls_again_fails():
    again = RESET[:-1] + [(40 * US, 1.2), (40.1 * US, 0), (50 * US, 0)]
    assert enable_post.figures(enable_columns(reset=again))["reset_low_ok"] == 0


def test_enable_dead_restart_gives_no_recovery():
    dead = [(0, 1.2), (10 * US, 1.2), (12 * US, 0), (50 * US, 0)]
    result = enable_post.figures(enable_columns(vout=dead, reset=[(0, 1.2), (10 * US, 1.2), (10.02 * US, 0),
                                                                  (50 * US, 0)]))
    assert "recover_us" not in result
    assert result["reset_low_ok"] == 0


def test_enable_recovery_at_the_end_of_the_run_gives_no_figure():
    late = [(0, 1.2), (10 * US, 1.2), (12 * US, 0), (49 * US, 0), (49.6 * US, 1.2), (50 * US, 1.2)]
    assert "recover_us" not in enable_post.figures(enable_columns(vout=late))


def test_enable_output_not_regulating_before_en_falls():
    low = [(0, 1.1), (10 * US, 1.1)] + VOUT[2:]
    with pytest.raises(waveform.WaveformError):
        enable_post.figures(enable_columns(vout=low))


def test_enable_without_en_pulse_fails():
    with pytest.raises(waveform.WaveformError):
        enable_post.figures(enable_columns(enable=[(0, 3.3), (50 * US, 3.3)]))


def test_enable_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "enable.txt", enable_columns())
    assert enable_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["reset_low_ok"] == "1"
    assert float(printed["recover_us"]) == pytest.approx(1.586, abs=0.002)


def test_enable_short_run_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = enable_columns(stop=40 * US)
    write(tmp_path, "enable.txt", columns)
    assert enable_post.main() == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("damage", ["missing", "garbled", "column"])
def test_enable_bad_file_prints_nothing(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = enable_columns()
    if damage == "column":
        del columns["v(en)"]
    if damage != "missing":
        write(tmp_path, "enable.txt", columns)
    if damage == "garbled":
        path = tmp_path / "enable.txt"
        lines = path.read_text().splitlines()
        lines[2000] = lines[2000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    assert enable_post.main() == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

# RESET_N rises through 0.6 V at 3.55 us
RESET_RISE = [(0, 0), (3.5 * US, 0), (3.6 * US, 1.2)]

# VOUT creeps from 1.20 to 1.21 V between 4 and 8 us
VOUT_CREEP = [(0, 0), (2 * US, 1.2), (4 * US, 1.2), (8 * US, 1.21)]


def chain_columns(stop=8 * US, reset=RESET_RISE, vout=VOUT_CREEP):
    time, vrect = sampled([(0, 0), (2 * US, 4.6), (3 * US, 4.1), (5 * US, 4.4), (stop, 4.4)], stop)
    return {
        "time": time,
        "v(vout)": sampled(vout, stop)[1],
        "v(reset_n)": sampled(reset + [(max(stop, reset[-1][0]), reset[-1][1])], stop)[1],
        "v(vrect)": vrect,
    }


def test_chain_known_release(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "chain.txt", chain_columns())
    assert chain_post.main() == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["release_us"] == pytest.approx(3.55)
    assert printed["reset_falls"] == 0
    assert printed["vout_at_release_v"] == pytest.approx(1.2)
    assert printed["vrect_max_v"] == pytest.approx(4.6)
    # mean of the creep over 7.5 to 8 us
    assert printed["vout_v"] == pytest.approx(1.209375, abs=1e-5)


@pytest.mark.parametrize("stop", [3.0 * US, 6.0 * US, 7.9 * US])
def test_chain_stopped_run_prints_nothing(tmp_path, monkeypatch, capsys, stop):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "chain.txt", chain_columns(stop))
    assert chain_post.main() == 1
    assert capsys.readouterr().out == ""


def test_chain_without_release_gives_rail_only():
    result = chain_post.figures(chain_columns(reset=[(0, 0), (1 * US, 0)]))
    assert result == {"vrect_max_v": pytest.approx(4.6)}


def test_chain_swapped_edge_is_no_release():
    # RESET_N high from the start and falling at 3.55 us
    falling = [(0, 1.2), (3.5 * US, 1.2), (3.6 * US, 0)]
    result = chain_post.figures(chain_columns(reset=falling))
    assert "release_us" not in result and "vout_v" not in result


def test_chain_chatter_moves_the_release():
    # RESET_N falls at 4.55 us and rises again at 5.05 us
    chatter = RESET_RISE + [(4.5 * US, 1.2), (4.6 * US, 0), (5.0 * US, 0), (5.1 * US, 1.2)]
    result = chain_post.figures(chain_columns(reset=chatter))
    assert result["reset_falls"] == 1
    assert result["release_us"] == pytest.approx(5.05)


def test_chain_low_at_the_end_gives_no_settled_output():
    dropped = RESET_RISE + [(5.0 * US, 1.2), (5.1 * US, 0)]
    result = chain_post.figures(chain_columns(reset=dropped))
    assert result["reset_falls"] == 1
    assert "vout_v" not in result


@pytest.mark.parametrize("first, second", [(4.6, 4.8), (4.8, 4.6)])
def test_chain_highest_rail_in_either_order(first, second):
    columns = chain_columns()
    columns["v(vrect)"] = sampled([(0, 0), (2 * US, first), (3 * US, 4.1), (5 * US, second), (8 * US, 4.4)],
                                  8 * US)[1]
    assert chain_post.figures(columns)["vrect_max_v"] == pytest.approx(4.8)


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "reversed"])
def test_chain_bad_file_prints_nothing(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = chain_columns()
    if damage == "column":
        del columns["v(reset_n)"]
    if damage == "reversed":
        columns["time"] = columns["time"][::-1]
    if damage != "missing":
        write(tmp_path, "chain.txt", columns)
    if damage == "garbled":
        path = tmp_path / "chain.txt"
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    assert chain_post.main() == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Gap
# ----------------------------------------------------------------------------

def gap_columns(stop, reset_dip=1.1):
    time, vrect = sampled([(0, 2.5), (1 * US, 2.2), (1.2 * US, 2.6), (stop, 2.5)], stop)
    return {"time": time, "v(vrect)": vrect,
            "v(reset_n)": sampled([(0, 1.2), (1 * US, reset_dip), (1.5 * US, 1.2), (stop, 1.2)], stop)[1]}


def test_gap_full_run_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "gap.txt", gap_columns(3 * US))
    assert gap_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["held"] == "1"
    assert float(printed["reset_min_v"]) == pytest.approx(1.1)
    assert float(printed["vrect_min_v"]) == pytest.approx(2.2)


@pytest.mark.parametrize("stop", [1.2 * US, 2.99 * US])
def test_gap_stopped_run_prints_nothing(tmp_path, monkeypatch, capsys, stop):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, "gap.txt", gap_columns(stop))
    assert gap_post.main() == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("first, second", [(2.2, 2.0), (2.0, 2.2)])
def test_gap_lowest_rail_in_either_order(first, second):
    columns = gap_columns(3 * US)
    columns["v(vrect)"] = sampled([(0, 2.5), (0.5 * US, first), (1 * US, 2.5), (1.5 * US, second), (3 * US, 2.5)],
                                  3 * US)[1]
    assert gap_post.figures(columns)["vrect_min_v"] == pytest.approx(2.0)


def test_gap_missing_file_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gap_post.main() == 1
    assert capsys.readouterr().out == ""
