# ------------------------------------------------------------------------------
# test_lock_bench.py : detector pairing of the lock runs' edges
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from walltowall.lock_bench import HOLD, PERIOD, cycles
from walltowall.waveform import DataError

STEP = 0.05e-9
VDD  = 3.3


def clock(time, rises, high=10e-9):
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + high)] = VDD
    return level


def table(fb_rises, ref_count=30, ready=20e-9):
    ref_rises = 25e-9 + PERIOD * np.arange(ref_count)
    time = np.arange(0.0, ref_rises[-1] + 2 * PERIOD, STEP)
    vcp = 1.0 + 0.1 * time / time[-1]
    return time, {"ref": clock(time, ref_rises), "fb": clock(time, fb_rises), "vcp": vcp}, ready


def test_late_fb_closes_an_up_pulse_however_long():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    fb_rises = ref_rises + 39e-9
    time, data, ready = table(fb_rises)
    ref, errors, vcp = cycles(time, data, ready, "late")
    assert ref.size == 30
    assert errors == pytest.approx(np.full(30, 39e-9), abs=0.1e-9)
    assert vcp[0] == pytest.approx(np.interp(ref[0], time, data["vcp"]))


def test_early_fb_opens_a_dn_pulse():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    time, data, _ = table(ref_rises - 5e-9)
    _, errors, _ = cycles(time, data, 10e-9, "early")
    assert errors == pytest.approx(np.full(30, -5e-9), abs=0.1e-9)


def test_first_edge_after_rdy_sets_the_pulse():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    time, data, _ = table(ref_rises - 5e-9)
    _, errors, _ = cycles(time, data, 22e-9, "reset")
    assert errors == pytest.approx(np.full(29, 45e-9), abs=0.1e-9)


def test_fb_after_two_ref_edges_closes_both():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    fb_rises = np.concatenate([[ref_rises[0] + 60e-9], ref_rises[2:] + 1e-9])
    time, data, ready = table(fb_rises)
    _, errors, _ = cycles(time, data, ready, "slip")
    assert errors[:2] == pytest.approx([60e-9, 10e-9], abs=0.1e-9)
    assert errors[2:] == pytest.approx(np.full(28, 1e-9), abs=0.1e-9)


def test_cycle_open_at_the_end_is_left_out():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    time, data, ready = table(ref_rises[:-1] + 2e-9)
    ref, errors, _ = cycles(time, data, ready, "open")
    assert ref.size == 29
    assert not np.isnan(errors).any()


def test_edges_before_rdy_are_not_paired():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    time, data, _ = table(ref_rises + 3e-9)
    ref, _, _ = cycles(time, data, ref_rises[4] + 1e-9, "ready")
    assert ref[0] == pytest.approx(ref_rises[5], abs=0.1e-9)


def test_too_few_closed_cycles_fail():
    ref_rises = 25e-9 + PERIOD * np.arange(30)
    time, data, ready = table(ref_rises[:HOLD - 1] + 2e-9)
    with pytest.raises(DataError, match="closed REF cycles"):
        cycles(time, data, ready, "short")
