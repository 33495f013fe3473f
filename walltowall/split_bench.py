# ------------------------------------------------------------------------------
# split_bench.py : one bench as several single-macro runs of one corner
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from walltowall import post
from walltowall.decks import SettingsError, corner_settings, simulate
from walltowall.waveform import DataError

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Each run: its name, its deck, the table that the deck writes in a folder of its
# own, and the parameters of the deck's .param line at the supply vdd. The table
# is kept as RUN.dat beside the others for the bench's figures.
RUNS = {
    "chain": [
        ("chain_low",  "chain_held.sp",   "chain",  lambda vdd: {"hold": 0.5}),
        ("chain_high", "chain_held.sp",   "chain",  lambda vdd: {"hold": vdd - 0.5}),
        ("chain_mid",  "chain_free.sp",   "chain",  lambda vdd: None),
        ("filter",     "model/filter.sp", "filter", lambda vdd: None),
    ],
    "powerup": [
        ("powerup_low",  "powerup.sp", "powerup",
         lambda vdd: {"hold": 0.5, "start": 0.5, "stop": 3.5e-6}),
        ("powerup_high", "powerup.sp", "powerup",
         lambda vdd: {"hold": vdd - 0.5, "start": 0.0, "stop": 5.0e-6}),
    ],
}


def run(name, deck, table, parameters, directory, header, netlist):
    folder = directory / name
    folder.mkdir(exist_ok=True)
    simulate(BENCHES / deck, name, folder, header, netlist, parameters)
    table = folder / f"{table}.dat"
    if not table.is_file():
        raise DataError(f"{name}: {table} was not written")
    table.replace(directory / f"{name}.dat")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.split_bench",
                                     description="Run a bench's single-macro decks at one "
                                                 "corner at once and print its figures.")
    parser.add_argument("bench", choices=RUNS)
    options = parser.parse_args(argv)
    try:
        directory, header, netlist, vdd = corner_settings()
        runs = RUNS[options.bench]
        with ThreadPoolExecutor(len(runs)) as pool:
            jobs = [pool.submit(run, name, deck, table, parameters(vdd),
                                directory, header, netlist)
                    for name, deck, table, parameters in runs]
            for job in jobs:
                job.result()
        results = post.BENCHES[options.bench](directory, None)
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    post.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
