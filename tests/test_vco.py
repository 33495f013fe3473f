# ------------------------------------------------------------------------------
# test_vco.py : vco deck figures and the loop step's reading
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tests.tables import write_table
from walltowall import loop_bench
from walltowall.loop import Pll, VcoTable
from walltowall.model import LoopFilter
from walltowall.vco import read_points, vco_figures
from walltowall.waveform import DataError

VDD = 3.3
SETTLE, WINDOW = 45e-9, 65e-9
POINTS = [0.5, 0.9, 1.2, 1.5, 1.8, 2.1, VDD - 0.5, VDD]
STEP = 20e-12


def line(vcp):
    return 75e6 + 112e6 * (vcp - 0.5)


def square(time, frequency, duty, start=0.0):
    phase = ((time - start) * frequency) % 1.0
    return np.where(phase < duty, VDD, 0.0)


def deck_table(path, frequency=line, duty=0.49, ratio=8, drop=None, supply=2e-4):
    """A vco deck's table: each point held, CLK at the point's frequency, FB
    toggling every ratio/2 CLK periods, the marker on the measured stretch."""
    lengths = [SETTLE + WINDOW] * (len(POINTS) - 1) + [SETTLE + 100e-9]
    starts = np.concatenate(([0.0], np.cumsum(lengths)))
    time = np.arange(0.0, starts[-1], STEP)
    number = np.searchsorted(starts, time, side="right")
    start = starts[number - 1]
    vcp = np.array(POINTS)[number - 1]
    f = np.array([frequency(value) for value in POINTS])[number - 1]
    divide = np.where((number == len(POINTS)) & (drop is not None), drop or ratio, ratio)
    clk = np.where(((time - start) * f) % 1.0 < duty, VDD, 0.0)
    fb = np.where(((time - start) * f / divide) % 1.0 < 0.5, VDD, 0.0)
    mark = np.where(time >= start + SETTLE, number, 0)
    pieces = {"time": time, "vcp": vcp, "clk": clk, "fb": fb,
              "idd": np.full(time.size, supply), "mark": mark}
    columns = [pieces[name] for name in pieces]
    return write_table(path, list(pieces), columns)


def test_figures_of_a_straight_ring(tmp_path):
    figures = vco_figures(read_points(deck_table(tmp_path / "vco.dat"), VDD), VDD)
    assert figures["f_low_mhz"] == pytest.approx(75, rel=2e-3)
    assert figures["f_high_mhz"] == pytest.approx(line(VDD - 0.5) / 1e6, rel=2e-3)
    assert figures["gain_mhz_per_v"] == pytest.approx(112, rel=5e-3)
    assert figures["v160_v"] == pytest.approx(0.5 + 85 / 112, abs=5e-3)
    assert figures["duty_pct"] == pytest.approx(49, abs=0.2)
    assert figures["idd_ma"] == pytest.approx(0.2)
    assert figures["divider_ratio"] == 8


def test_divider_that_drops_edges_reads_its_ratio(tmp_path):
    figures = vco_figures(read_points(deck_table(tmp_path / "vco.dat", drop=10), VDD), VDD)
    assert figures["divider_ratio"] == 10


def test_lock_window_margin_is_negative_outside(tmp_path):
    def slow(vcp):
        return 30e6 + 50e6 * vcp
    figures = vco_figures(read_points(deck_table(tmp_path / "vco.dat", slow), VDD), VDD)
    assert figures["v160_v"] > VDD - 0.8
    assert figures["v160_margin_v"] < 0


def test_ring_that_stops_fails(tmp_path):
    def stopped(vcp):
        return 1e6
    with pytest.raises(DataError, match="edges"):
        read_points(deck_table(tmp_path / "vco.dat", stopped), VDD)


def test_missing_window_fails(tmp_path):
    path = deck_table(tmp_path / "vco.dat")
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [row for row in lines[1:] if float(row.split()[5]) != 8]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(DataError, match="no window marked 8"):
        read_points(path, VDD)


def test_falling_frequency_fails(tmp_path):
    def falling(vcp):
        return 400e6 - 100e6 * vcp
    points = read_points(deck_table(tmp_path / "vco.dat", falling), VDD)
    with pytest.raises(DataError):
        vco_figures(points, VDD)


# ------------------------------------------------------------------------------
# Loop step
# ------------------------------------------------------------------------------

def test_phase_error_sign_follows_a_leading_reference():
    time = np.arange(0.0, 200e-9, 10e-12)
    ref = square(time, 20e6, 0.5, 10e-9)
    fb = square(time, 20e6, 0.5, 13e-9)
    _, errors = loop_bench.phase_errors(time, ref, fb, "test")
    assert np.allclose(errors, 3e-9, atol=2e-11)
    _, errors = loop_bench.phase_errors(time, fb, ref, "test")
    assert np.allclose(errors, -3e-9, atol=2e-11)


def test_phase_error_without_feedback_fails():
    time = np.arange(0.0, 200e-9, 10e-12)
    ref = square(time, 20e6, 0.5, 10e-9)
    with pytest.raises(DataError, match="no FB edge"):
        loop_bench.phase_errors(time, ref, np.zeros(time.size), "test")


def test_step_that_follows_the_model_departs_by_nothing():
    vcp = np.linspace(0.5, VDD, 12)
    pll = Pll(VcoTable.table(vcp, line(vcp)), LoopFilter(10e3, 20e-12, 2e-12))
    lock = pll.lock_vcp
    # a transistor loop that is the model itself, started from its own first error
    model_errors = pll.step_response(loop_bench.STEP, loop_bench.STEP_CYCLES).error
    errors = np.concatenate([np.zeros(loop_bench.STEP_EDGE), model_errors])
    edges = np.arange(errors.size) * loop_bench.PERIOD
    figures, _ = loop_bench.step_figures(edges, errors, lock, pll)
    assert figures["model_departure_ns"] < 0.02
    assert figures["residual_pct"] < 30


def test_clamped_table_holds_its_end_points():
    vcp = np.linspace(0.5, VDD - 0.01, 8)
    clamped = VcoTable.table(vcp, line(vcp), clamp=True)
    assert clamped.frequency(0.1) == pytest.approx(line(0.5))
    assert clamped.frequency(VDD) == pytest.approx(line(VDD - 0.01))
    assert clamped.lookup()(0.2) == pytest.approx(line(0.5))
    assert clamped.lookup()(VDD) == pytest.approx(line(VDD - 0.01))
    with pytest.raises(DataError):
        VcoTable.table(vcp, line(vcp)).frequency(VDD)
