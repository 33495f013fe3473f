# ------------------------------------------------------------------------------
# filter_bench.py : drawn loop filter against its schematic
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from walltowall import post
from walltowall.decks import SettingsError, corner_settings, simulate
from walltowall.model import LoopFilter
from walltowall.waveform import DataError, read_table

KILO = 1e-3
PICO = 1e12

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "cp_filter.spice"
CELL = "cp_filter"
COPY = "cp_filter_schematic"
SIDES = ("extracted", "schematic")

# Both filters sit in one deck, so that they share the corner and the frequency
# points. The sweep is that of benches/model/filter.sp.
DECK = f"""\
cp_filter: extracted layout and schematic, admittance from VCP
.include {COPY}.spice
Xextracted  vextracted  0  {CELL}
Xschematic  vschematic  0  {COPY}
Vextracted  vextracted  0  dc 0 ac 1
Vschematic  vschematic  0  dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 1 1k 1g
let yre_extracted = real(-i(vextracted))
let yim_extracted = imag(-i(vextracted))
let yre_schematic = real(-i(vschematic))
let yim_schematic = imag(-i(vschematic))
wrdata filter.dat yre_extracted yim_extracted yre_schematic yim_schematic
.endc
.end
"""


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst_error_pct(extracted, schematic):
    """Worst of the relative differences of R, C1 and C2 from the schematic's, in %."""
    pairs = ((extracted.resistance, schematic.resistance),
             (extracted.integrating, schematic.integrating),
             (extracted.ripple, schematic.ripple))
    return 100 * max(abs(drawn - reference) / reference for drawn, reference in pairs)


def read_filters(path):
    """R, C1 and C2 fitted to each admittance in the table, extracted first."""
    columns = [f"{part}_{side}" for side in SIDES for part in ("yre", "yim")]
    frequency, table = read_table(path, columns)
    return tuple(LoopFilter.fit(frequency, table[f"yre_{side}"] + 1j * table[f"yim_{side}"])
                 for side in SIDES)


def figures(extracted, schematic):
    results = {"worst_error_pct": worst_error_pct(extracted, schematic)}
    for side, network in zip(SIDES, (extracted, schematic)):
        results[f"r_{side}_kohm"] = network.resistance * KILO
        results[f"c1_{side}_pf"] = network.integrating * PICO
        results[f"c2_{side}_pf"] = network.ripple * PICO
    return results


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def write_schematic(directory):
    """The schematic under its own subcircuit name, next to the deck."""
    text, count = re.subn(rf"^(\s*\.(?:subckt|ends)\s+){CELL}\b", rf"\g<1>{COPY}",
                          SCHEMATIC.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if count != 2:
        raise DataError(f"{SCHEMATIC}: expected one .subckt and one .ends of {CELL}, found {count} lines")
    (directory / f"{COPY}.spice").write_text(text)


def run(directory, header, netlist):
    write_schematic(directory)
    # simulate() reads the deck before it writes the composed one over it
    source = directory / "filter.sp"
    source.write_text(DECK)
    simulate(source, "filter", directory, header, netlist)
    return read_filters(directory / "filter.dat")


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m walltowall.filter_bench",
                                     description="Fit R, C1 and C2 of the extracted and the "
                                                 "schematic cp_filter at one corner and compare them.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="extracted cp_filter (default $SIGNOFF_NETLIST)")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    try:
        directory, header, netlist, _ = corner_settings(options.dir, options.header, options.netlist)
        extracted, schematic = run(directory, header, netlist)
    except SettingsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    post.print_figures(figures(extracted, schematic))
    return 0


if __name__ == "__main__":
    sys.exit(main())
