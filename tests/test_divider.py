# ----------------------------------------------------------------------------
# test_divider.py    generated divider netlist against its table
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

from oletagsupply import divider

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("gen_divider", ROOT / "tools" / "gen_divider.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_current():
    assert (ROOT / "cells" / "divider.spice").read_text() == generator().netlist()


def test_string_covers_every_unit_once():
    text = generator().netlist()
    pieces = re.findall(r"^XR(\d{3})(?:_(\d{3}))?\s+(\S+)\s+(\S+)\s+VSS sky130_fd_pr__res_xhigh_po", text, re.M)
    spans = [(int(bottom), int(top) if top else int(bottom) + 1) for bottom, top, _, _ in pieces]
    assert spans[0][0] == 0 and spans[-1][1] == divider.UNITS
    assert all(upper[0] == lower[1] for lower, upper in zip(spans, spans[1:]))
    assert pieces[0][3] == "VSS" and pieces[-1][2] == "VOUT"
    nodes = {top_node for _, _, top_node, _ in pieces}
    assert "FB_PG" in nodes and all(f"u{divider.tap(code):03d}" in nodes for code in divider.CODES)


def test_every_tap_step_is_its_own_unit():
    for position in range(divider.tap(15), divider.POWER_GOOD_TAP):
        assert (position, position + 1) in divider.segments()


def test_long_device_matches_its_units():
    # one unit is 2.70 um; 93 in series measured 254.13 um in ngspice at tt
    assert divider.length_um(1) == pytest.approx(divider.UNIT_LENGTH_UM)
    assert divider.length_um(93) == pytest.approx(254.13, abs=0.02)


def test_leaf_selectors_follow_the_code():
    text = generator().netlist()
    # the leaf selector that TRIM0 steers between codes 8 and 9
    leaves = re.findall(r"^XN0_4([01])\s+(u\d{3})\s+(TRIM0\S*)", text, re.M)
    assert leaves == [("0", "u100", "TRIM0_N"), ("1", "u099", "TRIM0")]


def test_placement_draws_every_piece_once():
    left, units, right = divider.placement()
    assert sorted(left + units + right) == divider.segments()


def test_strings_share_one_centroid():
    # slots: outer left -2, inner left -1, tap units 0, inner right +1, outer right +2
    left, units, right = divider.placement()
    slots = {left[0]: -2, left[1]: -1, right[0]: 1, right[1]: 2}
    lower = [slot for (bottom, top), slot in slots.items() if top <= min(divider.TAPS.values())]
    upper = [slot for (bottom, top), slot in slots.items() if bottom >= divider.POWER_GOOD_TAP]
    assert len(lower) == 2 and len(upper) == 2
    assert sum(lower) == 0 and sum(upper) == 0
    assert abs(lower[0]) != abs(upper[0])


def test_halves_differ_by_at_most_one_unit():
    left, _, right = divider.placement()
    sizes = {piece: piece[1] - piece[0] for piece in left + right}
    assert abs(sizes[left[1]] - sizes[right[0]]) <= 1
    assert abs(sizes[left[0]] - sizes[right[1]]) <= 1


def test_drawn_length_is_on_the_grid():
    assert divider.drawn_length_um(47) == pytest.approx(128.41)
    assert divider.drawn_length_um(1) == pytest.approx(2.70)


def test_feedforward_capacitor_spans_vout_to_fb():
    text = generator().netlist()
    side = divider.FEEDFORWARD_SIDE_UM
    found = re.findall(r"^XCFF\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", text, re.M)
    assert found == [("FB", "VOUT", f"{side}", f"{side}")]


def test_feedforward_capacitor_spans_vout_to_power_good_tap():
    text = generator().netlist()
    side = divider.FEEDFORWARD_PG_SIDE_UM
    found = re.findall(r"^XCFFPG\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", text, re.M)
    assert found == [("FB_PG", "VOUT", f"{side}", f"{side}")]


def test_no_estimated_wire_loads_once_drawn():
    assert not re.search(r"^C", generator().netlist(), re.M)
