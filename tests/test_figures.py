# ------------------------------------------------------------------------------
# test_figures.py : testbench figures on signals of known answer
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from walltowall.figures import (chain_figures, check_start, disable_figures, filter_charge,
                                pm_figures, powerup_figures, qnet_figures, reenable_figures,
                                source_charge, sources_figures, startup_figures,
                                supply_figures)
from walltowall.waveform import DataError

NS = 1e-9
US = 1e-6
FC = 1e-15
UA = 1e-6


# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

def sampled(stop, step, *corner_lists):
    """Time grid holding every corner, so piecewise-linear signals are exact."""
    times = [np.arange(0, stop + step / 2, step)]
    times += [np.array([t for t, _ in corners]) for corners in corner_lists]
    time = np.unique(np.concatenate(times))
    return time[(time >= 0) & (time <= stop)]


def signal(time, corners):
    corners = sorted(corners)
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def clock(rises, high, top=3.3, edge=0.5 * NS):
    corners = [(-1.0, 0.0)]
    for rise in rises:
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, top),
                    (rise + high - edge / 2, top), (rise + high + edge / 2, 0.0)]
    return corners


def pulses(starts, charges, width=4 * NS, edge=0.5 * NS):
    """Trapezoidal current pulses, each carrying its charge."""
    corners = [(-1.0, 0.0)]
    for start, charge in zip(starts, charges):
        current = charge / width
        corners += [(start, 0.0), (start + edge, current),
                    (start + width, current), (start + width + edge, 0.0)]
    return corners


def charge_run(charges, period=100 * NS):
    cycles = len(charges)
    rises = [period / 2 + k * period for k in range(cycles)]
    ref_corners = clock(rises, period / 2)
    icp_corners = pulses([rise + 10 * NS for rise in rises], charges)
    time = sampled(cycles * period + 20 * NS, 1 * NS, ref_corners, icp_corners)
    return time, signal(time, ref_corners), signal(time, icp_corners)


# ------------------------------------------------------------------------------
# Start from .ic
# ------------------------------------------------------------------------------

def settling(start, final=1.65, points=50):
    return np.linspace(start, final, points)


def test_start_where_set_passes():
    vset = np.full(50, 1.65)
    check_start(vset, {"vcp": settling(1.652), "nz": settling(1.646)})


def test_start_at_zero_fails_on_either_node():
    vset = np.full(50, 1.65)
    for nodes in ({"vcp": settling(0.0), "nz": settling(1.65)},
                  {"vcp": settling(1.65), "nz": settling(0.0)}):
        name = next(name for name, value in nodes.items() if value[0] == 0)
        with pytest.raises(DataError, match=rf"run: {name} starts at 0\.0000 V, "
                                            r"not at the 1\.6500 V set by \.ic"):
            check_start(vset, nodes, label="run")


def test_start_tolerance_is_5_mv():
    vset = np.full(50, 1.5)
    check_start(vset, {"vcp": settling(1.504, 1.5)})
    with pytest.raises(DataError, match="vcp starts at 1.4940 V"):
        check_start(vset, {"vcp": settling(1.494, 1.5)})


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

VCP = np.linspace(0.5, 2.8, 24)


def test_sources_known_mismatch():
    iup = 101 * UA + 4 * UA * (VCP - 1.65) / 1.15
    idn = np.full_like(VCP, 99 * UA)
    figures = sources_figures(VCP, iup, idn)
    assert figures["mismatch_pct"] == pytest.approx(6.0)
    assert figures["deviation_pct"] == pytest.approx(400 / 101)
    assert figures["mid_mismatch_pct"] == pytest.approx(2.0)


def test_sources_worst_at_either_end_and_sign():
    rising = 101 * UA + 4 * UA * (VCP - 1.65) / 1.15
    falling = 101 * UA - 4 * UA * (VCP - 1.65) / 1.15
    flat = np.full_like(VCP, 99 * UA)
    for iup in (rising, falling):
        assert sources_figures(VCP, iup, flat)["mismatch_pct"] == pytest.approx(6.0)
    swapped = sources_figures(VCP, flat, rising)
    assert swapped["mid_mismatch_pct"] == pytest.approx(-2.0)
    assert swapped["deviation_pct"] == pytest.approx(400 / 101)


