# ----------------------------------------------------------------------------
# test_model.py    model equations and reading of simulator output
# ----------------------------------------------------------------------------

import math

import pytest

from oletagsupply import model, netlist

# ----------------------------------------------------------------------------
# Untrimmed output and code
# ----------------------------------------------------------------------------

OFFSETS = {(3.3, 10e-6): 2e-3, (2.0, 10e-6): 1e-3, (3.3, 1e-6): 2.5e-3, (3.3, 100e-6): -2e-3}


def test_untrimmed_output_at_code_8():
    # (0.6 V + 2 mV) / 0.5, and 1 mV more at VOUT from the rail term
    assert model.untrimmed_vout(0.6, 2e-3, 1e-3, 0.0) == pytest.approx(1.205)
    assert model.untrimmed_vout(0.6, -2e-3, 0.0, 0.0) == pytest.approx(1.196)


def test_untrimmed_output_follows_the_code():
    # code 0 taps 108 units of 200
    assert model.untrimmed_vout(0.6, 0.0, 0.0, 0.0, code=0) == pytest.approx(0.6 * 200 / 108)


def test_offset_terms_read_their_own_points():
    assert model.reference_offset(OFFSETS) == pytest.approx(2e-3)
    # 1 mV lower at the input on 2.0 V is 2 mV lower at VOUT
    assert model.line_term(OFFSETS, 2.0) == pytest.approx(-2e-3)
    assert model.line_term(OFFSETS, 3.3) == 0.0


def test_load_term_has_the_sign_of_the_slope():
    # -4.5 mV over 99 uA at the input, times 2 at VOUT
    slope = -4.5e-3 / 99e-6 * 2
    assert model.load_term(OFFSETS, 100e-6) == pytest.approx(slope * 90e-6)
    assert model.load_term(OFFSETS, 1e-6) == pytest.approx(-slope * 9e-6)
    assert model.load_term(OFFSETS, 10e-6) == 0.0


def test_missing_follower_point_fails():
    with pytest.raises(model.ModelError):
        model.line_term(OFFSETS, 5.0)


def test_predicted_code():
    assert model.predicted_code(1.200) == 8
    assert model.predicted_code(1.250) == 4


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

RAILS = [0.0, 1.0, 2.0, 3.0]


def unloaded(rails, currents, stop=6e-6):
    return model.loaded_rail_curve(rails, currents, 200e-12, [0.0, stop], [0.0, 0.0], stop)


def test_charge_time_of_a_constant_current():
    # 200 pF to 2.3 V at 1 mA is 460 ns
    assert model.crossing_time(unloaded(RAILS, [1e-3] * 4), 2.3) == pytest.approx(460e-9, rel=1e-3)


def test_charge_time_of_a_falling_current():
    # I = 1 mA - 0.2 mA/V gives t = C / 0.2m * ln(1m / (1m - 0.2m * V))
    currents = [1e-3 - 0.2e-3 * rail for rail in RAILS]
    expected = 200e-12 / 0.2e-3 * math.log(1 / (1 - 0.2 * 2.3))
    assert model.crossing_time(unloaded(RAILS, currents), 2.3) == pytest.approx(expected, rel=1e-3)


def test_rail_that_settles_below_the_level_never_reaches_it():
    currents = [1e-3, 0.5e-3, -0.5e-3, -1e-3]
    assert model.settled_rail(RAILS, currents) == pytest.approx(1.5)
    curve = unloaded(RAILS, currents)
    assert model.crossing_time(curve, 2.3) == math.inf
    assert model.crossing_time(curve, 1.2) < math.inf
    assert curve[-1][1] == pytest.approx(1.5, abs=1e-3)


def test_rail_current_between_runs():
    assert model.rail_current(RAILS, [4e-3, 2e-3, 1e-3, 0.0], 1.5) == pytest.approx(1.5e-3)
    assert model.rail_current(RAILS, [4e-3, 2e-3, 1e-3, 0.0], 9.0) == 0.0
    with pytest.raises(model.ModelError):
        model.rail_current([1.0, 0.5], [1e-3, 1e-3], 0.7)


