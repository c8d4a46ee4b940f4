"""Code orders of the DC benches, shared by the driver-include generator and the measurements."""

CODES = 256
THERMOMETER = 15
BINARY = 4
DRIVERS = THERMOMETER + BINARY


def cell_codes():
    """One driver more at each step: code 0, the binary weights added one by one (1, 3, 7, 15), one
    thermometer segment more at each step with every binary weight on (31 to 255), then code 254, which
    checks the sum."""
    binary = [(1 << bit) - 1 for bit in range(BINARY + 1)]
    thermometer = [16 * level + 15 for level in range(1, 16)]
    return binary + thermometer + [CODES - 2]


def gray_codes():
    """All 256 codes with one driver moved per step: binary Gray order inside a thermometer level, each level
    walked the other way."""
    codes = []
    for level in range(16):
        for step in range(16):
            position = step if level % 2 == 0 else 15 - step
            codes.append(16 * level + (position ^ position >> 1))
    return codes


ORDERS = {"cell": cell_codes, "gray": gray_codes}


def driver_states(code):
    """Intended state of each of the 19 drivers for a code (thermometer first, then BIN0 to BIN3)."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is out of range")
    upper, lower = code >> 4, code & 15
    return [upper > k for k in range(THERMOMETER)] + [bool(lower >> bit & 1) for bit in range(BINARY)]
