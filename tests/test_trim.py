# ----------------------------------------------------------------------------
# test_trim.py    trim code search and hold judgement
# ----------------------------------------------------------------------------

import pytest

from conftest import post
from oletagsupply import divider, trim


def test_code_eight_kept_on_target():
    assert trim.choose_code(1.200) == 8


def test_high_output_takes_a_lower_code():
    # 1.25 V at code 8 needs a tap of 104.2 units, so code 4 (1.2019 V)
    assert trim.choose_code(1.250) == 4
    assert trim.predict(1.250, 8, 4) == pytest.approx(1.25 * 100 / 104)


def test_low_output_takes_a_higher_code():
    # 1.15 V at code 8 needs a tap of 95.8 units, so code 12 (1.1979 V)
    assert trim.choose_code(1.150) == 12


def test_code_clamps_at_the_ends():
    assert trim.choose_code(1.40) == 0
    assert trim.choose_code(1.00) == 15


def test_plausible_band():
    assert trim.plausible(1.2) and trim.plausible(0.6) and trim.plausible(1.9)
    assert not trim.plausible(3.95) and not trim.plausible(0.2) and not trim.plausible(-1.0)


def test_implausible_output_is_refused():
    with pytest.raises(trim.MeasurementError):
        trim.choose_code(0.0)
    with pytest.raises(trim.MeasurementError):
        trim.choose_code(2.4)


def test_tap_table_runs_upward_with_code():
    vouts = [divider.ideal_vout(code) for code in divider.CODES]
    assert vouts == sorted(vouts)
    assert divider.ideal_vout(8) == pytest.approx(1.2)
    assert divider.tap(0) == 108 and divider.tap(15) == 93
    with pytest.raises(ValueError):
        divider.tap(16)


def test_worst_error_either_order():
    assert trim.worst_error_mv([1.190, 1.215]) == pytest.approx(15.0)
    assert trim.worst_error_mv([1.215, 1.190]) == pytest.approx(15.0)
    assert trim.worst_error_mv([1.205, 1.180]) == pytest.approx(-20.0)
    assert trim.worst_error_mv([1.180, 1.205]) == pytest.approx(-20.0)


def test_window_edges():
    assert trim.in_window([1.2, 1.2175, 1.1825])
    assert not trim.in_window([1.2, 1.2185])
    assert not trim.in_window([1.1815, 1.2])


def test_swing_is_the_largest_peak_to_peak_in_either_order():
    cycling, steady = (1.2301, 1.1801), (1.2012, 1.2009)
    assert trim.swing_mv([steady, cycling]) == pytest.approx(50.0)
    assert trim.swing_mv([cycling, steady]) == pytest.approx(50.0)
    assert trim.swing_mv([steady]) == pytest.approx(0.3)


def test_swing_of_nothing_or_of_swapped_extremes_fails():
    with pytest.raises(trim.MeasurementError):
        trim.swing_mv([])
    with pytest.raises(trim.MeasurementError):
        trim.swing_mv([(1.2012, 1.2009), (1.1801, 1.2301)])
    with pytest.raises(trim.MeasurementError):
        trim.swing_mv([(float("nan"), 1.2)])


def test_window_values_hold_settled_values_and_extremes():
    assert trim.window_values([1.2, 1.201], [(1.205, 1.19), (1.202, 1.2)]) == [
        1.2, 1.201, 1.205, 1.19, 1.202, 1.2]
    with pytest.raises(trim.MeasurementError):
        trim.window_values([1.2, 1.201], [(1.205, 1.19)])


def test_extremes_decide_window_and_worst_error():
    # settled inside, a cycle leaves the window at its top or at its bottom
    high = trim.window_values([1.201, 1.203], [(1.2025, 1.1995), (1.2374, 1.1880)])
    assert not trim.in_window(high)
    assert trim.worst_error_mv(high) == pytest.approx(37.4)
    low = trim.window_values([1.203, 1.201], [(1.2112, 1.1782), (1.2025, 1.1995)])
    assert not trim.in_window(low)
    assert trim.worst_error_mv(low) == pytest.approx(-21.8)
    steady = trim.window_values([1.201, 1.203], [(1.2045, 1.1995), (1.2031, 1.2029)])
    assert trim.in_window(steady)
    assert trim.worst_error_mv(steady) == pytest.approx(4.5)


