# ------------------------------------------------------------------------------
# model_bench.py : block runs, the model, and its agreement check
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from walltowall import figures, post
from walltowall.decks import SettingsError, check_end, corner_settings, simulate, tran_stop
from walltowall.model import (ChargePumpModel, Injection, NoiseDensity,
                              PulseWidths, Sources, worst_difference)
from walltowall.waveform import DataError, crossings, cycle_windows, read_table

FEMTO = 1e15
PICO = 1e12
NANO = 1e9
MILLI = 1e3

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "sources":     ROOT / "benches" / "sources.sp",
    "pfd":         ROOT / "benches" / "model" / "pfd.sp",
    "filter":      ROOT / "benches" / "model" / "filter.sp",
    "noise":       ROOT / "benches" / "model" / "noise.sp",
    "injection":   ROOT / "benches" / "model" / "injection.sp",
    "transistors": ROOT / "benches" / "qnet.sp",
}
POINTS = 5
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
SETTLE_CYCLES = 2


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def window_points(vdd):
    """0.5 V and four equal steps to VDD-0.5 V, as the decks place them."""
    return 0.5 + (vdd - 1.0) / (POINTS - 1) * np.arange(POINTS)


def read_sources(directory):
    vcp, table = read_table(directory / "sources.dat", ["iup", "idn"])
    return Sources.table(vcp, table["iup"], table["idn"])


