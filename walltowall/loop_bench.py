# ------------------------------------------------------------------------------
# loop_bench.py : loop model and phase step of the closed loop
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from walltowall import model_bench, post
from walltowall.decks import SettingsError, check_end, corner_settings, simulate
from walltowall.loop import DIVIDE, Pll, lock_figures, lock_time
from walltowall.vco import LOCK_FREQUENCY, read_points, table
from walltowall.waveform import DataError, read_table, rising_edges

NANO = 1e9
PICO = 1e12
MEGA = 1e6
MICRO = 1e6
MILLI = 1e3

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "vco":  ROOT / "benches" / "vco.sp",
    "step": ROOT / "benches" / "loop_step.sp",
}
PERIOD = 50e-9
STEP = 5e-9
STEP_EDGE = 3                    # REF edges before the step, met in lock
STEP_CYCLES = 10
PROBE_STOP = 120e-9
# REF's mid-level crossing trails its PWL corner by half the 0.5 ns edge
REF_LAG = 0.25e-9
LOCK_CYCLES = 240                # 12 us of the model's lock trajectory
HIGH_START = 0.2                 # V below the supply


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def window_charge(pump):
    """Net charge at zero error, held at the pump window's ends beyond it."""
    low, high = float(pump.sources.vcp[0]), float(pump.sources.vcp[-1])
    return lambda vcp: float(pump.zero_error_charge(min(max(vcp, low), high)))


def loop_model(pump, vco, vdd):
    pll = Pll.from_pump(pump, vco, rails=(0.0, vdd))
    return Pll(vco, pump.filter, pll.up, pll.dn, pll.divide, pump.period,
               window_charge(pump), (0.0, vdd))


def lock_run(pll, vcp):
    run = pll.trajectory(vcp, cycles=LOCK_CYCLES)
    locked = lock_time(run)
    if locked is None:
        raise DataError(f"model: no lock within {LOCK_CYCLES} cycles from {vcp:.2f} V")
    return run, locked


def model_figures(pump, vco, vdd):
    pll = loop_model(pump, vco, vdd)
    crossover, margin = pll.small_signal().margin()
    low_run, low_lock = lock_run(pll, 0.5)
    high_run, high_lock = lock_run(pll, vdd - HIGH_START)
    lock = lock_figures(pump, vco)
    figures = {
        "crossover_mhz":  crossover / MEGA,
        "pm_deg":         margin,
        "lock_low_us":    low_lock * MICRO,
        "lock_high_us":   high_lock * MICRO,
        "offset_ps":      lock["offset"] * PICO,
        "ripple_mv":      lock["ripple"] * MILLI,
        "spur_dbc":       lock["spur"],
    }
    runs = {"low": low_run, "high": high_run}
    return pll, figures, runs


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def first_fb_edge(directory, header, netlist, vlock):
    """First FB rising edge of the loop with REF held low."""
    folder = directory / "probe"
    folder.mkdir(exist_ok=True)
    parameters = {"vlock": vlock, "first": 1e-6, "step": 0.0, "stop": PROBE_STOP}
    simulate(DECKS["step"], "probe", folder, header, netlist, parameters)
    time, table = read_table(folder / "loop_step.dat", ["fb"])
    check_end(time, PROBE_STOP, "probe")
    edges = rising_edges(time, table["fb"])
    if edges.size == 0:
        raise DataError(f"probe: no FB edge within {PROBE_STOP * NANO:.0f} ns")
    return float(edges[0])


def phase_errors(time, ref, fb, label):
    """FB edge minus REF edge (s) for each REF edge, positive where REF leads."""
    ref_edges, fb_edges = rising_edges(time, ref), rising_edges(time, fb)
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))] if fb_edges.size else None
        if nearest is None or abs(nearest - edge) > 0.5 * PERIOD:
            raise DataError(f"{label}: no FB edge within half a period of REF at "
                            f"{edge * NANO:.2f} ns")
        errors.append(nearest - edge)
    return ref_edges, np.array(errors)


def step_run(directory, header, netlist, vlock, fb_edge):
    first = fb_edge - REF_LAG
    stop = first + (STEP_EDGE + STEP_CYCLES - 0.5) * PERIOD
    folder = directory / "step"
    folder.mkdir(exist_ok=True)
    parameters = {"vlock": vlock, "first": first, "step": STEP, "stop": stop}
    simulate(DECKS["step"], "step", folder, header, netlist, parameters)
    path = folder / "loop_step.dat"
    time, table = read_table(path, ["ref", "fb", "vcp"])
    check_end(time, stop, str(path))
    edges, errors = phase_errors(time, table["ref"], table["fb"], str(path))
    if errors.size != STEP_EDGE + STEP_CYCLES:
        raise DataError(f"{path}: {errors.size} REF edges, "
                        f"{STEP_EDGE + STEP_CYCLES} expected")
    # VCP just ahead of the stepped REF edge, before its pulse
    stepped = float(np.interp(edges[STEP_EDGE] - 1e-9, time, table["vcp"]))
    return edges, errors, stepped