def test_sources_deviation_of_either_source():
    bent = 100 * UA + 3 * UA * ((VCP - 1.65) / 1.15) ** 2
    less_bent = 100 * UA + 1 * UA * ((VCP - 1.65) / 1.15) ** 2
    for iup, idn in ((bent, less_bent), (less_bent, bent)):
        assert sources_figures(VCP, iup, idn)["deviation_pct"] == pytest.approx(3.0, rel=1e-2)


def test_sources_sweep_direction_does_not_matter():
    iup = 101 * UA + 4 * UA * (VCP - 1.65) / 1.15
    idn = np.full_like(VCP, 99 * UA)
    assert sources_figures(VCP[::-1], iup[::-1], idn) == pytest.approx(
        sources_figures(VCP, iup, idn))


# ------------------------------------------------------------------------------
# Net charge
# ------------------------------------------------------------------------------

def test_qnet_drops_start_up_cycles():
    run = charge_run([900 * FC, -700 * FC] + [12 * FC] * 6)
    assert qnet_figures({"a": run})["worst_fc"] == pytest.approx(12)


def test_qnet_worst_magnitude_in_either_order():
    small = charge_run([0, 0] + [5 * FC] * 5)
    large = charge_run([0, 0] + [-40 * FC] * 5)
    assert qnet_figures({"a": small, "b": large})["worst_fc"] == pytest.approx(40)
    assert qnet_figures({"b": large, "a": small})["worst_fc"] == pytest.approx(40)


def test_qnet_needs_two_cycles():
    with pytest.raises(DataError, match="short: only 1 cycles after the first two"):
        qnet_figures({"short": charge_run([0, 0, 0])})


def test_charge_is_integrated_not_read_from_the_filter_voltage():
    # Loop filter of 20 pF + 2 pF at the worst-case corner of 1.1x nominal. The
    # voltage is taken settled, which is all a voltage reading can use.
    nominal = 22e-12
    time, ref, icp = charge_run([100 * FC] * 10)
    steps = np.concatenate(([0], np.cumsum(0.5 * (icp[1:] + icp[:-1]) * np.diff(time))))
    vcp = steps / (1.1 * nominal)

    worst = qnet_figures({"filter": (time, ref, icp)})["worst_fc"]
    assert worst == pytest.approx(100, rel=1e-3)

    per_cycle = np.interp([450 * NS, 550 * NS], time, vcp)
    assert np.diff(per_cycle)[0] * nominal / FC == pytest.approx(90.9, rel=1e-3)


# ------------------------------------------------------------------------------
# Detector and pump gain
# ------------------------------------------------------------------------------

# two cycles from the operating point, then settled zero error
STEPS_NS = [0, 0, 0, 0, 0.1, 0.1, -0.1, -0.1, 1, 1, -1, -1, 5, 5, -5, -5]


def chain_run(gain=100.0, q0=3.0, low_gain=None, first_charge=500.0, second_charge=-20.0,
              period=100 * NS):
    """REF high 50 ns, FB high 30 ns, each FB edge late by the cycle's step."""
    rises = [period / 2 + k * period for k in range(len(STEPS_NS))]
    charges = []
    for k, step in enumerate(STEPS_NS):
        slope = low_gain if (low_gain is not None and step == -5) else gain
        settling = k > 0 and step != STEPS_NS[k - 1]
        charges.append((q0 + slope * step + 7.0 * settling) * FC)
    charges[0] = first_charge * FC
    charges[1] = second_charge * FC

    ref_corners = clock(rises, period / 2)
    fb_corners = clock([rise + step * NS for rise, step in zip(rises, STEPS_NS)], 30 * NS)
    icp_corners = pulses([rise + 10 * NS for rise in rises], charges)
    time = sampled(len(rises) * period + 20 * NS, 0.5 * NS,
                   ref_corners, fb_corners, icp_corners)
    return (time, signal(time, ref_corners), signal(time, fb_corners),
            signal(time, icp_corners))


def held(time, ref, fb, icp):
    return time, ref, fb, source_charge(time, icp)