def test_release_takes_the_later_of_rail_and_power_good():
    assert model.release_time(0.5e-6, 1.5e-6, 2.0e-6) == pytest.approx(3.5e-6)
    assert model.release_time(1.5e-6, 0.5e-6, 2.0e-6) == pytest.approx(3.5e-6)
    assert model.release_time(math.inf, 0.5e-6, 2.0e-6) == math.inf
    assert model.power_good_time(0.6e-6, 0.9e-6) == pytest.approx(1.5e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_adds_in_power_and_leaves_out_nan():
    total, left_out = model.output_noise({"a": 3e-6, "b": 4e-6, "switch": math.nan})
    assert total == pytest.approx(5e-6)
    assert left_out == ["switch"]


def test_noise_that_cannot_be_read_fails():
    with pytest.raises(model.ModelError):
        model.output_noise({"switch": math.nan})
    with pytest.raises(model.ModelError):
        model.output_noise({"a": -1e-6})


# ----------------------------------------------------------------------------
# Reading simulator output
# ----------------------------------------------------------------------------

def test_figures_read():
    text = "Note: something\nrail_capacitance = 2.0e-10\nnoise_vout_v = 1.2005\n"
    assert model.figures(text, ["rail_capacitance"]) == {"rail_capacitance": 2.0e-10}


def test_missing_or_garbled_figure_fails():
    with pytest.raises(model.ModelError):
        model.figures("other = 1\n", ["rail_capacitance"])
    with pytest.raises(model.ModelError):
        model.figures("rail_capacitance = nan\n", ["rail_capacitance"])
    with pytest.raises(model.ModelError):
        model.figures("rail_capacitance = 2e-10 2e-10\n", ["rail_capacitance"])
    with pytest.raises(model.ModelError):
        model.figures("rail_capacitance = 1\nrail_capacitance = 2\n", ["rail_capacitance"])


RAIL_TEXT = """rail_point rail=0.1 current=0.00102836 drift=8.065E-06 reached=2e-07
rail_point rail=2 current=0.000883926 drift=4.4112E-06 reached=2e-07
"""


def test_rail_points_read_in_order():
    assert model.rail_points(RAIL_TEXT, [0.1, 2.0], 200e-9) == [0.00102836, 0.000883926]


def test_rail_point_near_the_clamp_may_move_by_the_floor():
    text = "rail_point rail=4.5 current=2e-06 drift=8e-06 reached=2e-07\n"
    assert model.rail_points(text, [4.5], 200e-9) == [2e-06]
    with pytest.raises(model.ModelError):
        model.rail_points(text.replace("drift=8e-06", "drift=1.2e-05"), [4.5], 200e-9)


def test_rail_points_missing_unsettled_stopped_or_garbled_fail():
    with pytest.raises(model.ModelError):
        model.rail_points(RAIL_TEXT, [0.1, 2.0, 3.0], 200e-9)
    with pytest.raises(model.ModelError):
        model.rail_points(RAIL_TEXT.replace("drift=4.4112E-06", "drift=5e-5"), [0.1, 2.0], 200e-9)
    with pytest.raises(model.ModelError):
        model.rail_points(RAIL_TEXT.replace("drift=4.4112E-06", "drift=-5e-5"), [0.1, 2.0], 200e-9)
    with pytest.raises(model.ModelError):
        model.rail_points(RAIL_TEXT.replace("current=0.000883926", "current=0.0008 0.0008"), [0.1, 2.0], 200e-9)
    # a transient that gave up after 1.5 ns averages nothing
    with pytest.raises(model.ModelError):
        model.rail_points(RAIL_TEXT.replace("drift=8.065E-06 reached=2e-07", "drift=0 reached=1.467e-09"),
                          [0.1, 2.0], 200e-9)


FOLLOWER_TEXT = """follower_point rail=3.3 load=1e-05 offset=0.0012 drift=2e-05 reached=2e-06
follower_point rail=3.3 load=1e-06 offset=0.0015 drift=1e-05 reached=2e-06
"""


def test_follower_points_read():
    points = [(3.3, 1e-05), (3.3, 1e-06)]
    assert model.follower_points(FOLLOWER_TEXT, points, 1e-3, 2e-6) == [0.0012, 0.0015]


def test_follower_point_that_moved_or_is_missing_fails():
    with pytest.raises(model.ModelError):
        model.follower_points(FOLLOWER_TEXT, [(3.3, 1e-05), (3.3, 1e-06)], 1.5e-5, 2e-6)
    with pytest.raises(model.ModelError):
        model.follower_points(FOLLOWER_TEXT, [(3.3, 1e-05)], 1e-3, 2e-6)
    with pytest.raises(model.ModelError):
        model.follower_points(FOLLOWER_TEXT.replace("reached=2e-06\nfollower", "reached=0\nfollower"),
                              [(3.3, 1e-05), (3.3, 1e-06)], 1e-3, 2e-6)


NOISE_TEXT = """onoise_total = 4.69e-05
onoise_total.m.xldo.xamp.x4.msky130_fd_pr__nfet_05v0_nvt = 2.05e-05
onoise_total.m.xldo.xamp.x4.msky130_fd_pr__nfet_05v0_nvt.1overf = 2.04e-05
onoise_total.m.xldo.xamp.x4.msky130_fd_pr__nfet_05v0_nvt.id = 1.0e-06
onoise_total.m.xldo.xdiv.x22.msky130_fd_pr__nfet_g5v0d10v5 = -nan
onoise_total_rcopy0 = 1.76e-05
onoise_total_rcopy0_thermal = 1.76e-05
onoise_total_rload = 1.4e-07
"""


def test_noise_contributions_keep_device_totals():
    found = model.noise_contributions(NOISE_TEXT, lambda device: device != "rload")
    assert set(found) == {"m.xldo.xamp.x4.msky130_fd_pr__nfet_05v0_nvt", "m.xldo.xdiv.x22.msky130_fd_pr__nfet_g5v0d10v5",
                          "rcopy0"}
    assert found["rcopy0"] == pytest.approx(1.76e-05)
    total, left_out = model.output_noise(found)
    assert total == pytest.approx(math.hypot(2.05e-05, 1.76e-05))
    assert left_out == ["m.xldo.xdiv.x22.msky130_fd_pr__nfet_g5v0d10v5"]


def test_noise_without_devices_fails():
    with pytest.raises(model.ModelError):
        model.noise_contributions("onoise_total = 4.69e-05\n", lambda device: True)
    with pytest.raises(model.ModelError):
        model.noise_contributions("onoise_total_rcopy0 = abc\n", lambda device: True)


# ----------------------------------------------------------------------------
# Poly bodies of a netlist
# ----------------------------------------------------------------------------

NETLIST = """.subckt inner A B VSS
X1 A mid VSS sky130_fd_pr__res_xhigh_po_0p69 l=115
X2 mid B VSS sky130_fd_pr__res_xhigh_po
+ w=1.41 l=2.7
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends inner
.subckt outer P Q VSS
Xin P Q VSS inner
.ends outer
"""


def test_poly_bodies_are_found_through_the_hierarchy():
    bodies = netlist.poly_bodies(NETLIST, [("xtop", "outer", ["p", "q", "0"])])
    assert bodies == [("xtop.xin.x1", "p", "xtop.xin.mid", 0.69, 115.0),
                      ("xtop.xin.x2", "xtop.xin.mid", "q", 1.41, 2.7)]


def test_unknown_or_miswired_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.poly_bodies(NETLIST, [("xtop", "missing", ["p", "q", "0"])])
    with pytest.raises(netlist.NetlistError):
        netlist.poly_bodies(NETLIST, [("xtop", "outer", ["p", "0"])])
    with pytest.raises(netlist.NetlistError):
        netlist.poly_bodies(".subckt inner A B\n", [("xtop", "inner", ["p", "q"])])


def test_loaded_rail_charges_at_the_net_current():
    # 1 mA in, 0.5 mA drawn from 1 us on: 200 pF reaches 5 V at 1 us, then
    # climbs at 2.5 V/us
    curve = model.loaded_rail_curve([0.0, 10.0], [1e-3, 1e-3], 200e-12, [0.0, 1e-6, 1.001e-6, 4e-6],
                                    [0.0, 0.0, 0.5e-3, 0.5e-3], 2e-6)
    assert model.crossing_time(curve, 5.0) == pytest.approx(1e-6, rel=1e-3)
    assert curve[-1][1] == pytest.approx(5.0 + 2.5, rel=1e-3)


def test_loaded_rail_that_draws_more_than_it_gets_stays_at_zero():
    curve = model.loaded_rail_curve([0.0, 10.0], [1e-3, 1e-3], 200e-12, [0.0, 4e-6], [2e-3, 2e-3], 1e-6)
    assert max(voltage for _, voltage in curve) == 0.0
    assert model.crossing_time(curve, 2.3) == math.inf


def test_thinned_curve_keeps_its_ends():
    curve = [(index * 1e-9, index * 1e-3) for index in range(1001)]
    kept = model.thinned(curve, 100)
    assert kept[0] == curve[0] and kept[-1] == curve[-1] and len(kept) <= 102
