# ------------------------------------------------------------------------------
# test_model.py : charge-pump model and its bench
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from tests.tables import write_table
from walltowall import decks, model_bench
from walltowall.model import (ChargePumpModel, Injection, LoopFilter, NoiseDensity,
                              PulseWidths, Sources, worst_difference)
from walltowall.waveform import DataError

CASES = Path(__file__).resolve().parent / "cases" / "model"
WINDOW = np.linspace(0.5, 2.8, 5)
PERIOD = 50e-9
FILTER = LoopFilter(10e3, 20e-12, 2e-12)


def flat_sources(up, dn):
    return Sources.table(WINDOW, np.full(5, up), np.full(5, dn))


def pump(up=100e-6, dn=100e-6, width_up=1.5e-9, width_dn=1.5e-9, injected=0.0,
         loop_filter=FILTER, noise=8e-12):
    sources = flat_sources(up, dn)
    return ChargePumpModel(sources, PulseWidths(width_up, width_dn),
                           Injection(WINDOW, np.full(5, injected)), loop_filter,
                           NoiseDensity.table(WINDOW, np.full(5, noise)), PERIOD)


# ------------------------------------------------------------------------------
# Net charge
# ------------------------------------------------------------------------------

def test_current_mismatch_times_width():
    model = pump(up=101e-6, dn=100e-6, width_up=1.5e-9, width_dn=1.5e-9)
    assert model.zero_error_charge(1.65) == pytest.approx(1.5e-15, rel=1e-9)


def test_width_difference_times_current():
    model = pump(width_up=1.52e-9, width_dn=1.50e-9)
    assert model.zero_error_charge(1.65) == pytest.approx(2.0e-15, rel=1e-9)


def test_injected_charge_adds():
    model = pump(injected=-3e-15)
    assert model.zero_error_charge(1.65) == pytest.approx(-3e-15, rel=1e-9)


def test_injection_takes_off_the_static_mismatch_charge():
    sources = flat_sources(101e-6, 100e-6)
    injection = Injection.from_run(WINDOW, np.full(5, 2.5e-15), 1.5e-9, sources)
    assert injection.at(1.0) == pytest.approx(1.0e-15, rel=1e-9)


def test_charge_follows_phase_error_with_each_gain():
    model = pump(up=110e-6, dn=90e-6)
    assert model.charge(1.65, 1e-9) == pytest.approx(110e-15, rel=1e-9)
    assert model.charge(1.65, -1e-9) == pytest.approx(-90e-15, rel=1e-9)
    assert model.charge(1.65, 1e-9, gain=100e-6) == pytest.approx(100e-15, rel=1e-9)


def test_window_points_outside_the_table_fail():
    with pytest.raises(DataError, match="outside"):
        pump().zero_error_charge(3.0)


# ------------------------------------------------------------------------------
# Static phase offset
# ------------------------------------------------------------------------------

def test_excess_up_charge_needs_fb_to_lead():
    # 1.5 fC too much UP charge is cancelled by 1.5 fC of DN alone
    model = pump(up=101e-6, dn=100e-6)
    assert model.static_phase_offset(1.65) == pytest.approx(-15e-12, rel=1e-9)


def test_excess_dn_charge_needs_ref_to_lead():
    model = pump(up=100e-6, dn=101e-6)
    assert model.static_phase_offset(1.65) == pytest.approx(15e-12, rel=1e-9)


def test_random_mismatch_offset_is_its_share_of_the_reset_pulse():
    model = pump(up=100e-6, dn=100e-6, width_up=1.5e-9, width_dn=1.5e-9)
    assert model.mismatch_offset(1.65, 1.0) == pytest.approx(-15e-12, rel=1e-9)
    assert model.mismatch_offset(1.65, -0.3) == pytest.approx(4.5e-12, rel=1e-9)


def test_offset_takes_a_given_gain():
    model = pump(up=101e-6, dn=100e-6)
    assert model.static_phase_offset(1.65, gain=50e-6) == pytest.approx(-30e-12, rel=1e-9)


