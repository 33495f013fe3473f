# ------------------------------------------------------------------------------
# figures.py : sign-off figures of the charge-pump testbenches
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from walltowall.waveform import (DataError, crossings, cycle_windows, integrate,
                                 mean_over, period, rising_edges, values_within)

FEMTO = 1e15
NANO = 1e9

ZERO_ERROR_NS = 0.005
START_CYCLES = 2
FINAL_WINDOW = 0.2e-6
SETTLE_BAND = 0.01
SUPPLY_REACHED = 0.999
EDGE_START = 0.99
# feedthrough of an EN edge is neither settling nor off current
EDGE_GUARD = 50e-9
START_TOLERANCE = 5e-3
DC_OFFSET_LIMIT = 1e-3
# UP and DN high in each steering state: idle, UP to VCP, DN to VCP, both to VCP
STEERING = [(0, 0), (1, 0), (0, 1), (1, 1)]
DRIVE_TOLERANCE = 0.01


# ------------------------------------------------------------------------------
# Start from .ic
# ------------------------------------------------------------------------------

def check_start(vset, nodes, label="start"):
    """Raise unless every node of nodes (name to waveform) starts at the .ic value vset.

    ngspice falls back to a transient operating point when gmin and source
    stepping fail, and that start drops the .ic values without an error.
    """
    target = float(np.asarray(vset, float)[0])
    for name, value in nodes.items():
        start = float(np.asarray(value, float)[0])
        if abs(start - target) > START_TOLERANCE:
            raise DataError(f"{label}: {name} starts at {start:.4f} V, not at the "
                            f"{target:.4f} V set by .ic")


# A run from uic starts where .ic says, so the start of a node that must hold is
# read a little later, after a capacitor's series resistor has shared its charge.
START_READ = 10e-9


def after_start(time, value):
    """value from START_READ on."""
    time = np.asarray(time, float)
    return np.asarray(value, float)[time >= START_READ]


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def sources_figures(vcp, iup, idn, label="sources"):
    order = np.argsort(vcp)
    vcp, iup, idn = (np.asarray(array, float)[order] for array in (vcp, iup, idn))

    middle = 0.5 * (vcp[0] + vcp[-1])
    iup_mid = float(np.interp(middle, vcp, iup))
    idn_mid = float(np.interp(middle, vcp, idn))
    if iup_mid <= 0 or idn_mid <= 0:
        raise DataError(f"{label}: source currents at mid-range must be positive "
                        f"(iup {iup_mid:.4e} A, idn {idn_mid:.4e} A)")
    icp = 0.5 * (iup_mid + idn_mid)

    return {
        "mismatch_pct": 100 * float(np.max(np.abs(iup - idn))) / icp,
        "deviation_pct": 100 * max(float(np.max(np.abs(iup - iup_mid))) / iup_mid,
                                   float(np.max(np.abs(idn - idn_mid))) / idn_mid),
        "mid_mismatch_pct": 100 * (iup_mid - idn_mid) / icp,
    }


# ------------------------------------------------------------------------------
# Net charge at a held VCP
# ------------------------------------------------------------------------------

def cycle_charges(time, ref, current, label):
    return [integrate(time, current, start, end)
            for _, start, end in cycle_windows(time, ref, label)]


def qnet_mean_charge(time, ref, icp, label="qnet"):
    charges = cycle_charges(time, ref, icp, label)[2:]
    if len(charges) < 2:
        raise DataError(f"{label}: only {len(charges)} cycles after the first two, "
                        f"at least 2 needed")
    return float(np.mean(charges))


def qnet_figures(runs):
    """runs maps a label to (time, ref, icp)."""
    means = [qnet_mean_charge(*arrays, label=label) for label, arrays in runs.items()]
    return {"worst_fc": max(abs(mean) for mean in means) * FEMTO}


# ------------------------------------------------------------------------------
# Detector and pump gain
# ------------------------------------------------------------------------------

def source_charge(time, icp):
    """Charge (C) between two times, from the current of a source that holds VCP."""
    return lambda start, end: integrate(time, icp, start, end)


def filter_charge(time, vcp, nz, integrating, ripple):
    """Charge (C) into the filter between two times, from its node voltages and its
    fitted capacitances: C2 across VCP and C1 across nz."""
    def between(start, end):
        def step(node):
            return float(np.interp(end, time, node) - np.interp(start, time, node))
        return ripple * step(vcp) + integrating * step(nz)
    return between


