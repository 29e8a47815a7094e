# ----------------------------------------------------------------------------
# test_divider.py    generated divider netlist against its table
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import re

from oletagsupply import divider

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("gen_divider", ROOT / "tools" / "gen_divider.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_current():
    assert (ROOT / "cells" / "divider.spice").read_text() == generator().netlist()


def test_string_has_every_unit_once():
    text = generator().netlist()
    units = re.findall(r"^XR(\d{3}) (\S+)\s+(\S+)\s+VSS sky130_fd_pr__res_xhigh_po", text, re.M)
    assert [int(index) for index, _, _ in units] == list(range(divider.UNITS))
    assert units[0][2] == "VSS" and units[-1][1] == "VOUT"
    assert ("u101", "FB_PG") not in [(top, bottom) for _, top, bottom in units]
    assert units[divider.POWER_GOOD_TAP][2] == "FB_PG"


def test_leaf_selectors_follow_the_code():
    text = generator().netlist()
    # the leaf selector that TRIM0 steers between codes 8 and 9
    leaves = re.findall(r"^XN0_4([01])\s+(u\d{3})\s+(TRIM0\S*)", text, re.M)
    assert leaves == [("0", "u100", "TRIM0_N"), ("1", "u099", "TRIM0")]
