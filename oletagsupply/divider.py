# ----------------------------------------------------------------------------
# divider.py    tap table of the 16-tap feedback divider
# ----------------------------------------------------------------------------

"""One table of unit positions serves the netlist, the layout and the model."""

UNITS = 200
UNIT_WIDTH_UM = 1.41
UNIT_LENGTH_UM = 2.7
VREF_V = 0.6

CODES = range(16)
POWER_GOOD_TAP = 110

# Side of the square MIM capacitor from VOUT to FB. It carries VOUT past the
# wiring capacitance of the drawn taps, whose lag near 1 MHz took about 25
# degrees of phase margin at 100 uA (extracted layout, loop testbench).
FEEDFORWARD_SIDE_UM = 12

# The same for FB_PG. Without it the tap lags VOUT by about 50 ns on a start
# at 1.8 V/us, power good rises about 0.1 V late and VOUT overshot to 1.323 V
# (extracted layout, ldo_start at tt, 1 us ramp to 5.0 V).
FEEDFORWARD_PG_SIDE_UM = 12

# Kit geometry of res_xhigh_po: the body is 0.0592 um shorter than drawn, and
# the two heads of a unit add as much as 0.0921 um of body at this width.
LENGTH_OFFSET_UM = 0.0592
HEADS_AS_LENGTH_UM = 0.0921


def tap(code):
    """Units between VSS and the tap that code selects."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside 0..15")
    return 108 - code


def ratio(code):
    """Feedback ratio FB / VOUT at a code."""
    return tap(code) / UNITS


def ideal_vout(code, vref=VREF_V):
    return vref / ratio(code)


TAPS = {code: tap(code) for code in CODES}


# Long stretches, each split in two. The halves of the lower stretch sit on
# either side of the tap units and those of the upper stretch outside them,
# so both strings share the centroid of the tap units.
LOWER_SPLIT = 47
UPPER_SPLIT = 155


def segments():
    """Pieces of the string as (bottom, top) unit positions, from VSS up.

    Each unit between the lowest tap and FB_PG is its own device. The stretches
    below and above are a few devices as long as their units in series, which
    draw the same mismatch as those units and cost one behavioural body each.
    """
    low = min(TAPS.values())
    pieces = [(0, LOWER_SPLIT), (LOWER_SPLIT, low)]
    pieces += [(position, position + 1) for position in range(low, POWER_GOOD_TAP)]
    pieces += [(POWER_GOOD_TAP, UPPER_SPLIT), (UPPER_SPLIT, UNITS)]
    return pieces


def placement():
    """Pieces of the drawn row as (left, units, right), each from left to right.

    The tap units run from FB_PG down to the lowest tap, so that FB_PG lies
    next to the upper piece on the left and the lowest tap next to the lower
    piece on the right.
    """
    low = min(TAPS.values())
    units = [(position, position + 1) for position in reversed(range(low, POWER_GOOD_TAP))]
    left = [(POWER_GOOD_TAP, UPPER_SPLIT), (0, LOWER_SPLIT)]
    right = [(LOWER_SPLIT, low), (UPPER_SPLIT, UNITS)]
    return left, units, right


def drawn_length_um(units):
    """Length of one device as drawn and netlisted, on the 10 nm grid."""
    return round(length_um(units), 2)


def length_um(units):
    """Drawn length of one device equal to units in series."""
    return (units * (UNIT_LENGTH_UM - LENGTH_OFFSET_UM) + LENGTH_OFFSET_UM
            + (units - 1) * HEADS_AS_LENGTH_UM)


def node(position):
    """Net name of a string position, shared by the netlist and the layout."""
    if position == 0:
        return "VSS"
    if position == UNITS:
        return "VOUT"
    if position == POWER_GOOD_TAP:
        return "FB_PG"
    return f"u{position:03d}"