def edge_times(time, value, start, end, rising, label):
    """Mid-level crossing and 10 to 90 % transition time of one edge in [start, end]."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    low, high = float(np.min(value)), float(np.max(value))
    levels = [low + share * (high - low) for share in (EDGE_LOW, 0.5, EDGE_HIGH)]
    found = [crossings(t, v, level, rising=rising) for level in levels]
    if any(times.size != 1 for times in found):
        counts = ", ".join(str(times.size) for times in found)
        raise DataError(f"{label}: expected one {'rising' if rising else 'falling'} edge "
                        f"in {start:.4e} to {end:.4e} s, found {counts} crossings")
    first, middle, last = (float(times[0]) for times in found)
    return middle, abs(last - first)


# Each gate signal of the core: (name, level of its on-state, the signal it is
# timed against). UPB low and DN high turn on the output switches, so their
# times are the source pulses; UP and DNB drive the idle switches.
GATES = (("upb", "low", None), ("dn", "high", None), ("up", "high", "upb"), ("dnb", "low", "dn"))


def read_pfd(directory, stop):
    """Pulse widths of the output switches' gates, the timing of every gate signal
    for the injection run, and the reference period of the PFD run."""
    label = str(directory / "pfd.dat")
    time, table = read_table(directory / "pfd.dat", ["ref", "up", "upb", "dn", "dnb"])
    check_end(time, stop, label)
    windows = cycle_windows(time, table["ref"], label)[SETTLE_CYCLES:]
    if len(windows) < 2:
        raise DataError(f"{label}: {len(windows)} settled cycles, at least 2 needed")
    period = float(np.median(np.diff([edge for edge, _, _ in windows])))

    samples = {}
    for _, start, end in windows:
        times = {}
        for name, state, _ in GATES:
            on, first = edge_times(time, table[name], start, end, state == "high",
                                   f"{label} {name}")
            off, second = edge_times(time, table[name], start, end, state != "high",
                                     f"{label} {name}")
            if off <= on:
                raise DataError(f"{label}: {name} leaves its on-state before it enters it")
            times[name] = (on, off)
            for key, value in ((f"{name}_on_ramp", first), (f"{name}_off_ramp", second)):
                samples.setdefault(key, []).append(value / (EDGE_HIGH - EDGE_LOW))
        for name, _, reference in GATES:
            if reference:
                samples.setdefault(f"{name}_lead", []).append(times[name][0] - times[reference][0])
                samples.setdefault(f"{name}_lag", []).append(times[name][1] - times[reference][1])
        samples.setdefault("up", []).append(times["upb"][1] - times["upb"][0])
        samples.setdefault("dn", []).append(times["dn"][1] - times["dn"][0])

    timing = {key: float(np.mean(values)) for key, values in samples.items()}
    widths = PulseWidths(timing.pop("up"), timing.pop("dn"))
    return widths, timing, period


def read_noise(text, points):
    found = re.findall(r"^noise_point\s+(\S+)\s+(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != len(points):
        raise DataError(f"noise: {len(found)} noise points printed, {len(points)} expected")
    try:
        vcp, density = (np.array(column, float) for column in zip(*found))
    except ValueError as error:
        raise DataError(f"noise: unreadable noise point ({error})") from None
    if not np.allclose(vcp, points, atol=1e-6):
        raise DataError(f"noise: points {vcp} differ from the window points {points}")
    return NoiseDensity.table(vcp, density)


def run_charges(directory, prefix, column, stop, points):
    """Mean charge per settled cycle (C) of each held-VCP run, in window order."""
    charges = []
    for index in range(1, len(points) + 1):
        path = directory / f"{prefix}_{index}.dat"
        time, table = read_table(path, [column, "icp"])
        check_end(time, stop, str(path))
        charges.append(figures.qnet_mean_charge(time, table[column], table["icp"],
                                                label=str(path)))
    return np.array(charges)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def build_model(directory, header, netlist, points):
    """The model from block runs alone; no run of the whole macro goes in."""
    simulate(DECKS["sources"], "sources", directory, header, netlist)
    sources = read_sources(directory)

    simulate(DECKS["pfd"], "pfd", directory, header, netlist)
    widths, timing, period = read_pfd(directory, tran_stop(DECKS["pfd"].read_text(), "pfd"))

    simulate(DECKS["filter"], "filter", directory, header, netlist)
    loop_filter = post.read_filter(directory / "filter.dat")

    noise = read_noise(simulate(DECKS["noise"], "noise", directory, header, netlist), points)

    simulate(DECKS["injection"], "injection", directory, header, netlist,
             {"width": widths.reset, **timing})
    stop = tran_stop(DECKS["injection"].read_text(), "injection")
    run_charge = run_charges(directory, "injection", "mark", stop, points)
    injection = Injection.from_run(points, run_charge, widths.reset, sources)

    model = ChargePumpModel(sources, widths, injection, loop_filter, noise, period)
    return model, timing


def transistor_charges(directory, header, netlist, points):
    simulate(DECKS["transistors"], "transistors", directory, header, netlist)
    stop = tran_stop(DECKS["transistors"].read_text(), "transistors")
    return run_charges(directory, "qnet", "ref", stop, points)


def signed_worst(values):
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def report(model, timing, points, transistors):
    prediction = model.predict(points)
    error = worst_difference(prediction["charge"], transistors, "model")
    results = {
        "q_error_fc":        error * FEMTO,
        "q_model_fc":        signed_worst(prediction["charge"]) * FEMTO,
        "q_transistor_fc":   signed_worst(transistors) * FEMTO,
        "t_rst_ns":          model.widths.reset * NANO,
        "width_diff_ps":     model.widths.difference * PICO,
        "injection_fc":      signed_worst(model.injection.charge) * FEMTO,
        "offset_ps":         signed_worst(prediction["offset"]) * PICO,
        "offset_per_pct_ps": float(model.mismatch_offset(points[len(points) // 2], 1.0)) * PICO,
        "ripple_mv":         float(np.max(prediction["ripple"])) * MILLI,
        "noise_pa":          float(np.max(prediction["noise"])) * PICO,
    }
    record = {
        "vcp_v":             points.tolist(),
        "charge_model_fc":   (prediction["charge"] * FEMTO).tolist(),
        "charge_transistor_fc": (np.asarray(transistors) * FEMTO).tolist(),
        "injection_fc":      (model.injection.charge * FEMTO).tolist(),
        "offset_ps":         (prediction["offset"] * PICO).tolist(),
        "ripple_mv":         (prediction["ripple"] * MILLI).tolist(),
        "noise_pa":          (prediction["noise"] * PICO).tolist(),
        "noise_on_pa":       (model.noise.density * PICO).tolist(),
        "width_up_ns":       model.widths.up * NANO,
        "width_dn_ns":       model.widths.dn * NANO,
        "timing_ns":         {key: value * NANO for key, value in timing.items()},
        "period_ns":         model.period * NANO,
        "filter":            {"resistance_ohm": model.filter.resistance,
                              "integrating_pf": model.filter.integrating * PICO,
                              "ripple_pf": model.filter.ripple * PICO},
        "sources":           {"vcp_v": model.sources.vcp.tolist(),
                              "up_ua": (model.sources.up * 1e6).tolist(),
                              "dn_ua": (model.sources.dn * 1e6).tolist()},
    }
    return results, record


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.model_bench",
                                     description="Run the model's block runs at one corner "
                                                 "and compare its net charge with the macro's.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        directory, header, netlist, vdd = corner_settings(options.dir, options.header,
                                                          options.netlist, options.vdd)
        points = window_points(vdd)
        model, timing = build_model(directory, header, netlist, points)
        transistors = transistor_charges(directory, header, netlist, points)
        results, record = report(model, timing, points, transistors)
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    (directory / "model.json").write_text(json.dumps({**record, "figures": results}, indent=1) + "\n")
    post.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
