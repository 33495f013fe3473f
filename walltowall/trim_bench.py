# ------------------------------------------------------------------------------
# trim_bench.py : trim search and held code for one mismatch sample
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from walltowall import trim
from walltowall.decks import SettingsError, corner_settings, simulate
from walltowall.post import print_figures
from walltowall.waveform import DataError, read_table

DECK = Path(__file__).resolve().parent.parent / "benches" / "trim.sp"

# Held points: one supply or temperature moved from the trim point, at VDD/2,
# and both moved together, over the window, as the deck writes them. Every share
# is of ICP at the trim point with the code at zero. A code of 16 moves ICP by
# 1 %, and the held points moved it by 0.2 % at most where it was read, so no
# share moves by more than 0.01 of a percentage point.
HELD = ["cold", "hot", "low", "high"]
EXTREMES = {"cold_low":  "window_3.0_-40.dat",
            "hot_low":   "window_3.0_125.dat",
            "cold_high": "window_3.6_-40.dat",
            "hot_high":  "window_3.6_125.dat"}
WINDOW_POINTS = 21

# codes that the step stage reads, as the deck names them
STEP_CODES = [("dn", 31), ("dn", 16), ("dn", 15), ("dn", 1), ("up", 0), ("up", 1),
              ("up", 15), ("up", 16), ("up", 31)]

# Every run of one sample draws the same mismatch, so the held run's trim point
# must repeat the search's figure for that code, within the solver's tolerance.
REPEAT_PCT = 0.02


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(name, parameters, directory, header, netlist):
    folder = directory / name
    folder.mkdir(exist_ok=True)
    values = {"code": 0, "first_code": 0, "last_code": 0, **parameters}
    return simulate(DECK, name, folder, header, netlist, values), folder


def untrimmed(directory, header, netlist):
    """I_UP - I_DN in % of ICP at the trim point with the code at zero, and ICP."""
    log, _ = run("zero", {"stage": 0}, directory, header, netlist)
    values = trim.read_measurements(log, ["inet", "iup", "idn"])
    icp = 0.5 * (values["iup"] + values["idn"])
    return trim.mismatch_pct(values["inet"], icp), icp


def residuals(codes, icp, directory, header, netlist):
    """I_UP - I_DN in % of ICP for consecutive codes at the trim point."""
    first, last = codes[0], codes[-1]
    if list(codes) != list(range(first, last + 1)):
        raise DataError(f"codes {codes} are not consecutive")
    log, _ = run("search", {"stage": 1, "first_code": first, "last_code": last},
                 directory, header, netlist)
    names = [f"inet_{index}" for index in range(len(codes))]
    values = trim.read_measurements(log, names)
    return {code: trim.mismatch_pct(values[name], icp) for code, name in zip(codes, names)}


def held(code, icp, directory, header, netlist):
    """Shares of ICP, in %, with the code held: at VDD/2 at each held point, at VDD/2
    and the worst over the window at each extreme, and at the trim point again."""
    log, folder = run("held", {"stage": 2, "code": code}, directory, header, netlist)
    middle, window = {}, {}
    for point, name in EXTREMES.items():
        _, columns = read_table(folder / name, ["inet"])
        inet = np.asarray(columns["inet"], float)
        if len(inet) != WINDOW_POINTS:
            raise DataError(f"{folder / name}: {len(inet)} points, not {WINDOW_POINTS}")
        middle[point] = trim.mismatch_pct(float(inet[WINDOW_POINTS // 2]), icp)
        window[point] = trim.mismatch_pct(float(np.max(np.abs(inet))), icp)
    values = trim.read_measurements(log, [f"inet_{point}" for point in HELD] + ["inet"])
    points = {point: trim.mismatch_pct(values[f"inet_{point}"], icp) for point in HELD}
    return points, middle, window, trim.mismatch_pct(values["inet"], icp)


def search(directory, header, netlist):
    zero_pct, icp = untrimmed(directory, header, netlist)
    nominal = trim.nearest_code(zero_pct)
    measured = residuals(trim.candidates(nominal), icp, directory, header, netlist)
    code = trim.best_code(measured)
    points, extremes, window, repeat = held(code, icp, directory, header, netlist)

    if abs(repeat - measured[code]) > REPEAT_PCT:
        raise DataError(f"code {code}: the held run reads {repeat:.4f} % at the trim point, "
                        f"the search {measured[code]:.4f} %; the runs did not draw the same "
                        f"mismatch")
    return {
        "untrimmed_pct": zero_pct,
        "nominal_code": nominal,
        "code": code,
        "residual_pct": measured[code],
        "held_pct": max(points.values(), key=abs),
        **{f"{point}_pct": value for point, value in points.items()},
        "extremes_pct": max(extremes.values(), key=abs),
        **{f"{point}_pct": value for point, value in extremes.items()},
        "window_pct": max(window.values()),
    }


def steps(directory, header, netlist):
    """Steps of the code at the corner, no mismatch, in % of ICP."""
    log, _ = run("steps", {"stage": 3}, directory, header, netlist)
    names = [f"inet_{side}{size}" for side, size in STEP_CODES] + ["iup", "idn"]
    values = trim.read_measurements(log, names)
    icp = 0.5 * (values["iup"] + values["idn"])
    share = {(1 if side == "up" else -1) * size: trim.mismatch_pct(values[f"inet_{side}{size}"], icp)
             for side, size in STEP_CODES}
    figures = {
        "lsb_up_pct":   share[1] - share[0],
        "lsb_dn_pct":   share[0] - share[-1],
        "carry_up_pct": share[16] - share[15],
        "carry_dn_pct": share[-15] - share[-16],
        "range_up_pct": share[31] - share[0],
        "range_dn_pct": share[0] - share[-31],
    }
    figures["step_up_pct"] = figures["range_up_pct"] / trim.FULL_SCALE
    figures["step_dn_pct"] = figures["range_dn_pct"] / trim.FULL_SCALE
    measured = [figures[name] for name in ("lsb_up_pct", "lsb_dn_pct", "carry_up_pct",
                                           "carry_dn_pct", "step_up_pct", "step_dn_pct")]
    figures["step_error_pct"] = max(100.0 * abs(step / trim.STEP_PCT - 1.0) for step in measured)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.trim_bench",
                                     description="Find the trim code of one mismatch sample "
                                                 "at the trim point, hold it over temperature "
                                                 "and supply, and print the residuals.")
    parser.add_argument("--steps", action="store_true",
                        help="read the steps of the code at the corner instead")
    options = parser.parse_args(argv)
    try:
        directory, header, netlist, _ = corner_settings()
        if options.steps:
            print_figures(steps(directory, header, netlist))
            return 0
        results = search(directory, header, netlist)
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