def test_lock_pulses_carry_no_net_charge():
    for up, dn in ((103e-6, 100e-6), (100e-6, 103e-6)):
        model = pump(up=up, dn=dn, width_up=1.55e-9, width_dn=1.45e-9, injected=2e-15)
        (up_on, up_off), (dn_on, dn_off), _ = model.lock_pulses(1.65)
        charge = up * (up_off - up_on) - dn * (dn_off - dn_on) + 2e-15
        assert abs(charge) < 1e-21


# ------------------------------------------------------------------------------
# Ripple on the loop filter
# ------------------------------------------------------------------------------

def impulse_ripple(charge, loop_filter, period, samples=200001):
    """Closed form of VCP over one period for an impulse of charge each period,
    with the mean current taken off, from the states of the two capacitors."""
    r, c1, c2 = loop_filter.resistance, loop_filter.integrating, loop_filter.ripple
    total = c1 + c2
    tau = r * c1 * c2 / total
    mean = charge / period
    settled = -mean * tau / c2
    start = settled + charge / (c2 * (1 - math.exp(-period / tau)))
    time = np.linspace(0, period, samples)[1:]
    vcp = -mean * time / total + (c1 / total) * (settled + (start - settled) * np.exp(-time / tau))
    return float(np.max(vcp) - np.min(vcp))


@pytest.mark.parametrize("charge", [5e-15, -5e-15, 20e-15])
def test_ripple_of_a_known_charge(charge):
    # A very large gain makes the lock correction vanish, leaving the injected charge.
    model = pump(injected=charge)
    expected = impulse_ripple(abs(charge), FILTER, PERIOD)
    assert model.ripple(1.65, gain=1e3) == pytest.approx(expected, rel=0.01)


def test_ripple_scales_with_the_ripple_capacitor():
    small = pump(injected=5e-15, loop_filter=LoopFilter(10e3, 20e-12, 1e-12))
    large = pump(injected=5e-15, loop_filter=LoopFilter(10e3, 20e-12, 4e-12))
    assert small.ripple(1.65, gain=1e3) > 2 * large.ripple(1.65, gain=1e3)


def test_no_charge_no_ripple():
    assert pump().ripple(1.65) < 1e-9


def test_filter_impedance_at_low_and_high_frequency():
    impedance = FILTER.impedance()
    _, low = impedance.freqresp([2 * math.pi * 10.0])
    _, high = impedance.freqresp([2 * math.pi * 10e9])
    assert abs(low[0]) == pytest.approx(1 / (2 * math.pi * 10.0 * 22e-12), rel=1e-3)
    assert abs(high[0]) == pytest.approx(1 / (2 * math.pi * 10e9 * 2e-12), rel=1e-3)


def test_filter_fit_recovers_its_values():
    frequency = 10.0 ** np.arange(3, 11)
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * 2.2e-12 + 1j * omega * 18e-12 / (1 + 1j * omega * 11e3 * 18e-12)
    fitted = LoopFilter.fit(frequency, admittance)
    assert fitted.resistance == pytest.approx(11e3, rel=1e-4)
    assert fitted.integrating == pytest.approx(18e-12, rel=1e-4)
    assert fitted.ripple == pytest.approx(2.2e-12, rel=1e-4)


def test_filter_fit_refuses_a_resistor():
    frequency = 10.0 ** np.arange(3, 11)
    with pytest.raises(DataError):
        LoopFilter.fit(frequency, np.full(frequency.size, 1e-4 + 0j))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_scales_with_the_root_of_the_on_share():
    model = pump(width_up=2e-9, width_dn=2e-9, noise=10e-12)
    assert model.noise_current(1.65) == pytest.approx(10e-12 * math.sqrt(2 / 50), rel=1e-9)


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, transistors", [([1.0, 5.0], [2.0, 1.0]),
                                                ([2.0, 1.0], [1.0, 5.0])])
def test_worst_difference_in_both_orders(model, transistors):
    assert worst_difference(model, transistors) == pytest.approx(4.0)


