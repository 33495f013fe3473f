# ------------------------------------------------------------------------------
# test_loop.py : closed loop, lock and reference spur
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import signal

from walltowall.loop import (DIVIDE, Pll, SampledLoop, Trajectory, VcoTable, fundamental,
                             lock_figures, lock_time, pump_spur, ripple_spur, spur_level)
from walltowall.model import (ChargePumpModel, Injection, LoopFilter, NoiseDensity,
                              PulseWidths, Sources)
from walltowall.waveform import DataError

PERIOD = 50e-9
ICP    = 100e-6
FILTER = LoopFilter(10e3, 20e-12, 2e-12)
WINDOW = np.linspace(0.5, 2.8, 5)
POINTS = np.round(np.arange(0.0, 3.31, 0.1), 2)

# sampled-loop figures of the nominal loop: Kv (MHz/V), crossover (MHz), margin (deg)
NOMINAL = [(40, 0.96, 42.2), (60, 1.31, 47.0), (80, 1.67, 49.1),
           (100, 2.03, 49.6), (120, 2.39, 49.1), (160, 3.14, 46.1)]


def linear_vco(gain=115e6, points=POINTS):
    return VcoTable.table(points, 90e6 + gain * (points - 0.7))


def nominal_loop(**options):
    return Pll(linear_vco(), FILTER, **options)


def pump(up=100e-6, dn=100e-6, injected=0.0):
    sources = Sources.table(WINDOW, np.full(5, up), np.full(5, dn))
    return ChargePumpModel(sources, PulseWidths(1.5e-9, 1.5e-9),
                           Injection(WINDOW, np.full(5, injected)), FILTER,
                           NoiseDensity.table(WINDOW, np.full(5, 8e-12)), PERIOD)


def trajectory(error, vcp):
    error, vcp = np.asarray(error, float), np.asarray(vcp, float)
    time = (np.arange(error.size) + 0.5) * PERIOD
    return Trajectory(time, error, vcp, np.full(error.size, 160e6))


# ------------------------------------------------------------------------------
# VCO table
# ------------------------------------------------------------------------------

def test_vco_table_reads_both_ways():
    vco = linear_vco()
    assert vco.frequency(1.0) == pytest.approx(124.5e6)
    assert vco.vcp_for(160e6) == pytest.approx(0.7 + 70 / 115)
    assert vco.gain(160e6) == pytest.approx(115e6)


def test_vco_gain_is_the_slope_of_the_segment():
    vco = VcoTable.table([0.5, 1.0, 1.5], [100e6, 150e6, 180e6])
    assert vco.gain(120e6) == pytest.approx(100e6)
    assert vco.gain(170e6) == pytest.approx(60e6)
    assert vco.gain(150e6) == pytest.approx(80e6)


@pytest.mark.parametrize("vcp, hz, match", [
    ([0.5, 1.0, 1.5], [100e6, 150e6, 140e6], "rise"),
    ([0.5, 1.0, 1.5], [150e6, 120e6, 100e6], "rise"),
    ([0.5, 1.0, 1.5], [100e6, 150e6, 150e6], "rise"),
    ([0.5, 1.0, 1.5], [100e6, math.nan, 180e6], "finite"),
    ([0.5, math.inf, 1.5], [100e6, 150e6, 180e6], "finite"),
    ([1.0], [150e6], "two"),
    ([0.5, 1.0, 1.5], [100e6, 150e6], "length"),
    ([0.5, 1.0, 1.5], [-10e6, 150e6, 180e6], "positive"),
])
def test_bad_vco_table_fails(vcp, hz, match):
    with pytest.raises(DataError, match=match):
        VcoTable.table(vcp, hz)


def test_vco_table_that_cannot_reach_lock_fails():
    vco = VcoTable.table([0.5, 1.0, 1.5], [60e6, 90e6, 120e6])
    with pytest.raises(DataError, match="reached"):
        vco.gain(160e6)
    with pytest.raises(DataError, match="reached"):
        Pll(vco, FILTER).step_response(5e-9)


def test_vco_refuses_to_extrapolate():
    with pytest.raises(DataError, match="outside"):
        linear_vco().frequency(3.5)


# ------------------------------------------------------------------------------
# Sampled loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, crossover, margin", NOMINAL)
def test_nominal_loop_figures(gain, crossover, margin):
    found_crossover, found_margin = SampledLoop(ICP, FILTER, gain * 1e6).margin()
    assert found_crossover == pytest.approx(crossover * 1e6, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.1)


def test_filter_corners_move_the_figures():
    low = LoopFilter(9e3, 18e-12, 1.8e-12)
    high = LoopFilter(11e3, 22e-12, 2.2e-12)
    assert SampledLoop(ICP, low, 60e6).margin()[1] == pytest.approx(42.6, abs=0.1)
    assert SampledLoop(ICP, high, 120e6).margin()[0] == pytest.approx(2.52e6, rel=0.01)