def test_long_judged_window_at_1_microampere():
    assert trim.judged_us((9, -20.0, 5.0, 1e-06)) == trim.JUDGED_LONG_US
    assert trim.judged_us((9, 70.0, 5.0, 1e-06)) == trim.JUDGED_LONG_US
    assert trim.judged_us((9, 27.0, 2.0, 1e-06)) == trim.JUDGED_LONG_US
    assert trim.judged_us((9, -20.0, 5.0, 1e-05)) == trim.JUDGED_US
    assert trim.judged_us((9, 70.0, 5.0, 1e-04)) == trim.JUDGED_US
    assert trim.JUDGED_LONG_US >= 20 and trim.JUDGED_US < trim.JUDGED_LONG_US


def test_worst_of_nothing_fails():
    with pytest.raises(trim.MeasurementError):
        trim.worst_error_mv([])


POINTS = [(8, 27.0, 3.3, 1e-05), (5, -20.0, 2.0, 1e-06)]
GOOD = """Doing analysis at TEMP = 27.000000
trim_point code=8 temp=27.0 rail=3.3 load=1e-05 vout=1.201234 drift=1e-05 nbias=0.78
trim_point code=5 temp=-20.0 rail=2.0 load=1e-06 vout=1.19 drift=0.0002 nbias=0.81
"""


def test_points_read_in_order():
    assert trim.parse_points(GOOD, POINTS) == [(1.201234, 1e-05, 0.78), (1.19, 0.0002, 0.81)]


def test_missing_point_fails():
    with pytest.raises(trim.MeasurementError):
        trim.parse_points(GOOD.splitlines()[1], POINTS)


def test_garbled_value_fails():
    with pytest.raises(trim.MeasurementError):
        trim.parse_points(GOOD.replace("vout=1.19 ", "vout=nan(ind)x "), POINTS)
    with pytest.raises(trim.MeasurementError):
        trim.parse_points(GOOD.replace("vout=1.19 ", "vout=nan "), POINTS)
    with pytest.raises(trim.MeasurementError):
        trim.parse_points(GOOD.replace(" drift=0.0002", ""), POINTS)
    with pytest.raises(trim.MeasurementError):
        trim.parse_points(GOOD.replace(" nbias=0.81", ""), POINTS)


def test_other_point_fails():
    with pytest.raises(trim.MeasurementError):
        trim.parse_points(GOOD.replace("rail=2.0", "rail=5.0"), POINTS)


def test_empty_output_fails():
    with pytest.raises(trim.MeasurementError):
        trim.parse_points("", POINTS)


def test_start_points_read_like_hold_points():
    text = "start_point code=8 temp=27.0 rail=5.0 load=1e-05 vout=0.57 drift=0.0139 nbias=3.18\n"
    assert trim.parse_points(text, [(8, 27.0, 5.0, 1e-05)]) == [(0.57, 0.0139, 3.18)]


def test_suspects_far_from_target_or_false():
    points = [(8, 27.0, 2.0, 1e-04), (8, 27.0, 5.0, 1e-05), (7, 70.0, 3.3, 1e-04)]
    regulating = (1.19, 0.0, 0.79)
    assert trim.suspects(points, [regulating, (3.27, 0.0, 0.75), regulating]) == [points[1]]
    assert trim.suspects(points, [(-0.12, 0.0, 0.79), regulating, regulating]) == [points[0]]
    assert trim.suspects(points, [regulating, regulating, (1.2, 0.0, 3.2)]) == [points[2]]
    assert trim.suspects(points, [(1.09, 0.0, 0.79), (1.31, 0.0, 0.79), regulating]) == points[:2]
    assert trim.suspects(points, [regulating] * 3) == []


