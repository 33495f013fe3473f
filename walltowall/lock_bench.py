# ------------------------------------------------------------------------------
# lock_bench.py : lock of the transistor loop against the model
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from walltowall import model_bench, post
from walltowall.decks import SettingsError, check_end, corner_settings, simulate
from walltowall.loop import DIVIDE, LOCK_ERROR, LOCK_VCP, lock_time, ripple_spur
from walltowall.loop_bench import DECKS as LOOP_DECKS, PERIOD, loop_model
from walltowall.vco import LOCK_FREQUENCY, read_points, table
from walltowall.waveform import DataError, crossings, mean_over, read_table, rising_edges

NANO = 1e9
PICO = 1e12
MICRO = 1e6
MILLI = 1e3
MEGA = 1e6

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pll_lock.sp"
EN_RISE = 10e-9
READY_ALLOWANCE = 1.0e-6         # RDY rises 0.3 to 0.9 us after EN
HOLD = 20                        # cycles that must meet the lock limits to count as locked
BUDGET = 1.5                     # the run covers this many times the model's lock time
DISABLED = 2e-6
LAST = 10                        # cycles in lock over which the figures are taken
MODEL_CYCLES = 400
SPUR_SAMPLES = 1000
COLUMNS = ["ref", "fb", "vcp", "clk", "en", "rdy", "idd"]


# ------------------------------------------------------------------------------
# Cycles of a run
# ------------------------------------------------------------------------------

def cycles(time, table, ready, label):
    """REF edge, phase error (s) and VCP at the edge of every REF cycle after RDY.

    The edges are paired as the tristate detector pairs them, free from RDY on,
    so the errors read like the model's: a REF edge that finds the detector idle
    opens an UP pulse that the next FB edge closes, however late, and an FB edge
    that finds it idle opens a DN pulse that the next REF edge closes, with a
    negative error. Cycles still open at the end of the run are left out.
    """
    ref = rising_edges(time, table["ref"])
    ref = ref[ref > ready]
    fb = crossings(time, table["fb"], 0.5 * float(np.max(table["fb"])), rising=True)
    fb = fb[fb > ready]
    events = sorted([(edge, index) for index, edge in enumerate(ref)] +
                    [(edge, None) for edge in fb])
    errors = np.full(ref.size, np.nan)
    pending, down = [], None
    for edge, index in events:
        if index is None and pending:
            errors[pending] = edge - ref[pending]
            pending = []
        elif index is None and down is None:
            down = edge
        elif index is not None and down is not None:
            errors[index], down = down - edge, None
        elif index is not None:
            pending.append(index)
    closed = ~np.isnan(errors)
    last = ref.size if closed.all() else int(np.argmin(closed))
    if last < HOLD:
        raise DataError(f"{label}: {last} closed REF cycles after RDY")
    ref, errors = ref[:last], errors[:last]
    return ref, errors, np.interp(ref, time, table["vcp"])


class Run:
    """Cycles of a transistor run, shaped like the model's trajectory."""

    def __init__(self, time, error, vcp):
        self.time, self.error, self.vcp = time, error, vcp

    @classmethod
    def of(cls, trajectory):
        return cls(trajectory.time, trajectory.error, trajectory.vcp)


def in_lock(time, table, ref, vdd, gain, label):
    """Ripple, spur, CLK and supply over the last cycles of a locked run."""
    start, end = ref[-LAST - 1], ref[-1]
    inside = (time >= start) & (time <= end)
    clk_time, clk = time[inside], table["clk"][inside]
    rising = crossings(clk_time, clk, 0.5 * vdd, rising=True)
    falling = crossings(clk_time, clk, 0.5 * vdd, rising=False)
    if rising.size < 2 * DIVIDE:
        raise DataError(f"{label}: {rising.size} CLK edges in the last {LAST} cycles")
    high = falling[(falling > rising[0]) & (falling < rising[-1])]
    if high.size != rising.size - 1:
        raise DataError(f"{label}: CLK edges do not alternate in lock")
    period = np.diff(rising)
    last = (time >= ref[-2]) & (time <= ref[-1])
    cycle = np.interp(np.linspace(ref[-2], ref[-1], SPUR_SAMPLES, endpoint=False),
                      time, table["vcp"])
    return {
        "spur_dbc":   ripple_spur(cycle, gain, 1 / PERIOD),
        "clk_mhz":    (rising.size - 1) / (rising[-1] - rising[0]) / MEGA,
        "duty_pct":   100 * float(np.mean((high - rising[:-1]) / period)),
        "ripple_mv":  float(np.ptp(table["vcp"][last])) * MILLI,
        "idd_ma":     mean_over(time, table["idd"], start, end) * MILLI,
    }


# ------------------------------------------------------------------------------
# Model of the same start
# ------------------------------------------------------------------------------