def test_sampled_loop_meets_the_continuous_one_at_low_frequency():
    frequency = np.array([10e3, 50e3])
    _, impedance = FILTER.impedance().freqresp(2 * math.pi * frequency)
    continuous = ICP * impedance * 115e6 / (8 * 2j * math.pi * frequency)
    sampled = SampledLoop(ICP, FILTER, 115e6).open_loop(frequency)
    assert np.abs(sampled / continuous - 1) == pytest.approx([0, 0], abs=0.01)


def test_sampled_loop_reads_less_margin_than_the_continuous_one():
    loop = SampledLoop(ICP, FILTER, 100e6)
    crossover, margin = loop.margin()
    _, impedance = FILTER.impedance().freqresp([2 * math.pi * crossover])
    continuous = ICP * impedance[0] * 100e6 / (8 * 2j * math.pi * crossover)
    assert 3 < 180 + math.degrees(np.angle(continuous)) - margin < 10


@pytest.mark.parametrize("gain", [-115e6, 0.0, math.nan])
def test_bad_loop_gain_fails(gain):
    with pytest.raises(DataError, match="positive"):
        SampledLoop(ICP, FILTER, gain)


def test_loop_without_crossover_fails():
    with pytest.raises(DataError, match="does not fall"):
        SampledLoop(ICP, FILTER, 1e12).margin()


# ------------------------------------------------------------------------------
# Phase steps
# ------------------------------------------------------------------------------

def test_known_second_order_loop():
    # C2 is a thousandth of C1 and fn is 1/200 of the reference, so the loop is
    # close to the continuous type-2 loop with zeta 0.7 and fn 100 kHz.
    natural, damping, c1 = 2 * math.pi * 100e3, 0.7, 1e-9
    gain = natural ** 2 * c1 * 8 / ICP
    loop_filter = LoopFilter(2 * damping / (natural * c1), c1, c1 / 1000)
    vco = VcoTable.table([0.0, 3.3], 160e6 + gain * (np.array([0.0, 3.3]) - 1.65))
    run = Pll(vco, loop_filter).step_response(-5e-9, cycles=300)

    time = run.time - run.time[0]
    ringing = natural * math.sqrt(1 - damping ** 2)
    expected = -5e-9 * np.exp(-damping * natural * time) * (
        np.cos(ringing * time) - damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * time))
    assert np.max(np.abs(run.error - expected)) < 0.04 * 5e-9
    assert np.max(run.error) == pytest.approx(np.max(expected), rel=0.05)


@pytest.mark.parametrize("step", [1e-9, -1e-9])
def test_small_step_follows_the_sampled_loop(step):
    loop = nominal_loop()
    run = loop.step_response(step, cycles=60)
    expected = loop.small_signal().step_response(step, 60)
    assert np.max(np.abs(run.error - expected)) < 0.03 * abs(step)


@pytest.mark.parametrize("step, sign", [(5e-9, 1), (-5e-9, -1)])
def test_lead_and_lag_settle_with_the_right_move(step, sign):
    loop = nominal_loop()
    run = loop.step_response(step, cycles=120)
    assert np.sign(run.error[0]) == sign
    assert sign * (run.vcp[1] - loop.lock_vcp) > 10e-3
    assert np.max(np.abs(run.error[-20:])) < 1e-12
    assert run.vcp[-1] == pytest.approx(loop.lock_vcp, abs=1e-4)
    assert lock_time(run) is not None


def test_net_charge_sets_the_static_offset():
    model = pump(up=101e-6, dn=100e-6, injected=2e-15)
    loop = Pll.from_pump(model, linear_vco())
    run = loop.step_response(2e-9, cycles=200)
    expected = float(model.static_phase_offset(loop.lock_vcp))
    assert expected == pytest.approx(-35e-12, rel=1e-6)
    assert run.error[-1] == pytest.approx(expected, abs=1e-13)


# ------------------------------------------------------------------------------
# Lock from far
# ------------------------------------------------------------------------------

# With REF first from 3.1 V the first UP pulse drives VCP into the upper rail.
@pytest.mark.parametrize("start, ref_delay", [(0.5, None), (3.1, None), (3.1, 0.0)])
def test_lock_from_either_end(start, ref_delay):
    run = nominal_loop().trajectory(start, cycles=200, ref_delay=ref_delay)
    locked = lock_time(run)
    assert locked is not None and 0.3e-6 < locked < 2e-6
    assert run.frequency[-1] == pytest.approx(160e6, rel=1e-6)
    assert np.all((run.vcp >= 0.0) & (run.vcp <= 3.3))