def test_chain_known_gain():
    figures = chain_figures({"chain_mid.dat": held(*chain_run())})
    assert figures["gain_lo"] == pytest.approx(100, rel=1e-6)
    assert figures["gain_hi"] == pytest.approx(100, rel=1e-6)
    assert figures["q0_mid_fc"] == pytest.approx(3, rel=1e-6)


def test_chain_low_gain_shows_in_either_order():
    normal = held(*chain_run())
    weak = held(*chain_run(low_gain=80.0, q0=-2.0))
    for runs in ({"chain_mid": normal, "chain_low": weak},
                 {"chain_low": weak, "chain_mid": normal}):
        figures = chain_figures(runs)
        assert figures["gain_lo"] == pytest.approx(80, rel=1e-6)
        assert figures["gain_hi"] == pytest.approx(100, rel=1e-6)
        assert figures["q0_low_fc"] == pytest.approx(-2, rel=1e-6)


def test_chain_needs_a_zero_error_cycle():
    time, ref, fb, icp = chain_run()
    late = np.interp(time - 2 * NS, time, fb)
    with pytest.raises(DataError, match="chain_x: no zero-error cycle"):
        chain_figures({"chain_x": held(time, ref, late, icp)})


def test_filter_charge_counts_both_capacitors():
    # 20 pF behind the resistor rises 10 mV, 2 pF at VCP falls 5 mV: 190 fC
    time = np.linspace(0, 100 * NS, 201)
    vcp = 1.65 - 5e-3 * time / time[-1]
    nz = 1.65 + 10e-3 * time / time[-1]
    charge = filter_charge(time, vcp, nz, integrating=20e-12, ripple=2e-12)
    assert charge(0, 100 * NS) / FC == pytest.approx(190, rel=1e-9)
    assert charge(25 * NS, 75 * NS) / FC == pytest.approx(95, rel=1e-9)
    swapped = filter_charge(time, vcp, nz, integrating=2e-12, ripple=20e-12)
    assert swapped(0, 100 * NS) / FC == pytest.approx(-80, rel=1e-9)


def test_chain_gain_from_filter_voltages():
    # the pump's charge lands on the filter; the voltages carry it back
    time, ref, fb, icp = chain_run()
    integrating, ripple = 20e-12, 2e-12
    moved = np.concatenate(([0.0], np.cumsum(0.5 * (icp[1:] + icp[:-1]) * np.diff(time))))
    vcp = 1.65 + moved / (integrating + ripple)
    figures = chain_figures({"chain_mid": (time, ref, fb,
                                           filter_charge(time, vcp, vcp, integrating, ripple))})
    assert figures["gain_lo"] == pytest.approx(100, rel=1e-6)
    assert figures["q0_mid_fc"] == pytest.approx(3, rel=1e-6)


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def steering(state, vdd=3.3):
    """UP, UPB, DN and DNB of a steering state."""
    up, dn = [(0, 0), (1, 0), (0, 1), (1, 1)][state]
    return [up * vdd, (1 - up) * vdd, dn * vdd, (1 - dn) * vdd]


def loop(crossover, margin_deg, slope=-0.3, vcp=1.65, state=0, dc_offset=0.0, drive=None):
    """Integrator magnitude with phase linear in log frequency."""
    frequency = np.logspace(3, 10, 351)
    mag = crossover / frequency
    phase = math.radians(margin_deg - 180) + slope * np.log10(frequency / crossover)
    drive = steering(state) if drive is None else drive
    constant = [np.full_like(frequency, value)
                for value in (vcp, state, dc_offset, 3.3, *drive)]
    return (frequency, mag, phase, *constant)


def test_phase_margin_known_value():
    figures = pm_figures({"a": loop(10e6, 60, vcp=0.5, state=2)})
    assert figures["worst_deg"] == pytest.approx(60, abs=1e-6)
    assert figures["ugf_min_mhz"] == pytest.approx(10, rel=1e-6)
    assert figures["worst_vcp_v"] == pytest.approx(0.5)
    assert figures["worst_state"] == 2


