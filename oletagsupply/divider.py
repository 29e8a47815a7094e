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


def segments():
    """Pieces of the string as (bottom, top) unit positions.

    Each unit between the lowest tap and FB_PG is its own device. The stretches
    below and above are single devices as long as their units in series, which
    draw the same mismatch as those units and cost one behavioural body each.
    """
    low = min(TAPS.values())
    pieces = [(0, low)]
    pieces += [(position, position + 1) for position in range(low, POWER_GOOD_TAP)]
    pieces.append((POWER_GOOD_TAP, UNITS))
    return pieces


def length_um(units):
    """Drawn length of one device equal to units in series."""
    return (units * (UNIT_LENGTH_UM - LENGTH_OFFSET_UM) + LENGTH_OFFSET_UM
            + (units - 1) * HEADS_AS_LENGTH_UM)