def model_start(time, table, ready, run, pll):
    """The model's trajectory from RDY rising, with the VCP, the first REF edge and
    the first comparison of the transistor run.

    The divider's phase is the one that gives the transistors' first phase error,
    the VCO's speed-up during a first UP pulse included. Before RDY the bias clamp
    holds the ring current below its table value, so a phase taken from the next
    FB edge at the table's frequency would start the model some ns off. Where the
    ring was slow enough that even a full count of the divider comes earlier in the
    model, the model starts from a full count.
    """
    vcp = float(np.interp(ready, time, table["vcp"]))
    delay = float(run.time[0] - ready) % PERIOD
    first = float(run.error[0])

    def first_error(phase):
        return pll.trajectory(vcp, phase, 1, delay).error[0] - first

    # a first error beyond the model's reach takes the nearest end
    low, high = 0.0, DIVIDE - 1e-9
    if first_error(low) <= 0:
        phase = low
    elif first_error(high) >= 0:
        phase = high
    else:
        phase = optimize.brentq(first_error, low, high, xtol=1e-9)
    run = pll.trajectory(vcp, phase, MODEL_CYCLES, delay)
    return Run.of(run), lock_time(run)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def build(directory, header, netlist, vdd):
    folder = directory / "vco"
    folder.mkdir(exist_ok=True)
    simulate(LOOP_DECKS["vco"], "vco", folder, header, netlist)
    vco = table(read_points(folder / "vco.dat", vdd))
    folder = directory / "pump"
    folder.mkdir(exist_ok=True)
    pump, _ = model_bench.build_model(folder, header, netlist, model_bench.window_points(vdd))
    return loop_model(pump, vco, vdd)


def ready_time(time, table, after, vdd, label):
    rises = crossings(time, table["rdy"], 0.5 * vdd, rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise DataError(f"{label}: RDY never rises after {after * NANO:.0f} ns")
    return float(rises[0])


def lock_figures(time, table, start, vdd, pll, label):
    ready = ready_time(time, table, start, vdd, label)
    ref, error, vcp = cycles(time, table, ready, label)
    run = Run(ref, error, vcp)
    locked = lock_time(run, LOCK_ERROR, LOCK_VCP, HOLD)
    model_run, model_locked = model_start(time, table, ready, run, pll)
    if model_locked is None:
        raise DataError(f"model: no lock from RDY in {MODEL_CYCLES} cycles")
    results = {
        "ready_us":      (ready - start) * MICRO,
        "locked":        float(locked is not None),
        "model_lock_us": (ready - start + model_locked) * MICRO,
        "largest_error_ns": float(np.max(np.abs(error))) * NANO,
    }
    model_run.time = model_run.time + ready
    if locked is None:
        return results, run, model_run
    results["lock_us"] = (locked - start) * MICRO
    results["offset_ps"] = float(np.mean(error[-LAST:])) * PICO
    results["vcp_v"] = float(vcp[-1])
    results["model_vcp_v"] = float(model_run.vcp[-1])
    results["vcp_model_mv"] = (results["vcp_v"] - results["model_vcp_v"]) * MILLI
    results["lock_model_pct"] = 100 * (results["lock_us"] / results["model_lock_us"] - 1)
    results.update(in_lock(time, table, ref, vdd, pll.vco.gain(LOCK_FREQUENCY), label))
    return results, run, model_run


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.lock_bench",
                                     description="Lock the transistor loop from EN rising "
                                                 "at one corner and compare it with the model.")
    parser.add_argument("start", choices=["low", "high", "relock"],
                        help="VCP at 0.5 V, at VDD-0.2 V, or an EN cycle in lock from 0.5 V")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        directory, header, netlist, vdd = corner_settings()
        pll = build(directory, header, netlist, vdd)
        vstart = vdd - 0.2 if options.start == "high" else 0.5

        # the run covers RDY, the model's lock with margin and the hold
        model_locked = lock_time(pll.trajectory(vstart, cycles=MODEL_CYCLES))
        if model_locked is None:
            raise DataError(f"model: no lock from {vstart:.2f} V in {MODEL_CYCLES} cycles")
        span = READY_ALLOWANCE + BUDGET * model_locked + HOLD * PERIOD
        count = math.ceil(span / PERIOD)
        parameters = {"vstart": vstart, "on": EN_RISE, "off": 1.0, "back": 1.0,
                      "stop": EN_RISE + count * PERIOD}
        if options.start == "relock":
            off = parameters["stop"]
            back = off + DISABLED
            parameters.update({"off": off, "back": back,
                               "stop": back + count * PERIOD})

        simulate(DECK, "lock", directory, header, netlist, parameters)
        path = directory / "pll_lock.dat"
        time, data = read_table(path, COLUMNS)
        check_end(time, parameters["stop"], str(path))

        first = parameters["back"] + 1e-9 if options.start == "relock" else EN_RISE
        results, run, model_run = lock_figures(time, data, first, vdd, pll, str(path))
        results["cycles"] = float(count)
        if options.start == "relock":
            # VCP as the detector takes over again, against its value as EN fell
            ready = ready_time(time, data, first, vdd, str(path))
            held = np.interp([parameters["off"], ready], time, data["vcp"])
            results["held_drift_mv"] = float(held[1] - held[0]) * MILLI
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    record = {"start": options.start, "parameters": parameters,
              "transistors": {"time_us": (run.time * MICRO).tolist(),
                              "error_ns": (run.error * NANO).tolist(),
                              "vcp_v": run.vcp.tolist()},
              "model": {"time_us": (model_run.time * MICRO).tolist(),
                        "error_ns": (model_run.error * NANO).tolist(),
                        "vcp_v": model_run.vcp.tolist()},
              "figures": results}
    (directory / "lock.json").write_text(json.dumps(record, indent=1) + "\n")
    post.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