def test_phase_is_unwrapped_and_shifted():
    frequency, mag, phase, *constant = loop(10e6, 45)
    offset = np.mod(phase, 2 * math.pi)
    assert pm_figures({"a": (frequency, mag, offset, *constant)})["worst_deg"] == \
        pytest.approx(45)
    frequency, mag, phase, *constant = loop(10e6, -9)
    wrapped = np.angle(np.exp(1j * phase))
    assert pm_figures({"a": (frequency, mag, wrapped, *constant)})["worst_deg"] == \
        pytest.approx(-9)


def test_phase_margin_least_in_either_order():
    fast = loop(10e6, 60, vcp=2.8, state=3)
    slow = loop(5e6, 70, vcp=0.5, state=1)
    for runs in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        figures = pm_figures(runs)
        assert figures["worst_deg"] == pytest.approx(60)
        assert figures["ugf_min_mhz"] == pytest.approx(5)
        assert figures["worst_vcp_v"] == pytest.approx(2.8)
        assert figures["worst_state"] == 3


def test_phase_margin_needs_a_crossover():
    frequency, mag, phase, *constant = loop(10e6, 60)
    with pytest.raises(DataError, match="low: loop gain starts below 1"):
        pm_figures({"low": (frequency, mag / 1e8, phase, *constant)})
    with pytest.raises(DataError, match="high: loop gain never falls below 1"):
        pm_figures({"high": (frequency, mag * 1e8, phase, *constant)})


def test_phase_margin_needs_the_loop_closed_at_dc():
    with pytest.raises(DataError, match="open: INN - VIDLE is -2.1980e\\+00 V"):
        pm_figures({"closed": loop(10e6, 60), "open": loop(10e6, 60, dc_offset=-2.198)})
    assert pm_figures({"a": loop(10e6, 60, dc_offset=2e-4)})["worst_deg"] == \
        pytest.approx(60)


def test_phase_margin_needs_the_drive_of_its_state():
    for state in range(4):
        assert pm_figures({"a": loop(10e6, 60, state=state)})["worst_state"] == state
    # a state vector counted 0 1 2 1: state 1 with DN high too, state 2 with UP at 2 VDD
    with pytest.raises(DataError, match="b: state 1 drives DN at 3.3 V, not 0 V"):
        pm_figures({"a": loop(10e6, 60), "b": loop(10e6, 60, state=1, drive=steering(3))})
    with pytest.raises(DataError, match="c: state 2 drives UP at 6.6 V, not 0 V"):
        pm_figures({"c": loop(10e6, 60, state=2, drive=[6.6, -3.3, 3.3, 0])})
    with pytest.raises(DataError, match="d: state 0 drives DNB at 3.1 V, not 3.3 V"):
        pm_figures({"d": loop(10e6, 60, drive=[0, 3.3, 0, 3.1])})
    with pytest.raises(DataError, match="e: no steering state 4"):
        pm_figures({"e": loop(10e6, 60, state=4, drive=steering(0))})


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def test_supply_mean_over_whole_periods():
    period = 100 * NS
    rises = [period / 2 + k * period for k in range(8)]
    ref_corners = clock(rises, period / 2)
    # 1 mA standing, 2 pC a cycle (20 uA mean) and a large start-up burst
    burst = pulses([rise + 10 * NS for rise in rises], [50e-12] * 2 + [2e-12] * 6)
    time = sampled(8 * period + 20 * NS, 1 * NS, ref_corners, burst)
    idd = 1e-3 + signal(time, burst)
    figures = supply_figures(time, signal(time, ref_corners), idd)
    assert figures["idd_ma"] == pytest.approx(1.02, rel=1e-9)