def step_figures(edges, errors, vcp, pll):
    """Settling of the transistor loop and its departure from the model.

    The model starts at the stepped REF edge with the transistor loop's VCP and
    phase error there, because the first comparison from the operating point
    moves some tens of fC that a loop in lock does not, which shows as the error
    of the cycles before the step.
    """
    before, after = errors[:STEP_EDGE], errors[STEP_EDGE:]
    ahead = 0.5 * PERIOD

    # divider phase that gives the stepped error, the UP pulse's speed-up included
    def first_error(phase):
        return pll.trajectory(vcp, phase, 1, ahead).error[0] - after[0]

    low = DIVIDE - float(pll.vco.frequency(vcp)) * (ahead + 0.5 * PERIOD)
    high = DIVIDE - float(pll.vco.frequency(vcp)) * ahead
    low, high = max(low, 0.0), min(high, DIVIDE - 1e-9)
    if not first_error(low) * first_error(high) < 0:
        raise DataError(f"model: no start gives the stepped error of "
                        f"{after[0] * NANO:.2f} ns")
    phase = optimize.brentq(first_error, low, high, xtol=1e-9)
    model = pll.trajectory(vcp, phase, STEP_CYCLES, ahead).error[:STEP_CYCLES]
    if model.size != after.size:
        raise DataError(f"model: {model.size} cycles of the step against {after.size}")
    return {
        "lock_error_ps":      float(np.max(np.abs(before))) * PICO,
        "first_ns":           float(after[0]) * NANO,
        "residual_pct":       100 * float(np.max(np.abs(after[-2:]))) / STEP,
        "model_departure_ns": float(np.max(np.abs(after - model))) * NANO,
    }, model


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.loop_bench",
                                     description="Model the loop at one corner from its "
                                                 "block runs and step the transistor loop.")
    parser.add_argument("--model-only", action="store_true",
                        help="stop after the model, without the transistor loop")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        directory, header, netlist, vdd = corner_settings()

        folder = directory / "vco"
        folder.mkdir(exist_ok=True)
        simulate(DECKS["vco"], "vco", folder, header, netlist)
        vco = table(read_points(folder / "vco.dat", vdd))
        vlock = vco.vcp_for(LOCK_FREQUENCY)

        # the pump's block runs and the probe of the transistor loop at once
        folder = directory / "pump"
        folder.mkdir(exist_ok=True)
        with ThreadPoolExecutor(2) as pool:
            pump_job = pool.submit(model_bench.build_model, folder, header, netlist,
                                   model_bench.window_points(vdd))
            probe_job = (None if options.model_only else
                         pool.submit(first_fb_edge, directory, header, netlist, vlock))
            pump, _ = pump_job.result()
            first = probe_job.result() if probe_job else None
        pll, results, runs = model_figures(pump, vco, vdd)
        record = {"vcp_v": vco.vcp.tolist(), "f_mhz": (vco.hz / MEGA).tolist(),
                  "vlock_v": vlock,
                  "filter": [pump.filter.resistance, pump.filter.integrating,
                             pump.filter.ripple],
                  "pump_ua": [pll.up * 1e6, pll.dn * 1e6],
                  "lock": {name: {"time_us": (run.time * MICRO).tolist(),
                                  "error_ns": (run.error * NANO).tolist(),
                                  "vcp_v": run.vcp.tolist()}
                           for name, run in runs.items()}}

        if not options.model_only:
            edges, errors, stepped = step_run(directory, header, netlist, vlock, first)
            step, model = step_figures(edges, errors, stepped, pll)
            results.update({f"step_{name}": value for name, value in step.items()})
            results.update({f"step_cycle{index}_ns": value * NANO
                            for index, value in enumerate(errors[STEP_EDGE:])})
            record["step"] = {"time_ns": (edges * NANO).tolist(),
                              "error_ns": (errors * NANO).tolist(),
                              "model_ns": (model * NANO).tolist()}
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (directory / "loop.json").write_text(json.dumps({**record, "figures": results},
                                                    indent=1) + "\n")
    post.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
