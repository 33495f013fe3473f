# ------------------------------------------------------------------------------
# trim.py : trim code choice from measured UP/DN mismatch
# ------------------------------------------------------------------------------

import math
import re

from walltowall.waveform import DataError

STEP_PCT   = 0.125    # one unit leg, share of ICP
FULL_SCALE = 31       # TRIM4..TRIM0 all set
BITS       = 5


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

# A code is signed: positive adds the legs to UP (TSIGN high), negative to DN.
# The mismatch is (I_UP - I_DN) / ICP, so a code of +n moves it by about +n steps.

def clamp(code):
    return max(-FULL_SCALE, min(FULL_SCALE, code))


def nearest_code(mismatch_pct, step_pct=STEP_PCT):
    """The code that cancels the mismatch on the nominal step."""
    if not math.isfinite(mismatch_pct):
        raise DataError(f"mismatch {mismatch_pct} is not a number")
    return clamp(int(round(-mismatch_pct / step_pct)))


def candidates(code):
    """The code and its neighbours inside the range, in rising order."""
    return sorted({clamp(code - 1), clamp(code), clamp(code + 1)})


def best_code(residuals):
    """The measured code with the least |residual|; the smaller code on a tie."""
    if not residuals:
        raise DataError("no trimmed measurement to choose from")
    for code, value in residuals.items():
        if not math.isfinite(value):
            raise DataError(f"residual of code {code} is {value}")
    return min(sorted(residuals), key=lambda code: abs(residuals[code]))


def code_pins(code):
    """Logic levels (0 or 1) of TRIM0..TRIM4 and TSIGN for a signed code."""
    if code != clamp(code):
        raise DataError(f"code {code} is outside +-{FULL_SCALE}")
    magnitude = abs(code)
    pins = {f"trim{bit}": (magnitude >> bit) & 1 for bit in range(BITS)}
    pins["tsign"] = 1 if code > 0 else 0
    return pins


# ------------------------------------------------------------------------------
# Reading the decks
# ------------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_measurements(text, names):
    """The 'name = value' lines of a log for the given names; each must be there once."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise DataError(f"{name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise DataError(f"{name} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{name} = {match[2]}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"no value for {', '.join(missing)}")
    return found


def mismatch_pct(difference, icp):
    """I_UP - I_DN as a share of ICP, in %."""
    if not icp > 0:
        raise DataError(f"ICP of {icp} A")
    return 100.0 * difference / icp