def test_supply_needs_two_periods():
    time, ref, icp = charge_run([0] * 4)
    with pytest.raises(DataError, match="short: only 1 whole periods"):
        supply_figures(time, ref, icp + 1e-3, label="short")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_run(overshoot_end=1.7 * US, second_end=6.35 * US, vbn_peak=1.2, final=100 * UA):
    """Supply ramp to 1 us, EN low from 4 us to 6 us, run to 10 us."""
    vdd_corners = [(0, 0), (1 * US, 3.3), (10 * US, 3.3)]
    en_corners = [(0, 0), (1 * US, 3.3), (4 * US, 3.3), (4 * US + 1 * NS, 0),
                  (6 * US, 0), (6 * US + 1 * NS, 3.3), (10 * US, 3.3)]
    isrc_corners = [(0, 0), (1 * US, 150 * UA), (overshoot_end, 150 * UA),
                    (overshoot_end + 1 * NS, 100 * UA), (4 * US, 100 * UA),
                    (4.05 * US, 2 * UA), (4.9 * US, 2 * UA), (4.9 * US + 1 * NS, 0.5 * UA),
                    (6.05 * US, 0.5 * UA), (6.05 * US + 1 * NS, 130 * UA),
                    (second_end, 130 * UA), (second_end + 1 * NS, final),
                    (10 * US, final)]
    vbn_corners = [(0, 0), (1 * US, vbn_peak), (2 * US, 0.9), (10 * US, 0.9)]
    time = sampled(10 * US, 1 * NS, vdd_corners, en_corners, isrc_corners)
    return tuple(signal(time, corners) if corners else time
                 for corners in (None, vdd_corners, en_corners, isrc_corners, vbn_corners))


def test_startup_known_figures():
    figures = startup_figures({"up": startup_run()})
    # Leaves the 1 % band 49/50 ns after the step, measured from 0.999 us.
    assert figures["settle_us"] == pytest.approx(1.7 + 0.98e-3 - 0.999, rel=1e-4)
    assert figures["vbn_peak_v"] == pytest.approx(1.2)
    assert figures["off_ua"] == pytest.approx(0.5)


def test_startup_ignores_feedthrough_just_before_en_falls():
    time, vdd, en, isrc, vbn = startup_run()
    early = (time > 4 * US - 5 * NS) & (time <= 4 * US)
    isrc[early] = 96 * UA
    figures = startup_figures({"up": (time, vdd, en, isrc, vbn)})
    assert figures["settle_us"] == pytest.approx(1.7 + 0.98e-3 - 0.999, rel=1e-4)


def test_startup_worst_in_either_order():
    up = startup_run()
    dn = startup_run(second_end=7.0 * US, vbn_peak=1.5)
    for runs in ({"up": up, "dn": dn}, {"dn": dn, "up": up}):
        figures = startup_figures(runs)
        assert figures["settle_us"] == pytest.approx(7.0 + 29 / 30 * 1e-3 - 6.0005, rel=1e-4)
        assert figures["vbn_peak_v"] == pytest.approx(1.5)


def test_startup_current_out_of_range():
    with pytest.raises(DataError, match=r"dn: bias current after re-enable is 8\.0000e-05 A"):
        startup_figures({"up": startup_run(), "dn": startup_run(final=80 * UA)})
    with pytest.raises(DataError, match="up: bias current after power-up"):
        startup_figures({"up": startup_run()}, expect=200 * UA)


def test_startup_ignores_the_enable_edges():
    # The current collapses within the EN edge and a feedthrough spike rides on
    # the rising edge; neither is unsettled current or off current.
    time, vdd, en, isrc, vbn = startup_run()
    fast_fall = (time > 4 * US + 0.2 * NS) & (time < 4.05 * US)
    isrc[fast_fall] = 2 * UA
    spike = (time > 6 * US - 5 * NS) & (time < 6 * US)
    isrc[spike] = 20 * UA
    figures = startup_figures({"up": (time, vdd, en, isrc, vbn)})
    assert figures["settle_us"] == pytest.approx(1.7 + 0.98e-3 - 0.999, rel=1e-4)
    assert figures["off_ua"] == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Disabled macro
# ------------------------------------------------------------------------------

def disabled_run(low_leak, high_leak, idd=3 * UA, cycles=8, period=50 * NS):
    """Constant leakage at each end, plus edge feedthrough that carries no net charge."""
    rises = [30 * NS + k * period for k in range(cycles)]
    ref_corners = clock(rises, period / 2)
    time = sampled(30 * NS + cycles * period, 0.1 * NS, ref_corners)
    ref = signal(time, ref_corners)
    feedthrough = 5 * UA * np.sin(2 * np.pi * (time - 30 * NS) / period)
    return (time, ref, low_leak + feedthrough, high_leak - feedthrough,
            np.full_like(time, idd))