def chain_cycles(time, ref, fb, charge, label="chain"):
    """Phase error (ns) and charge (fC) of every settled cycle; charge(start, end)
    gives the charge of one window.

    The first START_CYCLES cycles, and the first cycle after each change of phase
    error, are dropped: the charge that the VCP node's own capacitance still holds
    at the end of such a window reaches the filter capacitors only in the next
    cycle, and the switched nodes of the core need more than one cycle to leave the
    operating point for their periodic state.
    """
    fb_edges = rising_edges(time, fb)
    if fb_edges.size == 0:
        raise DataError(f"{label}: no rising edge of fb")

    errors, charges = [], []
    for edge, start, end in cycle_windows(time, ref, label):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        errors.append((nearest - edge) * NANO)
        charges.append(charge(start, end) * FEMTO)
    errors, charges = np.array(errors), np.array(charges)
    settled = np.zeros(errors.size, bool)
    settled[1:] = np.abs(np.diff(errors)) < ZERO_ERROR_NS
    settled[:START_CYCLES] = False
    return errors[settled], charges[settled]


def chain_gains(errors, charges, label="chain"):
    """Zero-error charge q0 (fC) and the gains (fC/ns) of the other cycles."""
    zero = np.abs(errors) < ZERO_ERROR_NS
    if not np.any(zero):
        raise DataError(f"{label}: no zero-error cycle (|phase error| < 5 ps)")
    q0 = float(np.mean(charges[zero]))
    return q0, (charges[~zero] - q0) / errors[~zero]


def run_name(label, prefix):
    return Path(label).stem.removeprefix(prefix)


def chain_figures(runs):
    """runs maps a label (chain_mid.dat, ...) to (time, ref, fb, charge), charge as
    for chain_cycles."""
    zero_charges, gains = {}, []
    for label, arrays in runs.items():
        errors, charges = chain_cycles(*arrays, label=label)
        q0, run_gains = chain_gains(errors, charges, label=label)
        zero_charges[f"q0_{run_name(label, 'chain_')}_fc"] = q0
        gains.extend(run_gains)
    if not gains:
        raise DataError(f"{', '.join(runs)}: no cycle with a phase error")
    return {"gain_lo": float(min(gains)), "gain_hi": float(max(gains)), **zero_charges}


# ------------------------------------------------------------------------------
# Loop phase margin
# ------------------------------------------------------------------------------

def phase_margin(frequency, mag, phase, label="pm"):
    """Phase margin (degrees) and crossover frequency (Hz) of one loop gain."""
    frequency, mag = np.asarray(frequency, float), np.asarray(mag, float)
    phase = np.unwrap(np.asarray(phase, float))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))

    if mag[0] < 1:
        raise DataError(f"{label}: loop gain starts below 1 ({mag[0]:.4e})")
    falling = np.flatnonzero((mag[:-1] >= 1) & (mag[1:] < 1))
    if falling.size == 0:
        raise DataError(f"{label}: loop gain never falls below 1")

    # Interpolate log magnitude against log frequency, which is exact on a
    # constant slope and close to it near crossover.
    i = falling[0]
    log_f = np.log(frequency[i:i + 2])
    log_mag = np.log(mag[i:i + 2])
    fraction = -log_mag[0] / (log_mag[1] - log_mag[0])
    crossover = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[i] + fraction * (phase[i + 1] - phase[i])
    return 180 + math.degrees(phase_at), crossover


def check_steering(label, state, vdd, drive):
    """Raise unless UP, UPB, DN and DNB as simulated are those of the steering state."""
    if state not in range(len(STEERING)):
        raise DataError(f"{label}: no steering state {state}")
    up, dn = STEERING[state]
    wanted = {"UP": up * vdd, "UPB": (1 - up) * vdd, "DN": dn * vdd, "DNB": (1 - dn) * vdd}
    for (name, want), value in zip(wanted.items(), drive):
        if abs(value - want) > DRIVE_TOLERANCE * vdd:
            raise DataError(f"{label}: state {state} drives {name} at {value:.4g} V, "
                            f"not {want:.4g} V")


def pm_points(runs):
    """runs maps a label to (frequency, mag, phase, vcp, state, dc_offset, vdd, up, upb,
    dn, dnb).

    Returns one (vcp, state, margin, crossover) a run, in the order given. The columns
    after phase are constant within a run.
    """
    points = []
    for label, (frequency, mag, phase, vcp, state, dc_offset, vdd, *drive) in runs.items():
        if abs(dc_offset[0]) > DC_OFFSET_LIMIT:
            raise DataError(f"{label}: INN - VIDLE is {dc_offset[0]:.4e} V at the operating "
                            f"point, so the loop was not closed at DC")
        check_steering(label, int(round(state[0])), vdd[0], [column[0] for column in drive])
        margin, crossover = phase_margin(frequency, mag, phase, label=label)
        points.append((float(vcp[0]), int(round(state[0])), margin, crossover))
    return points