def test_fb_edge_on_the_first_ref_edge():
    # Some of these starts round count + turns up to the divider's target while
    # the turns of the substep stay an ulp short of it.
    pll = nominal_loop()
    for vcp in np.round(np.linspace(1.0, 1.1, 101), 4):
        phase = DIVIDE - float(pll.vco.frequency(vcp)) * 0.5 * PERIOD
        run = pll.trajectory(vcp, phase, 1, 0.5 * PERIOD)
        assert run.error[0] == pytest.approx(0, abs=1e-12)


def test_run_too_short_to_lock_is_not_locked():
    assert lock_time(nominal_loop().trajectory(0.5, cycles=12)) is None


def test_vcp_beyond_the_table_fails():
    loop = Pll(linear_vco(points=np.array([1.2, 1.45])), FILTER)
    with pytest.raises(DataError, match="outside"):
        loop.trajectory(1.25, cycles=50)


@pytest.mark.parametrize("options, match", [({"up": -100e-6}, "positive"),
                                            ({"divide": 0}, "divider"),
                                            ({"rails": (3.3, 0.0)}, "rising")])
def test_bad_loop_settings_fail(options, match):
    with pytest.raises(DataError, match=match):
        nominal_loop(**options)


def test_bad_start_fails():
    with pytest.raises(DataError, match="rails"):
        nominal_loop().trajectory(3.5)
    with pytest.raises(DataError, match="phase"):
        nominal_loop().trajectory(1.3, phase=8.0)


def test_net_charge_that_is_not_a_number_fails():
    loop = nominal_loop(net_charge=lambda vcp: math.nan)
    with pytest.raises(DataError, match="finite"):
        loop.step_response(1e-9, cycles=10)


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def test_lock_time_is_the_first_cycle_that_stays_within():
    error = np.full(100, 0.2e-9)
    error[:10] = 30e-9
    error[30] = 1.2e-9
    run = trajectory(error, np.full(100, 1.3))
    assert lock_time(run) == pytest.approx(31.5 * PERIOD)


def test_vcp_away_from_its_final_value_is_not_locked():
    vcp = np.full(100, 1.3)
    vcp[:50] = 1.306
    assert lock_time(trajectory(np.zeros(100), vcp)) == pytest.approx(50.5 * PERIOD)


def test_run_in_lock_from_the_start_reports_its_first_edge():
    assert lock_time(trajectory(np.zeros(60), np.full(60, 1.3))) == pytest.approx(0.5 * PERIOD)


@pytest.mark.parametrize("error, vcp", [
    (2e-9 * np.sin(np.arange(200)), np.full(200, 1.3)),
    (np.zeros(200), 1.3 + 0.5e-3 * np.arange(200)),
    (np.where(np.arange(200) % 25 == 0, 3e-9, 0.0), np.full(200, 1.3)),
])
def test_run_that_never_settles_is_not_locked(error, vcp):
    assert lock_time(trajectory(error, vcp)) is None


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def test_fundamental_of_a_tone():
    phase = 2 * math.pi * np.arange(64) / 64
    assert fundamental(1.0 + 3e-3 * np.sin(phase + 0.4) + 1e-3 * np.cos(3 * phase)) == \
        pytest.approx(3e-3)


def test_spur_of_a_known_tone():
    # beta = 115 MHz/V * 1 mV / 20 MHz
    assert spur_level(1e-3, 115e6, 20e6) == pytest.approx(20 * math.log10(2.875e-3))


def test_flat_ripple_has_no_spur():
    assert ripple_spur(np.zeros(32), 115e6) == -math.inf
    assert ripple_spur(np.full(32, 1.3), 115e6) < -200


def test_bad_ripple_fails():
    with pytest.raises(DataError):
        ripple_spur([1.3, math.nan, 1.3, 1.3], 115e6)
    with pytest.raises(DataError):
        spur_level(1e-3, -115e6)


def test_pump_spur_matches_the_ripple_on_the_filter():
    model = pump(injected=5e-15)
    _, current = model.lock_current(1.3, samples=1024)
    current = np.tile(current - np.mean(current), 6)
    time = np.arange(current.size) * (PERIOD / 1024)
    _, vcp, _ = signal.lsim(FILTER.impedance(), current, time, interp=False)
    expected = ripple_spur(vcp[-1024:], 115e6)
    assert pump_spur(model, 1.3, 115e6, samples=1024) == pytest.approx(expected, abs=0.01)


def test_lock_figures_reuse_the_pump_model():
    model = pump(up=101e-6, dn=100e-6, injected=2e-15)
    figures = lock_figures(model, linear_vco())
    assert figures["vcp"] == pytest.approx(0.7 + 70 / 115)
    assert figures["offset"] == pytest.approx(-35e-12, rel=1e-6)
    assert figures["ripple"] == pytest.approx(model.ripple(figures["vcp"]))
    assert -90 < figures["spur"] < -50
