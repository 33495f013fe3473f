# ------------------------------------------------------------------------------
# post.py : print sign-off figures of one testbench
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from walltowall import figures
from walltowall.model import LoopFilter
from walltowall.vco import read_points, vco_figures
from walltowall.waveform import DataError, read_table


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def load(path, columns):
    scale, table = read_table(path, columns)
    return (scale, *(table[name] for name in columns))


def load_all(directory, prefix, columns):
    paths = sorted(directory.glob(f"{prefix}_*.dat"))
    if not paths:
        raise DataError(f"{directory / (prefix + '_*.dat')}: no such file")
    return {str(path): load(path, columns) for path in paths}


def read_routes(path):
    """The name = value lines (Ohm) that the layout script writes."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file not found, run make layout first")
    routes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            routes[name.strip()] = float(value)
        except ValueError:
            raise DataError(f"{path}, line {number}: '{line}' is not name = value") from None
        if not equals or not name.strip():
            raise DataError(f"{path}, line {number}: '{line}' is not name = value")
    return routes


def required(directory, name):
    path = directory / name
    if not path.is_file():
        raise DataError(f"{path}: file not found")
    return path


def corner_vdd(options):
    text = options.vdd or os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise DataError(f"supply '{text}' unknown: give --vdd or set SIGNOFF_VDD") from None


def started_as_set(path):
    _, vcp, nz, vset = load(path, ["vcp", "nz", "vset"])
    figures.check_start(vset, {"vcp": vcp, "nz": nz}, label=str(path))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sources(directory, options):
    path = required(directory, "sources.dat")
    return figures.sources_figures(*load(path, ["iup", "idn"]), label=str(path))


def qnet(directory, options):
    return figures.qnet_figures(load_all(directory, "qnet", ["ref", "icp"]))


def read_filter(path):
    """R, C1 and C2 fitted to the admittance table of an AC run of the filter."""
    frequency, table = read_table(path, ["yre", "yim"])
    return LoopFilter.fit(frequency, table["yre"] + 1j * table["yim"])


def chain(directory, options):
    return figures.chain_figures(chain_runs(directory))


def chain_runs(directory):
    """Held runs count the charge of their source. The free run counts the filter's
    own, from its node voltages and the capacitances that the filter run fits at
    the same corner, which an extracted filter also gives."""
    paths = sorted(directory.glob("chain_*.dat"))
    if not paths:
        raise DataError(f"{directory / 'chain_*.dat'}: no such file")
    free = required(directory, "chain_mid.dat")
    started_as_set(free)
    loop_filter = read_filter(required(directory, "filter.dat"))

    runs = {}
    for path in paths:
        if path == free:
            time, ref, fb, vcp, nz = load(path, ["ref", "fb", "vcp", "nz"])
            charge = figures.filter_charge(time, vcp, nz, loop_filter.integrating, loop_filter.ripple)
        else:
            time, ref, fb, icp = load(path, ["ref", "fb", "icp"])
            charge = figures.source_charge(time, icp)
        runs[str(path)] = (time, ref, fb, charge)
    return runs


def pm(directory, options):
    columns = ["mag", "phase", "vcp_v", "state", "dc_offset", "vdd_v", "up_v", "upb_v",
               "dn_v", "dnb_v"]
    return figures.pm_figures(load_all(directory, "pm", columns))


def supply(directory, options):
    path = required(directory, "supply.dat")
    started_as_set(path)
    return figures.supply_figures(*load(path, ["ref", "idd"]), label=str(path))


def startup(directory, options):
    columns = ["vdd", "en", "isrc", "vbn"]
    runs = {}
    for name in ("startup_up.dat", "startup_dn.dat"):
        path = required(directory, name)
        runs[str(path)] = load(path, columns)
    return figures.startup_figures(runs, options.expect, options.tolerance)


def disable(directory, options):
    path = required(directory, "disable.dat")
    return figures.disable_figures(*load(path, ["ref", "ilow", "ihigh", "idd"]), label=str(path))


def powerup(directory, options):
    runs = load_all(directory, "powerup", ["vdd", "ref", "vcp", "ivcp", "idd", "nz", "vset"])
    for label, (time, *arrays, nz, vset) in runs.items():
        figures.check_start(vset, {"nz": figures.after_start(time, nz)}, label=label)
    return figures.powerup_figures({label: arrays[:6] for label, arrays in runs.items()})


def reenable(directory, options):
    path = required(directory, "reenable.dat")
    started_as_set(path)
    return figures.reenable_figures(*load(path, ["ref", "en", "rdy", "vcp", "nz"]), label=str(path))


def vco(directory, options):
    vdd = corner_vdd(options)
    return vco_figures(read_points(required(directory, "vco.dat"), vdd), vdd)


def routes(directory, options):
    path = required(directory, "routes.dat")
    _, iup, vbp, idn, vbn = load(path, ["iup", "vbp", "idn", "vbn"])
    return figures.route_figures(iup, vbp, idn, vbn, read_routes(options.routes), label=str(path))


BENCHES = {
    "sources": sources,
    "qnet":    qnet,
    "chain":   chain,
    "pm":      pm,
    "supply":  supply,
    "startup": startup,
    "disable": disable,
    "powerup": powerup,
    "reenable": reenable,
    "routes":  routes,
    "vco":     vco,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.4e}")


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.post",
                                     description="Print the figures of one testbench.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="folder of the .dat files (default $SIGNOFF_DIR)")
    parser.add_argument("--expect", type=float, default=100e-6,
                        help="startup: expected bias current in A")
    parser.add_argument("--routes", default="build/gds/cp_core_routes.txt",
                        help="routes: source-route resistances from the layout script")
    parser.add_argument("--vdd", help="vco: supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--tolerance", type=float, default=0.1,
                        help="startup: relative tolerance of the bias current")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    directory = options.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    if not Path(directory).is_dir():
        print(f"error: {directory}: folder not found", file=sys.stderr)
        return 1

    try:
        results = BENCHES[options.bench](Path(directory), options)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