def test_disable_known_leakage_and_supply():
    figures = disable_figures(*disabled_run(2e-9, -0.5e-9))
    assert figures["leak_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(3.0, rel=1e-6)


def test_disable_drops_the_drift_of_the_first_half():
    time, ref, ilow, ihigh, idd = disabled_run(1e-9, 0.0)
    drift = np.where(time < 200 * NS, 50e-9, 0.0)
    figures = disable_figures(time, ref, ilow + drift, ihigh, idd)
    assert figures["leak_na"] == pytest.approx(1.0, rel=1e-3)


def test_disable_worst_end_in_either_order():
    for low, high in ((-4e-9, 1e-9), (1e-9, -4e-9)):
        assert disable_figures(*disabled_run(low, high))["leak_na"] == pytest.approx(4.0, rel=1e-3)


def test_disable_needs_two_cycles():
    with pytest.raises(DataError, match="short: only 1 cycles in the second half"):
        disable_figures(*disabled_run(0, 0, cycles=2), label="short")


# ------------------------------------------------------------------------------
# Power-up with EN low
# ------------------------------------------------------------------------------

def powerup_run(leak, idd=3 * UA, ramped=False, cycles=100, period=50 * NS):
    """1 us supply ramp, then constant leakage. A ramped VCP goes to 2.8 V with the
    supply and leaves a filter charging current; a held one stays at 0.5 V."""
    rises = [30 * NS + k * period for k in range(cycles)]
    ref_corners = clock(rises, period / 2)
    vdd_corners = [(0, 0), (1 * US, 3.3), (10 * US, 3.3)]
    stop = 30 * NS + cycles * period
    time = sampled(stop, 0.1 * NS, ref_corners, vdd_corners)
    vdd = signal(time, vdd_corners)
    ref = vdd * signal(time, ref_corners) / 3.3
    feedthrough = 5 * UA * np.sin(2 * np.pi * (time - 30 * NS) / period)
    if ramped:
        vcp = signal(time, [(0, 0), (1 * US, 2.8), (10 * US, 2.8)])
        after = np.clip(time - 1 * US, 0, None)
        charging = np.where(time < 1 * US, 55 * UA, 55 * UA * np.exp(-after / (0.2 * US)))
    else:
        vcp = np.full_like(time, 0.5)
        charging = np.zeros_like(time)
    return time, vdd, ref, vcp, leak - charging + feedthrough, idd + charging


def test_powerup_known_leakage_and_supply():
    figures = powerup_figures({"low": powerup_run(2e-9), "high": powerup_run(-0.5e-9, ramped=True)})
    assert figures["leak_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("ramped, opening", [(False, 3.0 * US), (True, 4.5 * US)])
def test_powerup_window_is_8_cycles_from_its_opening(ramped, opening):
    time, vdd, ref, vcp, ivcp, idd = powerup_run(1e-9, ramped=ramped)
    early = (time > opening - 0.1 * US) & (time < opening - 0.05 * US)
    late = time > opening + 0.45 * US
    for mask in (early, late):
        ivcp[mask] += 1 * UA
        idd[mask] += 1 * UA
    figures = powerup_figures({"run": (time, vdd, ref, vcp, ivcp, idd)})
    assert figures["leak_na"] == pytest.approx(1.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(3.0, rel=1e-3)


def test_powerup_worst_end_in_either_order():
    for low, high in ((-4e-9, 1e-9), (1e-9, -4e-9)):
        runs = {"low": powerup_run(low), "high": powerup_run(high, ramped=True)}
        assert powerup_figures(runs)["leak_na"] == pytest.approx(4.0, rel=1e-3)


def test_powerup_supply_worst_in_either_order():
    for first, second in ((3 * UA, 5 * UA), (5 * UA, 3 * UA)):
        runs = {"low": powerup_run(0, idd=first), "high": powerup_run(0, idd=second, ramped=True)}
        assert powerup_figures(runs)["idd_ua"] == pytest.approx(5.0, rel=1e-3)


def test_powerup_needs_8_cycles_after_the_settling():
    with pytest.raises(DataError, match="short: only 7 cycles from 4.5 us"):
        powerup_figures({"short": powerup_run(0, ramped=True, cycles=97)})


def test_powerup_needs_a_ramp_from_zero():
    time, vdd, ref, vcp, ivcp, idd = powerup_run(0)
    with pytest.raises(DataError, match="flat: supply starts at 3.3000 V, not from zero"):
        powerup_figures({"flat": (time, np.full_like(vdd, 3.3), ref, vcp, ivcp, idd)})


# ------------------------------------------------------------------------------
# Re-enable under running clocks
# ------------------------------------------------------------------------------

def reenable_run(drift=-0.2e-3, bump=0.0, step=0.0, cycles=37, rise=828 * NS, ready=300 * NS):
    """VCP drifting by drift at each REF edge while the detector runs, EN low from
    328 ns to rise, RDY following EN down and rising ready after it, a bump of VCP
    alone 40 ns after EN rises and a lasting step of both nodes."""
    edges = np.array([30 * NS + k * 50 * NS for k in range(cycles)])
    ref_corners = clock(edges, 25 * NS)
    en_corners = [(0, 3.3), (328 * NS, 3.3), (328.5 * NS, 0), (rise, 0), (rise + 0.5 * NS, 3.3)]
    rdy_corners = [(0, 3.3), (329 * NS, 3.3), (329.5 * NS, 0), (rise + ready, 0),
                   (rise + ready + 0.5 * NS, 3.3)]
    time = sampled(30 * NS + cycles * 50 * NS, 0.1 * NS, ref_corners, en_corners, rdy_corners)
    running = ((edges < 328 * NS) | (edges > rise + ready)).astype(float)
    counted = np.array([np.sum(running[edges <= t]) for t in time])
    course = 1.65 + drift * counted
    after = time > rise + 60 * NS
    nz = course + step * after
    vcp = nz + bump * np.exp(-((time - rise - 40 * NS) / (3 * NS)) ** 2)
    return (time, signal(time, ref_corners), signal(time, en_corners),
            signal(time, rdy_corners), vcp, nz)


def test_reenable_known_peak_and_step():
    figures = reenable_figures(*reenable_run(bump=8e-3, step=1.5e-3))
    assert figures["peak_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["step_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["drift_uv"] == pytest.approx(-200.0, rel=1e-3)


def test_reenable_drift_alone_is_no_step():
    figures = reenable_figures(*reenable_run(drift=0.3e-3))
    assert figures["peak_mv"] < 0.35
    assert figures["step_mv"] == pytest.approx(0.0, abs=1e-3)


def test_reenable_held_cycles_carry_no_drift():
    # RDY rises 15 cycles after EN: counting them as drifting would read 4.5 mV
    figures = reenable_figures(*reenable_run(drift=0.3e-3, ready=740 * NS))
    assert figures["step_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["peak_mv"] < 0.35


def test_reenable_either_sign():
    for sign in (1, -1):
        figures = reenable_figures(*reenable_run(bump=sign * 12e-3, step=-sign * 3e-3))
        assert figures["peak_mv"] == pytest.approx(12.0, abs=0.05)
        assert figures["step_mv"] == pytest.approx(3.0, abs=0.01)


def test_reenable_needs_20_cycles_after_en_rises():
    with pytest.raises(DataError, match="short: 19 REF edges after en rises, 20 needed"):
        reenable_figures(*reenable_run(cycles=35), label="short")


def test_reenable_needs_en_to_rise_again():
    time, ref, en, rdy, vcp, nz = reenable_run()
    en = np.where(time > 328.5 * NS, 0.0, en)
    with pytest.raises(DataError, match="stuck: expected one rising edge of en"):
        reenable_figures(time, ref, en, rdy, vcp, nz, label="stuck")


def test_reenable_needs_rdy_to_rise_again():
    time, ref, en, rdy, vcp, nz = reenable_run()
    rdy = np.where(time > 329.5 * NS, 0.0, rdy)
    with pytest.raises(DataError, match="late: expected one rising edge of rdy"):
        reenable_figures(time, ref, en, rdy, vcp, nz, label="late")