def test_false_states_found_in_either_order():
    points = [(8, 27.0, 3.3, 1e-05), (8, 27.0, 5.0, 1e-05)]
    steady = (1.2, 0.0, 0.78)
    drifting = (0.8, 0.0509, 0.78)
    biased = (1.2, 0.0, 3.2)
    assert trim.false_states(points, [steady, steady]) == []
    assert trim.false_states(points, [steady, drifting]) == [points[1]]
    assert trim.false_states(points, [drifting, steady]) == [points[0]]
    assert trim.false_states(points, [biased, steady]) == [points[0]]
    assert trim.false_states(points, [steady, (1.2, 0.0011, 0.78)]) == [points[1]]
    assert trim.false_states(points, [steady, (1.2, 0.0009, 0.78)]) == []


def test_neighbour_on_the_same_rail_and_temperature_first():
    point = (8, -20.0, 2.0, 1e-05)
    solved = [(8, -20.0, 3.3, 1e-05), (8, 27.0, 2.0, 1e-05), (8, -20.0, 2.0, 1e-04)]
    assert trim.neighbour(point, solved) == (8, -20.0, 2.0, 1e-04)
    assert trim.neighbour(point, solved[::-1]) == (8, -20.0, 2.0, 1e-04)
    # without a point at its own temperature, the nearest temperature at its load
    solved = [(8, 70.0, 2.0, 1e-05), (8, 27.0, 2.0, 1e-05), (8, 27.0, 2.0, 1e-04)]
    assert trim.neighbour(point, solved) == (8, 27.0, 2.0, 1e-05)
    assert trim.neighbour(point, solved[::-1]) == (8, 27.0, 2.0, 1e-05)
    # the nearer load in decades wins, either order
    far = (8, -20.0, 2.0, 1e-06 / 10)
    near = (8, -20.0, 2.0, 1e-04)
    assert trim.neighbour(point, [far, near]) == near
    assert trim.neighbour(point, [near, far]) == near


def test_neighbour_tie_takes_the_lower_load_in_either_order():
    point = (8, 27.0, 5.0, 1e-05)
    low, high = (8, 27.0, 5.0, 1e-06), (8, 27.0, 5.0, 1e-04)
    assert trim.neighbour(point, [low, high]) == low
    assert trim.neighbour(point, [high, low]) == low


def test_neighbour_prefers_its_own_code():
    point = (9, 27.0, 3.3, 1e-05)
    other, own = (8, 27.0, 3.3, 1e-05), (9, 70.0, 3.3, 1e-06)
    assert trim.neighbour(point, [other, own]) == own
    assert trim.neighbour(point, [own, other]) == own


def test_no_neighbour_on_another_rail():
    assert trim.neighbour((8, 27.0, 2.0, 1e-05), [(8, 27.0, 3.3, 1e-05), (8, 27.0, 2.0, 1e-05)]) is None
    assert trim.neighbour((8, 27.0, 2.0, 1e-05), []) is None


def test_nodesets_leave_out_forced_and_resistor_nodes():
    state = {"vout": 1.2, "vrect": 3.3, "trim3": 3.3, "xldo.xamp.tail": 0.31, "en": 3.3,
             "xldo.xpass.xrc1.t1": 4.1, "xldo.xdiv.s0_0": 0.66, "xldo.fb": 0.6}
    lines = trim.nodeset_lines(state)
    assert lines == ".nodeset v(vout)=1.2\n.nodeset v(xldo.fb)=0.6\n.nodeset v(xldo.xamp.tail)=0.31\n"
    with pytest.raises(trim.MeasurementError):
        trim.nodeset_lines({"vrect": 3.3})


def test_nodesets_put_the_assist_hold_node_at_its_steady_value():
    lines = trim.nodeset_lines({"xldo.assist": 0.885, "vout": 1.2})
    assert lines == ".nodeset v(vout)=1.2\n.nodeset v(xldo.assist)=0\n"