def test_worst_difference_needs_equal_lengths():
    with pytest.raises(DataError, match="points"):
        worst_difference([1.0, 2.0], [1.0])


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0)])
def test_signed_worst_keeps_the_sign(values, worst):
    assert model_bench.signed_worst(values) == worst


def test_predict_takes_the_worst_ripple_over_the_window():
    sources = Sources.table(WINDOW, np.full(5, 100e-6), np.full(5, 100e-6))
    injection = Injection(WINDOW, np.array([1e-15, 2e-15, 8e-15, 2e-15, 1e-15]))
    model = ChargePumpModel(sources, PulseWidths(1.5e-9, 1.5e-9), injection, FILTER,
                            NoiseDensity.table(WINDOW, np.full(5, 8e-12)), PERIOD)
    prediction = model.predict(WINDOW)
    assert int(np.argmax(prediction["ripple"])) == 2


# ------------------------------------------------------------------------------
# Tables of the block runs
# ------------------------------------------------------------------------------

def test_sources_table_reads():
    sources = model_bench.read_sources(CASES)
    up, dn = sources.currents(1.65)
    assert (up, dn) == (pytest.approx(101e-6), pytest.approx(100e-6))


@pytest.mark.parametrize("name", ["sources_garbled.dat", "sources_short_column.dat"])
def test_garbled_sources_table_fails(tmp_path, name):
    (tmp_path / "sources.dat").write_text((CASES / name).read_text())
    with pytest.raises(DataError):
        model_bench.read_sources(tmp_path)


def test_missing_sources_table_fails(tmp_path):
    with pytest.raises(DataError, match="not found"):
        model_bench.read_sources(tmp_path)


def test_noise_lines_read():
    noise = model_bench.read_noise((CASES / "noise.log").read_text(), np.linspace(0.5, 2.8, 5))
    assert noise.at(1.65) == pytest.approx(8.3e-12)


@pytest.mark.parametrize("name", ["noise_missing_point.log", "noise_garbled.log"])
def test_bad_noise_lines_fail(name):
    with pytest.raises(DataError):
        model_bench.read_noise((CASES / name).read_text(), np.linspace(0.5, 2.8, 5))


def test_sources_must_be_positive():
    with pytest.raises(DataError, match="positive"):
        Sources.table(WINDOW, np.full(5, 100e-6), np.zeros(5))


def test_repeated_window_points_fail():
    with pytest.raises(DataError, match="repeat"):
        Sources.table([0.5, 0.5, 1.0], np.full(3, 1e-4), np.full(3, 1e-4))


# ------------------------------------------------------------------------------
# PFD run
# ------------------------------------------------------------------------------

def trapezoid(time, start, width, rise, fall, period, high=3.3, invert=False):
    """Pulses whose mid-level width is width, with linear 0 to 100 % edges."""
    phase = np.mod(time - start, period)
    flat = width - 0.5 * (rise + fall)
    value = np.interp(phase, [0, rise, rise + flat, rise + flat + fall, period],
                      [0, high, high, 0, 0])
    return high - value if invert else value


def write_pfd(path, up_width, dn_width, nest=0.0, cycles=6):
    """A PFD run whose UPB low pulse lies nest inside UP's high pulse at each end."""
    time = np.arange(0, 30e-9 + cycles * PERIOD, 0.01e-9)
    ref = trapezoid(time, 30e-9, 25e-9, 0.5e-9, 0.5e-9, PERIOD)
    up = trapezoid(time, 31e-9, up_width + 2 * nest, 0.3e-9, 0.2e-9, PERIOD)
    upb = trapezoid(time, 31e-9 + nest, up_width, 0.3e-9, 0.2e-9, PERIOD, invert=True)
    dn = trapezoid(time, 31e-9, dn_width, 0.3e-9, 0.2e-9, PERIOD)
    dnb = trapezoid(time, 31e-9, dn_width, 0.3e-9, 0.2e-9, PERIOD, invert=True)
    return write_table(path, ["time", "ref", "up", "upb", "dn", "dnb"],
                       [time, ref, up, upb, dn, dnb])


