# ------------------------------------------------------------------------------
# test_trim.py : trim code choice
# ------------------------------------------------------------------------------

import pytest

from walltowall.trim import (FULL_SCALE, best_code, candidates, code_pins, nearest_code,
                             read_measurements)
from walltowall.waveform import DataError


def search(true_step, offset):
    """The bench's choice for a macro whose code n gives offset + n * true_step."""
    start = nearest_code(offset)
    residuals = {code: offset + code * true_step for code in candidates(start)}
    return best_code(residuals)


# ------------------------------------------------------------------------------
# Nominal step
# ------------------------------------------------------------------------------

def test_known_mismatch_gives_known_code():
    assert nearest_code(1.0) == -8
    assert search(0.125, 1.0) == -8


def test_both_signs():
    assert nearest_code(-0.51) == 4
    assert nearest_code(0.51) == -4
    assert code_pins(4) == {"trim0": 0, "trim1": 0, "trim2": 1, "trim3": 0, "trim4": 0,
                            "tsign": 1}
    assert code_pins(-4)["tsign"] == 0


def test_zero_is_untrimmed():
    assert nearest_code(0.01) == 0
    assert code_pins(0) == {"trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "trim4": 0,
                            "tsign": 0}


def test_clamp_at_full_scale():
    assert nearest_code(6.0) == -FULL_SCALE
    assert nearest_code(-6.0) == FULL_SCALE
    assert candidates(FULL_SCALE) == [FULL_SCALE - 1, FULL_SCALE]
    assert code_pins(-FULL_SCALE) == {"trim0": 1, "trim1": 1, "trim2": 1, "trim3": 1,
                                      "trim4": 1, "tsign": 0}
    with pytest.raises(DataError):
        code_pins(FULL_SCALE + 1)


# ------------------------------------------------------------------------------
# Step off its nominal value
# ------------------------------------------------------------------------------

def test_neighbour_wins_when_step_is_20_percent_large():
    # nominal guess -16 leaves 2.0 - 16 * 0.15 = -0.4 %; -13 leaves +0.05 %, out of
    # reach, and the neighbour -15 leaves -0.25 %
    assert nearest_code(2.0) == -16
    assert search(0.15, 2.0) == -15


def test_neighbour_wins_when_step_is_20_percent_small():
    assert search(0.10, 2.0) == -17


# ------------------------------------------------------------------------------
# Bad measurements
# ------------------------------------------------------------------------------

def test_missing_measurement_fails():
    with pytest.raises(DataError):
        read_measurements("iup = 1.0e-4\n", ["iup", "idn"])


def test_garbled_measurement_fails():
    with pytest.raises(DataError):
        read_measurements("iup = 1.0e-4\nidn = 9.9e-5x\n", ["iup", "idn"])
    with pytest.raises(DataError):
        read_measurements("iup = nan\nidn = 1e-4\n", ["iup", "idn"])
    with pytest.raises(DataError):
        nearest_code(float("nan"))
    with pytest.raises(DataError):
        best_code({0: 0.1, 1: float("inf")})


def test_measurements_read():
    values = read_measurements("note\niup = 1.0e-4\n  idn = 9.9e-05\n", ["iup", "idn"])
    assert values == {"iup": 1.0e-4, "idn": 9.9e-5}