def test_initial_conditions_keep_every_node_but_the_driven_ones():
    state = {"vout": 1.2, "supply": 3.3, "vrect": 3.2998, "t3": 3.3, "trim3": 3.2999, "refsrc": 0.6,
             "xldo.assist": 0.885, "xldo.xdiv.s0_0": 0.66}
    lines = trim.ic_lines(state)
    assert lines == (".ic v(trim3)=3.2999\n.ic v(vout)=1.2\n.ic v(vrect)=3.2998\n"
                     ".ic v(xldo.assist)=0.885\n.ic v(xldo.xdiv.s0_0)=0.66\n")
    with pytest.raises(trim.MeasurementError):
        trim.ic_lines({"supply": 3.3, "t0": 0.0})


def test_trimmed_code_and_prediction():
    assert trim.trimmed(1.250) == (4, pytest.approx(1.25 * 100 / 104))
    assert trim.trimmed(1.150) == (12, pytest.approx(1.15 * 100 / 96))


def test_trimmed_fails_outside_the_trim_range():
    with pytest.raises(trim.MeasurementError):
        trim.trimmed(1.40)
    with pytest.raises(trim.MeasurementError):
        trim.trimmed(1.09)


def test_command_line_prints_code_and_prediction(capsys):
    assert trim.main(["1.25"]) == 0
    assert capsys.readouterr().out == "code 4 (TRIM3..TRIM0 = 0100), predicted VOUT 1.2019 V\n"


def test_command_line_refuses_what_no_code_can_trim(capsys):
    assert trim.main(["1.40"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no code brings 1.4 V" in captured.err
    assert trim.main(["nan"]) == 1
    with pytest.raises(SystemExit):
        trim.main(["1.2 V"])
    with pytest.raises(SystemExit):
        trim.main([])


def test_nodes_outside_the_rails():
    state = {"vout": 1.2, "xldo.xdiv.u095": 16.47, "xldo.xpass.ft": -0.21, "fb_pg": -0.6}
    assert trim.outside_rails(state, 5.0) == ["fb_pg", "xldo.xdiv.u095"]
    assert trim.outside_rails({"vout": 1.2, "pg": 2.4}, 2.0) == []
    assert trim.outside_rails({"vout": 1.2, "pg": 2.6}, 2.0) == ["pg"]
    assert trim.outside_rails({"vout": float("nan")}, 3.3) == ["vout"]
    with pytest.raises(trim.MeasurementError):
        trim.outside_rails({}, 3.3)


BENCH = post("trim")


def test_bench_extremes_over_the_judged_window(tmp_path):
    path = tmp_path / "hold_0.txt"
    # a 4.7 mV dip at 2.05 us, then a cycle of 40 mV from 6 us
    lines = ["time v(vout)", "0 1.2060", "2e-06 1.2060", "2.05e-06 1.2013", "5e-06 1.2058",
             "6e-06 1.2060", "8e-06 1.2260", "1e-05 1.1860", "1.1e-05 1.2010"]
    path.write_text("\n".join(lines) + "\n")
    high, low = BENCH.extremes((path, 5e-6, 11e-6))
    assert high == pytest.approx(1.2260) and low == pytest.approx(1.1860)
    assert BENCH.extremes((path, 2e-6, 11e-6))[1] == pytest.approx(1.1860)
    assert BENCH.extremes((path, 9e-6, 11e-6)) == (pytest.approx(1.2060), pytest.approx(1.1860))


@pytest.mark.parametrize("text", [
    "time v(vout)\n0 1.2\n5e-06 1.2\n",
    "time v(vout)\n0 1.2\n6e-06 1.2x\n1.1e-05 1.2\n",
    "time v(fb)\n0 0.6\n1.1e-05 0.6\n",
    "",
])
def test_bench_extremes_of_a_short_or_garbled_run_fail(tmp_path, text):
    path = tmp_path / "hold_0.txt"
    path.write_text(text)
    with pytest.raises(BENCH.waveform.WaveformError):
        BENCH.extremes((path, 5e-6, 11e-6))


def test_bench_extremes_of_a_missing_run_fail(tmp_path):
    with pytest.raises(BENCH.waveform.WaveformError):
        BENCH.extremes((tmp_path / "hold_0.txt", 5e-6, 11e-6))
