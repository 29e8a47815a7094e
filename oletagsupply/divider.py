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