def pm_figures(runs):
    """runs maps a label to the columns of pm_points."""
    points = pm_points(runs)
    vcp, state, margin, _ = min(points, key=lambda point: point[2])
    return {
        "worst_deg": margin,
        "ugf_min_mhz": min(crossover for *_, crossover in points) / 1e6,
        "worst_vcp_v": vcp,
        "worst_state": state,
    }


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

def supply_figures(time, ref, idd, label="supply"):
    windows = cycle_windows(time, ref, label)[2:]
    edges = rising_edges(time, ref)
    if not windows:
        raise DataError(f"{label}: no cycle left after the first two")
    start, end = windows[0][0], edges[-1]
    periods = np.count_nonzero(edges > start)
    if periods < 2:
        raise DataError(f"{label}: only {periods} whole periods after the first two "
                        f"cycles, at least 2 needed")
    return {"idd_ma": mean_over(time, idd, start, end) * 1e3}


# ------------------------------------------------------------------------------
# Disabled macro
# ------------------------------------------------------------------------------

def worst_cycle_current(time, windows, currents):
    return max(abs(integrate(time, current, start, end)) / (end - start)
               for current in currents for _, start, end in windows)


def disable_figures(time, ref, ilow, ihigh, idd, label="disable"):
    """Worst mean VCP current per cycle at either window end, and the supply current.

    The first half of the cycles is dropped: the nodes that EN leaves floating
    drift for a few hundred ns, and their displacement current is no leakage.
    """
    windows = cycle_windows(time, ref, label)
    windows = windows[len(windows) // 2:]
    if len(windows) < 2:
        raise DataError(f"{label}: only {len(windows)} cycles in the second half, "
                        f"at least 2 needed")
    return {"leak_na": worst_cycle_current(time, windows, (ilow, ihigh)) * 1e9,
            "idd_ua": supply_figures(time, ref, idd, label)["idd_ma"] * 1e3}


# ------------------------------------------------------------------------------
# Power-up with EN low
# ------------------------------------------------------------------------------

# The window opens 2 us after the supply is up, when the charge that the ramp
# moved through the junctions at VCP has left the filter. Where VCP itself was
# ramped, it opens 3.5 us after VCP stops, because the 20 pF of the filter still
# charges through its 10 kOhm from the ramp (about 60 uA at the high end, a time
# constant of up to 0.25 us at slow), and 14 time constants take that below 0.05 nA.
SUPPLY_SETTLE = 2.0e-6
FILTER_SETTLE = 3.5e-6
POWERUP_CYCLES = 8
RAMP_FLOOR = 0.01
HOLD_BAND = 1e-3


def powerup_run(time, vdd, ref, vcp, ivcp, idd, label="powerup"):
    """Worst mean VCP current per cycle and mean supply current over the 8 cycles
    from the window's opening."""
    time, vdd, vcp = (np.asarray(array, float) for array in (time, vdd, vcp))
    if vdd[0] > RAMP_FLOOR * np.max(vdd):
        raise DataError(f"{label}: supply starts at {vdd[0]:.4f} V, not from zero")
    opening = first_reach(time, vdd, SUPPLY_REACHED * np.max(vdd)) + SUPPLY_SETTLE
    away = np.flatnonzero(np.abs(vcp - vcp[-1]) > HOLD_BAND * abs(vcp[-1]))
    if away.size:
        opening = max(opening, float(time[away[-1]]) + FILTER_SETTLE)

    windows = [window for window in cycle_windows(time, ref, label) if window[1] >= opening]
    if len(windows) < POWERUP_CYCLES:
        raise DataError(f"{label}: only {len(windows)} cycles from {opening * 1e6:.3g} us, "
                        f"{POWERUP_CYCLES} needed")
    windows = windows[:POWERUP_CYCLES]
    start, end = windows[0][1], windows[-1][2]
    return worst_cycle_current(time, windows, (ivcp,)), mean_over(time, idd, start, end)


def powerup_figures(runs):
    """runs maps a label to (time, vdd, ref, vcp, ivcp, idd), one run a window end."""
    results = [powerup_run(*arrays, label=label) for label, arrays in runs.items()]
    return {"leak_na": max(leak for leak, _ in results) * 1e9,
            "idd_ua": max(idd for _, idd in results) * 1e6}


# ------------------------------------------------------------------------------
# Bias start-up and enable
# ------------------------------------------------------------------------------

def first_reach(time, value, level):
    index = np.flatnonzero(value >= level)[0]
    if index == 0:
        return float(time[0])
    return float(crossings(time[index - 1:index + 1], value[index - 1:index + 1],
                           level)[0])


def settling_time(time, isrc, event, end, final):
    """Time from event until isrc stays within 1 % of final up to end."""
    inside = np.flatnonzero((time >= event) & (time <= end))
    error = np.abs(isrc[inside] - final) - SETTLE_BAND * abs(final)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= inside.size:
        return float(time[inside[last]] - event)
    fraction = error[last] / (error[last] - error[last + 1])
    step = time[inside[last + 1]] - time[inside[last]]
    return float(time[inside[last]] + fraction * step - event)


def startup_run(time, vdd, en, isrc, vbn, expect, tolerance, label="startup"):
    time, vdd, en, isrc, vbn = (np.asarray(array, float)
                                for array in (time, vdd, en, isrc, vbn))

    # Events
    t_on = first_reach(time, vdd, SUPPLY_REACHED * np.max(vdd))
    en_level = 0.5 * np.max(en)
    falls = crossings(time, en, en_level, rising=False)
    falls = falls[falls > t_on]
    if falls.size == 0:
        raise DataError(f"{label}: no falling edge of en after the supply is up")
    t_off = falls[0]
    rises = crossings(time, en, en_level, rising=True)
    rises = rises[rises > t_off]
    if rises.size == 0:
        raise DataError(f"{label}: en never rises again after it falls")
    t_en = rises[0]
    t_end = time[-1]

    # The enabled segment ends a guard time before EN starts to fall, and the
    # disabled one where it starts to rise, so that neither edge counts as a
    # settling or an off current. The guard is needed because the current answers
    # the falling edge's feedthrough within its first 1 %.
    t_fall = crossings(time, en, EDGE_START * np.max(en), rising=False)
    t_fall = float(t_fall[(t_fall > t_on) & (t_fall <= t_off)][0]) - EDGE_GUARD
    t_rise = crossings(time, en, (1 - EDGE_START) * np.max(en), rising=True)
    t_rise = float(t_rise[(t_rise > t_off) & (t_rise <= t_en)][0])

    # Final currents
    if t_fall - FINAL_WINDOW < t_on or t_end - FINAL_WINDOW < t_en:
        raise DataError(f"{label}: enabled intervals are shorter than 0.2 us")
    i_on = mean_over(time, isrc, t_fall - FINAL_WINDOW, t_fall)
    i_en = mean_over(time, isrc, t_end - FINAL_WINDOW, t_end)
    for name, current in (("power-up", i_on), ("re-enable", i_en)):
        if abs(current - expect) > tolerance * abs(expect):
            raise DataError(f"{label}: bias current after {name} is {current:.4e} A, "
                            f"outside {expect:.4e} A +-{100 * tolerance:g} %")

    return {
        "settle": max(settling_time(time, isrc, t_on, t_fall, i_on),
                      settling_time(time, isrc, t_en, t_end, i_en)),
        "vbn_peak": float(np.max(vbn)),
        "off": float(np.max(values_within(time, isrc, 0.5 * (t_off + t_rise), t_rise - EDGE_GUARD))),
    }


def startup_figures(runs, expect=100e-6, tolerance=0.1):
    """runs maps a label to (time, vdd, en, isrc, vbn)."""
    results = [startup_run(*arrays, expect, tolerance, label=label)
               for label, arrays in runs.items()]
    return {
        "settle_us": max(result["settle"] for result in results) * 1e6,
        "vbn_peak_v": max(result["vbn_peak"] for result in results),
        "off_ua": max(result["off"] for result in results) * 1e6,
    }


# ------------------------------------------------------------------------------
# Re-enable under running clocks
# ------------------------------------------------------------------------------

# Filter voltage that holds the charge: both capacitors are cap_cmim, so their
# 20 pF to 2 pF ratio holds at every cap corner.
INTEGRATING_SHARE = 20.0 / 22.0
# VCP is sampled this long before each REF edge, when the last pulses have settled.
SAMPLE_LEAD = 2e-9
REENABLE_CYCLES = 20
DRIFT_SAMPLES = 3


def reenable_figures(time, ref, en, rdy, vcp, nz, label="reenable"):
    """Peak excursion of VCP from its course before EN fell, and the step that is
    left 20 cycles after EN rises, both in mV.

    VCP drifts by the net charge of each cycle in which the detector runs, so the
    course before EN fell is carried on by that drift for every REF edge after RDY
    rises again. Until then the detector is held in reset and pumps nothing.
    """
    time, ref, en, rdy, vcp, nz = (np.asarray(array, float)
                                   for array in (time, ref, en, rdy, vcp, nz))
    level = 0.5 * np.max(en)
    falls = crossings(time, en, level, rising=False)
    if falls.size != 1:
        raise DataError(f"{label}: expected one falling edge of en, found {falls.size}")
    rises = crossings(time, en, level, rising=True)
    rises = rises[rises > falls[0]]
    if rises.size != 1:
        raise DataError(f"{label}: expected one rising edge of en after it falls, "
                        f"found {rises.size}")
    t_fall, t_rise = float(falls[0]), float(rises[0])
    ready = crossings(time, rdy, level, rising=True)
    ready = ready[ready > t_rise]
    if ready.size != 1:
        raise DataError(f"{label}: expected one rising edge of rdy after en rises, "
                        f"found {ready.size}")
    t_ready = float(ready[0])

    edges = rising_edges(time, ref)
    held = INTEGRATING_SHARE * nz + (1 - INTEGRATING_SHARE) * vcp
    before = edges[START_CYCLES:][edges[START_CYCLES:] - SAMPLE_LEAD <= t_fall]
    if before.size < DRIFT_SAMPLES:
        raise DataError(f"{label}: {before.size} settled cycles before en falls, "
                        f"at least {DRIFT_SAMPLES} needed")
    samples = np.interp(before - SAMPLE_LEAD, time, held)
    drift = float(np.polyfit(np.arange(samples.size), samples, 1)[0])
    start = float(samples[-1])

    after = edges[edges > t_rise]
    if after.size < REENABLE_CYCLES:
        raise DataError(f"{label}: {after.size} REF edges after en rises, "
                        f"{REENABLE_CYCLES} needed")
    end = float(after[REENABLE_CYCLES - 1] + period(edges, label) - SAMPLE_LEAD)
    if end > time[-1]:
        raise DataError(f"{label}: data end at {time[-1]:.4e} s, before the last "
                        f"sample at {end:.4e} s")

    # course: the start carried on by one drift step at each REF edge after RDY rises
    pumping = after[after > t_ready]
    inside = (time >= t_fall) & (time <= end)
    steps = np.searchsorted(pumping, time[inside], side="right")
    excursion = vcp[inside] - start - drift * steps
    counted = int(np.searchsorted(pumping, end, side="right"))
    step = float(np.interp(end, time, held)) - start - drift * counted
    return {"peak_mv": float(np.max(np.abs(excursion))) * 1e3,
            "step_mv": abs(step) * 1e3,
            "drift_uv": drift * 1e6}


# ------------------------------------------------------------------------------
# Source-route error of the drawn core
# ------------------------------------------------------------------------------

def slope_at_middle(x, y, label):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if np.ptp(x) <= 0:
        raise DataError(f"{label}: the gate voltage does not move with the reference step")
    slope, _ = np.polyfit(x, y, 1)
    return abs(float(slope)), float(np.interp(0.5 * (x.min() + x.max()), np.sort(x), y[np.argsort(x)]))


def route_figures(iup, vbp, idn, vbn, routes, label="routes"):
    """gm/I of each bottom group and the current error of its source-route difference.

    A route difference dR in a group's common source carries the group's current I,
    so the gate drive moves by I dR and the current by gm I dR: the relative error
    is gm dR.
    """
    for key in ("nmos_difference", "pmos_difference"):
        if key not in routes:
            raise DataError(f"{label}: route table has no {key}")
    gm_n, idn_mid = slope_at_middle(vbn, idn, f"{label} nmos")
    gm_p, iup_mid = slope_at_middle(vbp, iup, f"{label} pmos")
    if idn_mid <= 0 or iup_mid <= 0:
        raise DataError(f"{label}: source currents must be positive")
    errors = (gm_n * routes["nmos_difference"], gm_p * routes["pmos_difference"])
    return {
        "gm_over_i_n": gm_n / idn_mid,
        "gm_over_i_p": gm_p / iup_mid,
        "route_error_pct": 100 * max(errors),
    }