def test_pfd_widths_are_those_of_the_output_switches(tmp_path):
    write_pfd(tmp_path / "pfd.dat", 1.42e-9, 1.38e-9, nest=20e-12)
    widths, timing, period = model_bench.read_pfd(tmp_path, 0.3e-6)
    assert widths.up == pytest.approx(1.42e-9, abs=1e-13)
    assert widths.dn == pytest.approx(1.38e-9, abs=1e-13)
    assert widths.difference == pytest.approx(40e-12, abs=1e-13)
    assert timing["up_lead"] == pytest.approx(-20e-12, abs=1e-13)
    assert timing["up_lag"] == pytest.approx(20e-12, abs=1e-13)
    assert timing["dnb_lead"] == pytest.approx(0.0, abs=1e-13)
    assert timing["dn_on_ramp"] == pytest.approx(0.3e-9, rel=1e-3)
    assert timing["dn_off_ramp"] == pytest.approx(0.2e-9, rel=1e-3)
    assert timing["upb_on_ramp"] == pytest.approx(0.3e-9, rel=1e-3)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_pfd_run_that_stopped_early_fails(tmp_path):
    write_pfd(tmp_path / "pfd.dat", 1.4e-9, 1.4e-9)
    with pytest.raises(DataError, match="ended"):
        model_bench.read_pfd(tmp_path, 0.5e-6)


def test_pfd_run_without_a_column_fails(tmp_path):
    time = np.linspace(0, 1e-7, 11)
    write_table(tmp_path / "pfd.dat", ["time", "ref", "up"], [time, time, time])
    with pytest.raises(DataError, match="no column"):
        model_bench.read_pfd(tmp_path, 1e-7)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("330n", 330e-9), ("1meg", 1e6), ("2.5", 2.5),
                                         ("10M", 10e-3), ("4ps", 4e-12)])
def test_spice_numbers(text, value):
    assert decks.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_text():
    with pytest.raises(DataError):
        decks.spice_number("fast")


def test_compose_makes_includes_absolute_and_sets_parameters(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../fixture.spice\n.param width=1n rise=0.3n\n"
                    "tran 0.1n 330n\n.end\n")
    text = decks.compose(deck, "/h.spice", "/c.spice", {"width": 1.5e-9, "rise": 2e-10})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /c.spice"]
    assert f".include {tmp_path / 'fixture.spice'}" in lines
    assert ".param width=1.500000e-09 rise=2.000000e-10" in lines
    assert decks.tran_stop(text, "deck") == pytest.approx(330e-9)


def test_compose_refuses_other_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param width=1n\n.end\n")
    with pytest.raises(DataError, match="sets"):
        decks.compose(deck, "/h", "/c", {"length": 1e-6})


def test_decks_of_the_bench_have_one_tran_each():
    for name in ("pfd", "injection", "transistors"):
        deck = model_bench.DECKS[name]
        assert decks.tran_stop(deck.read_text(), name) > 0


def test_continuation_lines_join():
    lines = decks.logical_lines("title\n.param a=1\n+ b=2\nR1 a b 1k\n")
    assert lines == ["title", ".param a=1 b=2", "R1 a b 1k"]


def test_injection_deck_takes_the_pfd_timing(tmp_path):
    write_pfd(tmp_path / "pfd.dat", 1.4e-9, 1.4e-9)
    widths, timing, _ = model_bench.read_pfd(tmp_path, 0.3e-6)
    text = decks.compose(model_bench.DECKS["injection"], "/h", "/c",
                               {"width": widths.reset, **timing})
    assert ".param width=1.400000e-09" in text
    assert "\n+" not in text.split(".param", 1)[1].split("\n", 1)[0]


def test_run_charges_missing_run_fails(tmp_path):
    with pytest.raises(DataError, match="not found"):
        model_bench.run_charges(tmp_path, "injection", "mark", 330e-9, WINDOW)


def test_bench_without_settings_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
