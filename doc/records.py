# ------------------------------------------------------------------------------
# records.py : runs signoff sim and writes the record documents
# ------------------------------------------------------------------------------

import argparse
import datetime
import itertools
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from walltowall.figures import pm_points
from walltowall.waveform import DataError, read_table

ROOT = Path(__file__).resolve().parents[1]
STATES = ["idle", "UP to VCP", "DN to VCP", "both to VCP"]
PM_COLUMNS = ["mag", "phase", "vcp_v", "state", "dc_offset", "vdd_v", "up_v", "upb_v", "dn_v",
              "dnb_v"]


class ParseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"(\w+) (\w+)((?: [\w.]+=[^\s:]+)*): (.*)")
FIGURE_LIST = re.compile(r"\w+=[^\s,]*(?:, \w+=[^\s,]*)*")
SPREAD_LINE = re.compile(r"(\w+) (\w+) mismatch: (.*)")
SPREAD_ITEM = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
ROW_LINE = re.compile(r"row (\w+), ([^:]+): (.*)")
ROW_VALUE = re.compile(rf"({NUMBER}) (\S+) \(")
ROW_VALUES = re.compile(rf"(\d+) values from ({NUMBER}) to ({NUMBER})")
QUIET_LINE = re.compile(r"Not a sign-off\. .*")
ERROR_LINE = re.compile(r"SIGNOFF ERROR: (.*)")


@dataclass
class Figure:
    bench: str
    corner: str
    point: str
    name: str
    value: float


@dataclass
class Spread:
    bench: str
    corner: str
    name: str
    least: float
    greatest: float
    sigma: float


@dataclass
class RowVerdict:
    row: str
    status: str
    text: str
    value: float | None = None
    unit: str = ""
    values: tuple = ()


@dataclass
class Output:
    figures: list = field(default_factory=list)
    spreads: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def number(text, line):
    if not re.fullmatch(NUMBER, text):
        raise ParseError(f"'{text}' is not a number in: {line}")
    return float(text)


def parse_figures(body, line):
    """Figures of a 'name=value, name=value' body, or None for a message."""
    if not FIGURE_LIST.fullmatch(body):
        return None
    figures = []
    for item in body.split(", "):
        name, _, value = item.partition("=")
        figures.append((name, number(value, line)))
    return figures


def parse_spreads(body, line):
    spreads = []
    for item in body.split(", "):
        match = SPREAD_ITEM.fullmatch(item)
        if not match:
            raise ParseError(f"'{item}' is not name=least..greatest(sigma s) in: {line}")
        spreads.append((match[1], *(float(text) for text in match.groups()[1:])))
    return spreads


def parse_row(match, line):
    row, status, body = match.groups()
    verdict = RowVerdict(row, status, body)
    if status.startswith(("met", "missed")):
        value = ROW_VALUE.match(body)
        if not value:
            raise ParseError(f"no value in: {line}")
        verdict.value, verdict.unit = number(value[1], line), value[2]
        values = ROW_VALUES.search(body)
        verdict.values = ((float(values[2]), float(values[3])) if values
                          else (verdict.value,))
    return verdict


def parse_output(text):
    """Read the printed lines of one signoff sim run."""
    output = Output()
    for index, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or QUIET_LINE.fullmatch(line):
            continue

        if match := ERROR_LINE.fullmatch(line):
            output.failures.append(match[1])
        elif match := ROW_LINE.fullmatch(line):
            output.rows.append(parse_row(match, line))
        elif match := SPREAD_LINE.fullmatch(line):
            bench, corner, body = match.groups()
            output.spreads += [Spread(bench, corner, *spread)
                               for spread in parse_spreads(body, line)]
        elif match := FIGURE_LINE.fullmatch(line):
            bench, corner, point, body = match.groups()
            figures = parse_figures(body, line)
            if figures is None:
                output.failures.append(f"{bench} {corner}{point}: {body}")
            else:
                output.figures += [Figure(bench, corner, point.strip(), name, value)
                                   for name, value in figures]
        else:
            raise ParseError(f"line {index} is no line of signoff sim: {line}")
    return output


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

def load_config(path, seen=None):
    """The [[spec]] and [[corner]] tables of a configuration and its includes."""
    seen = seen or set()
    path = Path(path)
    if path.resolve() in seen:
        return {"spec": [], "corner": []}
    seen.add(path.resolve())
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"spec": [], "corner": [], "own_corner": list(data.get("corner", [])),
              "path": str(path),
              "drawn": [cell["name"] for cell in data.get("cell", []) if "layout" in cell]}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(include, seen)
        merged["spec"] += included["spec"]
        merged["corner"] += included["corner"]
    merged["spec"] += data.get("spec", [])
    merged["corner"] += data.get("corner", [])
    return merged


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def meets(row, value):
    if not math.isfinite(value):
        return False
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def rows_of(rows, bench, name):
    return [row for row in rows if row.get("figure") == f"{bench}.{name}"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    corner: str
    command: list
    log: Path
    returncode: int | None = None
    text: str = ""
    seconds: float = 0.0
    output: Output | None = None
    failures: list = field(default_factory=list)

    def shown(self):
        return shlex.join(self.command)


def sim_command(config, bench, corner, out, *extra, cores=2):
    return ["signoff", "sim", str(config), bench, "--corner", corner, "-j", str(cores),
            *extra, "--out", str(out)]


def execute(run):
    run.log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    run.returncode = result.returncode
    run.text = result.stdout + result.stderr
    run.log.write_text(f"$ {run.shown()}\n{run.text}exit {run.returncode}\n")
    print(f"{run.bench} {run.corner}: exit {run.returncode} after {run.seconds:.0f} s",
          flush=True)
    return run


def judge_run(run):
    """Read the output of a finished run and list why it failed, if it did."""
    run.failures = []
    try:
        run.output = parse_output(run.text.replace(str(ROOT) + "/", ""))
    except ParseError as error:
        run.output = Output()
        run.failures.append(f"output not read: {error}")
        return run

    # A failed run is also reported by each of its rows, so those come in only
    # when nothing else explains the failure.
    run.failures += run.output.failures
    if not run.failures:
        run.failures += [f"row {verdict.row}: {verdict.status}: {verdict.text}"
                         for verdict in run.output.rows
                         if not verdict.status.startswith(("met", "missed"))]
    if not run.output.figures and not run.failures:
        run.failures.append("no figure was printed")
    missed = any(verdict.status.startswith("missed") for verdict in run.output.rows)
    if run.returncode not in (0, 1) or (run.returncode == 1 and not missed
                                        and not run.failures):
        run.failures.append(f"signoff sim exited with {run.returncode}")
    return run


def execute_all(runs, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        finished = list(pool.map(execute, runs))
    return [judge_run(run) for run in finished]


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def banner(name, description):
    rule = ".. " + "-" * 78
    return [rule, f".. {name} : {description}", rule]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 84) + [""]


def title(text, mark="="):
    return [mark * len(text), text, mark * len(text), ""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def cell(text):
    return str(text).replace("|", "\\|").replace("*", "\\*") or " "


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header, *rows]:
        for index, value in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell(value))
    return lines + [""]


def literal(text):
    return f"``{text}``"


def value_text(value):
    return f"{value:.5g}"


def generated(target, date):
    return [f".. Generated by doc/records.py from `make {target}` on {date}. Do not edit;",
            f".. run `make {target}` again.", ""]


def corner_rows(corners, names):
    rows = []
    for corner in corners:
        if corner["name"] in names:
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}",
                         f"{corner['temp']:g}", corner.get("res", "typical"),
                         corner.get("cap", "typical")])
    return rows


CORNER_HEADER = ["Corner", "MOS", "VDD (V)", "Temperature (C)", "rppd", "cap_cmim"]


# ------------------------------------------------------------------------------
# Crossings record
# ------------------------------------------------------------------------------

def crossing_entries(run, rows):
    """Table rows (figure, where, value, limit, result) of one run."""
    entries = []
    for failure in run.failures:
        entries.append(["run failed", run.corner, failure, "", "failed"])
    for figure in run.output.figures:
        where = f"{figure.corner} {figure.point}".strip()
        holding = [row for row in rows_of(rows, figure.bench, figure.name)
                   if "samples" not in row]
        if not holding:
            entries.append([figure.name, where, value_text(figure.value), "no row", ""])
        for row in holding:
            result = "met" if meets(row, figure.value) else "missed"
            entries.append([figure.name, where, value_text(figure.value),
                            f"{limit_text(row)} ({row['name']})", result])
    for verdict in run.output.rows:
        row = next((row for row in rows if row["name"] == verdict.row), None)
        if row is None or "samples" not in row or not verdict.values:
            continue
        name = row["figure"].split(".", 1)[1]
        result = "met" if all(meets(row, value) for value in verdict.values) else "missed"
        shown = " to ".join(value_text(value) for value in verdict.values)
        entries.append([f"{name}, {row.get('statistic', 'every')} of {row['samples']} "
                        f"samples", run.corner, shown,
                        f"{limit_text(row)} ({row['name']})", result])
    return entries


def crossings_document(runs, config, corners, benches, date):
    rows = config["spec"]
    lines = banner("crossings.rst", "benches at the crossing corners")
    lines += generated("crossings", date)
    lines += title("walltowall_cp crossing corners")
    lines += paragraph(
        "The sign-off corners take the slow process with the low supply and the slow",
        "passives, and the fast process with the high supply and the fast passives.",
        "The crossings below take the other combinations that the specification's",
        "ranges allow, and the shortest bench of every block was run once at each of",
        f"them on {date}. The configuration {config['path']} includes the sign-off",
        "configuration and adds only these corners, so the benches, cells and rows are",
        "the ones that CI runs.")

    lines += heading("1 Corners")
    lines += paragraph("The crossings are listed below. Corners with no rppd or cap_cmim",
                       "entry use the typical passives.")
    lines += list_table(CORNER_HEADER, corner_rows(config["corner"], corners),
                        [14, 8, 10, 14, 10, 10])

    lines += heading("2 Results")
    lines += paragraph(
        "Every printed figure is listed with the limit of each row that holds it. A",
        "value is compared with that limit at every point printed, including the",
        "supply and temperature points that the mismatch_sys row adds to the sources",
        "bench at each corner. Rows with samples are judged on their statistic, as",
        "signoff sim prints it, and figures that no row holds are recorded only. A",
        "run that printed no figure or reported an error is listed as failed.")
    for index, bench in enumerate(benches, 1):
        lines += heading(f"2.{index} {bench}", "-")
        bench_runs = [run for run in runs if run.bench == bench]
        lines += paragraph(f"The {bench} bench gave the figures below.")
        table = []
        for run in bench_runs:
            table += [entry + [literal(run.shown())] for entry in crossing_entries(run, rows)]
        lines += list_table(["Figure", "Corner", "Value", "Limit", "Result", "Command"],
                            table, [16, 14, 10, 18, 8, 34])

    lines += summary(runs, rows, crossing_entries)
    return "\n".join(lines).rstrip() + "\n"


def summary(runs, rows, entries_of):
    counts = {"met": 0, "missed": 0, "failed": 0}
    notable = []
    for run in runs:
        for entry in entries_of(run, rows):
            if entry[4] in counts:
                counts[entry[4]] += 1
            if entry[4] in ("missed", "failed"):
                notable.append([run.bench, *entry[:5]])
    lines = heading("3 Summary")
    lines += paragraph(f"Of the values judged, {counts['met']} met their limit and",
                       f"{counts['missed']} missed it, and {counts['failed']} failures",
                       "were recorded.")
    if notable:
        lines += paragraph("The misses and failures are repeated below.")
        lines += list_table(["Bench", "Figure", "Corner", "Value", "Limit", "Result"],
                            notable, [10, 18, 14, 28, 20, 10])
    return lines


# ------------------------------------------------------------------------------
# Mismatch record
# ------------------------------------------------------------------------------

def mismatch_row(config):
    rows = [row for row in config["spec"] if row.get("figure") == "sources.mid_mismatch_pct"
            and "samples" in row]
    if len(rows) != 1:
        raise ParseError(f"expected one sampled row on sources.mid_mismatch_pct, "
                         f"found {len(rows)}")
    return rows[0]


def mismatch_entry(run, row):
    """Mean, sigma and the mean -+ 3 sigma of the sampled row, from its verdict line."""
    verdict = next((verdict for verdict in run.output.rows if verdict.row == row["name"]),
                   None)
    if verdict is None or len(verdict.values) != 2:
        return None
    low, high = verdict.values
    return (low + high) / 2, (high - low) / 6, low, high


def mismatch_document(runs, config, date):
    row = mismatch_row(config)
    lines = banner("mismatch.rst", "sampled current mismatch at three corners")
    lines += generated("mismatch", date)
    lines += title("walltowall_cp random mismatch")
    corners = [run.corner for run in runs]
    lines += paragraph(
        f"The {row['name']} row is run with {row['samples']} samples of the mismatch",
        "models at typical. The sources bench gives the signed mid-window mismatch",
        "(I_UP - I_DN)/ICP at VCP = VDD/2, in percent. The same run was made on",
        f"{date} at the corners {', '.join(corners)}, each with the default draw of",
        "signoff sim, so every sample has the same seed at every corner.")

    lines += heading("1 Statistic")
    lines += paragraph(
        "The table gives the mean and sigma of mid_mismatch_pct over the samples, and",
        "the mean minus and plus three sigma against the limit of the row",
        f"({limit_text(row)} %). The mean and sigma are taken from the two values that",
        "signoff sim prints for the row.")
    table = []
    for run in runs:
        entry = mismatch_entry(run, row) if not run.failures else None
        if entry is None:
            reason = "; ".join(run.failures) or f"no {row['name']} line was printed"
            table.append([run.corner, reason, "", "", "", "failed", literal(run.shown())])
            continue
        mean, sigma, low, high = entry
        result = "met" if meets(row, low) and meets(row, high) else "missed"
        table.append([run.corner, value_text(mean), value_text(sigma), value_text(low),
                      value_text(high), result, literal(run.shown())])
    lines += list_table(["Corner", "Mean (%)", "Sigma (%)", "Mean - 3 sigma (%)",
                         "Mean + 3 sigma (%)", "Result", "Command"],
                        table, [10, 10, 10, 12, 12, 8, 38])

    lines += heading("2 Ranges")
    lines += paragraph("The ranges over the samples of every figure of the bench are",
                       "listed below, with the sigma that signoff sim prints.")
    table = []
    for run in runs:
        for spread in run.output.spreads:
            table.append([run.corner, spread.name, value_text(spread.least),
                          value_text(spread.greatest), f"{spread.sigma:g}"])
        if not run.output.spreads:
            table.append([run.corner, "no range printed", "", "", ""])
    lines += list_table(["Corner", "Figure", "Least (%)", "Greatest (%)", "Sigma (%)"],
                        table, [14, 26, 20, 20, 20])
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Phase margin sweep
# ------------------------------------------------------------------------------

POINT_FOLDER = re.compile(rf"_temp_({NUMBER})_vdd_({NUMBER})$")


def folder_point(folder, corner):
    """Supply and temperature of one run folder of signoff sim, {} for the corner's own."""
    if folder.name == corner:
        return {}
    match = POINT_FOLDER.search(folder.name)
    if not match or not folder.name.startswith(f"{corner}_"):
        raise DataError(f"{folder}: no temperature and supply of corner {corner} in its name")
    return {"temp": float(match[1]), "vdd": float(match[2])}


def sweep_points(folder, corner):
    """(vcp, state, margin or None, reason, point) of every pm table under folder."""
    paths = sorted(Path(folder).glob("spec/pm/*/pm_*.dat"))
    if not paths:
        raise DataError(f"{folder}: no pm_*.dat under spec/pm")
    points = []
    for path in paths:
        point = point_text(folder_point(path.parent, corner))
        frequency, table = read_table(path, PM_COLUMNS)
        vcp, state = float(table["vcp_v"][0]), int(round(table["state"][0]))
        try:
            (_, _, margin, _), = pm_points({path.name: (frequency, *table.values())})
            points.append((vcp, state, margin, "", point))
        except DataError as error:
            points.append((vcp, state, None, str(error).split(": ", 1)[-1], point))
    return sorted(points, key=lambda item: item[:2] + (item[4],))


def least_by_vcp(points):
    """VCP in mV mapped to (margin, 'state, point') of its least margin, or to a failure."""
    table = {}
    for vcp, state, margin, reason, point in points:
        key = round(vcp * 1000)
        if margin is None:
            table[key] = (None, f"{STATES[state]}, {point}: {reason}")
        elif key not in table or (table[key][0] is not None and margin < table[key][0]):
            table[key] = (margin, f"{STATES[state]}, {point}")
    return table


def least_text(run):
    """Least margin of a pm run over its points, with its VCP, state and point, or None."""
    if run.failures:
        return None
    points = {}
    for figure in run.output.figures:
        points.setdefault(figure.point, {})[figure.name] = figure
    needed = {"worst_deg", "worst_vcp_v", "worst_state"}
    if not points or any(not needed <= set(figures) for figures in points.values()):
        return None
    figures = min(points.values(), key=lambda figures: figures["worst_deg"].value)
    margin = figures["worst_deg"]
    return (margin.value, figures["worst_vcp_v"].value,
            STATES[int(figures["worst_state"].value)], point_text(point_of(margin)))


def pm_sweep_document(fixed_runs, sweep_runs, sweeps, config, step, date):
    row = next(row for row in config["spec"] if row.get("figure") == "pm.worst_deg")
    lines = banner("pm_sweep.rst", "buffer phase margin over the VCP window")
    lines += generated("pm-sweep", date)
    lines += title("walltowall_cp buffer phase margin sweep")
    lines += paragraph(
        "The NMOS and PMOS input pairs of the buffer hand over inside the VCP window,",
        f"between the points of the pm bench. On {date} the bench was run from 0.5 V",
        f"to VDD-0.5 V in {step * 1000:g} mV steps, in all four steering states at each",
        "point, and once at its own points, at the corners below and at each supply",
        f"and temperature point of the {row['name']} row. The limit of that row is",
        f"{limit_text(row)} degrees.")

    lines += heading("1 Least margin")
    lines += paragraph(
        "The least margin of each run and where it falls are listed below. A sweep",
        "whose least margin lies below that of the bench's own points at the same",
        "corner shows a point that the bench is missing.")
    table = []
    for kind, runs in (("bench points", fixed_runs), ("sweep", sweep_runs)):
        for run in runs:
            least = least_text(run)
            if least is None:
                table.append([run.corner, kind, "", "", "", "", "failed",
                              sweep_note(run, sweeps.get(run.corner, [])) if kind == "sweep"
                              else "; ".join(run.failures) or "no least margin was printed",
                              literal(run.shown())])
                continue
            margin, vcp, state, point = least
            result = "met" if meets(row, margin) else "missed"
            table.append([run.corner, kind, f"{margin:.2f}", f"{vcp:.2f}", state, point,
                          result, "", literal(run.shown())])
    lines += list_table(["Corner", "Points", "Margin (deg)", "VCP (V)", "State", "Point",
                         "Result", "Note", "Command"], table, [9, 8, 8, 6, 9, 9, 7, 18, 26])

    lines += heading("2 Margin over VCP")
    lines += paragraph(
        "The least margin over the four steering states and the supply and",
        "temperature points at each VCP point of the sweep, and the state and point",
        "that give it, are listed below.")
    least = {corner: least_by_vcp(points) for corner, points in sweeps.items()}
    corners = list(sweeps)
    keys = sorted({key for table in least.values() for key in table})
    table = []
    for key in keys:
        line = [f"{key / 1000:.2f}"]
        for corner in corners:
            margin, state = least[corner].get(key, (None, "outside the window"))
            line.append(f"{margin:.2f}, {state}" if margin is not None else state)
        table.append(line)
    lines += list_table(["VCP (V)", *corners], table, [10, *[30] * len(corners)])
    return "\n".join(lines).rstrip() + "\n"


def sweep_note(run, points):
    reason = "; ".join(run.failures) or "no least margin was printed"
    good = [point for point in points if point[2] is not None]
    if not good:
        return reason
    vcp, state, margin, _, point = min(good, key=lambda point: point[2])
    return (f"{len(points) - len(good)} of {len(points)} points failed, the least margin "
            f"of the others is {margin:.2f} deg at {vcp:.2f} V, {STATES[state]}, {point}. "
            f"{reason}")


# ------------------------------------------------------------------------------
# Reference range
# ------------------------------------------------------------------------------

REFERENCE = "iref_dc"
RANGE_FIGURES = ["sources.mismatch_pct", "sources.deviation_pct"]


def range_rows(config):
    rows = []
    for figure in RANGE_FIGURES:
        found = [row for row in config["spec"]
                 if row.get("figure") == figure and "samples" not in row]
        if len(found) != 1:
            raise ParseError(f"expected one row on {figure}, found {len(found)}")
        rows.append(found[0])
    return rows


def row_points(row):
    """The supply and temperature points of a row, {} for the corner's own."""
    at = row.get("at", {})
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [dict(zip(names, chosen)) for chosen in itertools.product(*values)]


def point_of(figure):
    """The conditions of a printed point other than the reference current."""
    point = {}
    for item in figure.point.split():
        name, _, value = item.partition("=")
        if name != REFERENCE:
            point[name] = number(value, f"{figure.bench} {figure.corner} {figure.point}")
    return point


def point_text(point):
    parts = []
    if "temp" in point:
        parts.append(f"{point['temp']:g} C")
    if "vdd" in point:
        parts.append(f"{point['vdd']:.1f} V")
    return ", ".join(parts) or "corner"


def key_of(point):
    return tuple(sorted(point.items()))


def range_values(run, row):
    """(point, value or None) of the row's figure at each of its points in one run."""
    name = row["figure"].split(".", 1)[1]
    found = {key_of(point_of(figure)): figure.value
             for figure in run.output.figures if figure.name == name}
    return [(point, found.get(key_of(point))) for point in row_points(row)]


def badness(row, value):
    return -value if "min" in row and "max" not in row else value


def worst_of(row, values):
    """The (point, value) farthest on the wrong side of the row's limit."""
    return max(values, key=lambda item: badness(row, item[1]))


@dataclass
class RangeCell:
    text: str
    result: str
    worst: tuple | None = None


def range_cell(run, row):
    """The worst of a row over its points in one run, or why there is none."""
    values = range_values(run, row)
    absent = [point for point, value in values if value is None]
    present = [(point, value) for point, value in values if value is not None]
    missed = [item for item in present if not meets(row, item[1])]
    if absent:
        text = f"failed at {', '.join(point_text(point) for point in absent)}"
        if missed:
            point, value = worst_of(row, missed)
            text = f"{value_text(value)} at {point_text(point)}, {text}"
        return RangeCell(text, "missed" if missed else "failed",
                         worst_of(row, present) if present else None)
    point, value = worst_of(row, present)
    where = f" ({point_text(point)})" if len(values) > 1 else ""
    return RangeCell(f"{value_text(value)}{where}", "missed" if missed else "met",
                     (point, value))


def range_result(cells):
    results = {cell.result for cell in cells}
    return next(result for result in ("missed", "failed", "met") if result in results)


def range_table(row, runs, currents, corners):
    table = []
    for current in currents:
        cells = [range_cell(runs[current, corner], row) for corner in corners]
        known = [(corner, *cell.worst) for corner, cell in zip(corners, cells) if cell.worst]
        worst = "none"
        if known:
            corner, point, value = max(known, key=lambda item: badness(row, item[2]))
            worst = f"{value_text(value)} at {corner}" + (f", {point_text(point)}" if point else "")
        table.append([f"{current:g}", *[cell.text for cell in cells], worst,
                      range_result(cells)])
    return table


def range_misses(row, runs, currents, corners):
    misses = []
    for current in currents:
        for corner in corners:
            for point, value in range_values(runs[current, corner], row):
                if value is not None and not meets(row, value):
                    misses.append([f"{current:g}", row["name"], corner, point_text(point),
                                   value_text(value), limit_text(row)])
    return misses


def passing(rows, runs, currents, corners):
    return [current for current in currents
            if all(range_cell(runs[current, corner], row).result == "met"
                   for row in rows for corner in corners)]


def spoken(items):
    items = [f"{item:g}" if isinstance(item, float) else str(item) for item in items]
    return " and ".join(items) if len(items) < 3 else f"{', '.join(items[:-1])} and {items[-1]}"


def range_sentence(held, currents):
    if not held:
        return "At none of the currents run do both limits hold at every corner."
    first, last = currents.index(held[0]), currents.index(held[-1])
    if currents[first:last + 1] != held:
        return (f"Both limits hold at every corner at {spoken(held)} uA only, which is no "
                "single range of the currents run.")
    text = f"Both limits hold at every corner from {held[0]:g} to {held[-1]:g} uA."
    outside = [currents[index] for index in (first - 1, last + 1) if 0 <= index < len(currents)]
    if outside:
        text += (f" At {spoken(outside)} uA, the nearest currents run outside that range, a "
                 "limit is missed or a run failed.")
    return text


def shared_points(row, corners, config):
    """Groups of corners that a row's points make the same runs."""
    if not {"vdd", "temp"} <= set(row.get("at", {})):
        return []
    groups = {}
    for corner in config["corner"]:
        if corner["name"] in corners:
            key = tuple(corner.get(part, "typical") for part in ("process", "res", "cap", "hbt"))
            groups.setdefault(key, []).append(corner["name"])
    return [names for names in groups.values() if len(names) > 1]


def reference_range_document(runs, config, currents, corners, date):
    rows = range_rows(config)
    lines = banner("reference_range.rst", "current-source rows over the reference current")
    lines += generated("reference-range", date)
    lines += title("walltowall_cp reference range")
    lines += paragraph(
        "The macro copies its reference IREF, so ICP follows it, and so do the cascode",
        "gate drops and the VDS of the bottom devices. The current-source rows are",
        "signed off at 100 uA only. On",
        f"{date} the sources bench was run with IREF at {spoken(currents)} uA at the",
        f"corners {spoken(corners)}, with {spoken(config['drawn'])} simulated from",
        "their extracted layouts and the other blocks from their schematics, to find",
        "the reference range over which the limits of those rows hold.")

    lines += heading("1 Conditions")
    lines += paragraph(
        f"The bench fixture takes the reference current from the parameter {REFERENCE},",
        "whose default is 100 uA, the current at which every CI bench runs. Each run",
        "here sets it with",
        f"{literal('signoff sim --at')}, which signoff adds to the row's own points, so",
        f"{rows[0]['name']} is taken at every supply and temperature point of its row",
        f"and {rows[1]['name']} at the corner's own supply and temperature. The",
        "sampled row is left out. The corners are listed below.")
    lines += list_table(CORNER_HEADER, corner_rows(config["corner"], corners),
                        [14, 8, 10, 14, 10, 10])

    lines += heading("2 Results")
    for index, row in enumerate(rows, 1):
        name = row["figure"].split(".", 1)[1]
        lines += heading(f"2.{index} {row['name']}", "-")
        points = ("the worst of its points and where it falls" if row.get("at")
                  else "its value at the corner")
        shared = [f"The corners {spoken(names)} share process and passives, so the row's "
                  "points, which set supply and temperature, give them the same values."
                  for names in
                  shared_points(row, corners, config)]
        lines += paragraph(
            f"The table gives {name} ({row.get('unit', '')}) at each corner, {points},",
            f"and the worst over the corners, against the limit of {limit_text(row)}",
            f"{row.get('unit', '')}. A point that was not printed is listed as failed.",
            *shared)
        lines += list_table(["IREF (uA)", *corners, "Worst", "Result"],
                            range_table(row, runs, currents, corners),
                            [8, *[16] * len(corners), 18, 8])

    lines += heading("3 Reference range")
    held = passing(rows, runs, currents, corners)
    lines += paragraph(range_sentence(held, currents))
    misses = [miss for row in rows for miss in range_misses(row, runs, currents, corners)]
    if misses:
        lines += paragraph("Every value outside its limit is listed below.")
        lines += list_table(["IREF (uA)", "Row", "Corner", "Point", "Value", "Limit"],
                            misses, [10, 16, 14, 16, 10, 12])

    lines += heading("4 Runs")
    lines += paragraph("Each run is listed below with its wall time. A run that printed",
                       "an error, or left out a point of a row, is listed as failed.")
    table = []
    for current in currents:
        for corner in corners:
            run = runs[current, corner]
            state = "; ".join(run.failures) or "ran"
            table.append([f"{current:g}", corner, state, f"{run.seconds:.0f}",
                          literal(run.shown())])
    lines += list_table(["IREF (uA)", "Corner", "State", "Wall time (s)", "Command"],
                        table, [8, 10, 24, 8, 50])
    return "\n".join(lines).rstrip() + "\n"

# ------------------------------------------------------------------------------
# Lock of the closed loop
# ------------------------------------------------------------------------------

LOCK_STARTS = {
    "lock_low":  "EN rising, VCP at 0.5 V",
    "lock_high": "EN rising, VCP at VDD-0.2 V",
    "relock":    "EN low for 2 us in lock, then high",
}
LOCK_AGREEMENT_PCT = 20
VCP_AGREEMENT_MV = 10


def figures_of(run):
    return {figure.name: figure.value for figure in (run.output.figures if run.output else [])}


def lock_entry(run, label):
    values = figures_of(run)

    def shown(name, scale=1.0, digits=3):
        return f"{values[name] * scale:.{digits}g}" if name in values else "none"

    if run.failures:
        result = "failed"
    elif values.get("locked") != 1.0:
        result = "not locked"
    else:
        agrees = (abs(values["lock_model_pct"]) <= LOCK_AGREEMENT_PCT
                  and abs(values["vcp_model_mv"]) <= VCP_AGREEMENT_MV)
        result = "locked, model agrees" if agrees else "locked, model differs"
    return [label, run.corner, shown("ready_us"), shown("lock_us"), shown("model_lock_us"),
            shown("lock_model_pct", digits=2), shown("vcp_v", digits=4),
            shown("vcp_model_mv", digits=2), shown("offset_ps", digits=2),
            shown("ripple_mv", digits=2), shown("clk_mhz", digits=5), shown("duty_pct"),
            shown("idd_ma"), shown("largest_error_ns"), result]


LOCK_HEADER = ["Run", "Corner", "RDY (us)", "Lock (us)", "Model (us)", "Lock vs model (%)",
               "VCP (V)", "VCP vs model (mV)", "Offset (ps)", "Ripple (mV pp)", "CLK (MHz)",
               "Duty (%)", "Supply (mA)", "Largest error (ns)", "Result"]


def pll_lock_document(runs, extracted, config, corners, date):
    lines = banner("pll_lock.rst", "lock runs of the closed loop")
    lines += generated("pll-lock", date)
    lines += title("Lock of the 160 MHz main-clock PLL")
    lines += paragraph(
        "pll_top was run on transistors from EN rising with REF at 20 MHz, once with",
        "both filter capacitors at 0.5 V and once at VDD-0.2 V, at each sign-off corner,",
        "and once at typical with EN taken low for 2 us in lock and high again. These",
        "runs hold the macro's schematics with the wires between its blocks. One more",
        "run at typical holds every block of the macro extracted from its layout. All",
        f"were made on {date} by the commands listed in section 4.")
    lines += paragraph(
        "A run is locked from the first REF edge after which every cycle has its phase",
        "error within 1 ns and VCP, sampled at the REF edge, within 5 mV of its value at",
        "the last cycle, for at least 20 cycles to the end of the run. Its length is",
        "counted in REF cycles before it starts: 1 us for RDY, one and a half times the",
        "model's lock time from the same start, and the 20 cycles. Lock times count from",
        "EN rising. Offset, ripple, CLK, duty and supply are taken over the last 10",
        "cycles; the supply holds the macro, the vco and the divider, without the",
        "reference current.")
    lines += paragraph(
        "The model's trajectory starts where RDY releases the detector, with the VCP,",
        "divider phase and next REF edge of the transistor run at that moment, and is",
        "run with the vco table, the pump's block runs and the filter fitted at the",
        f"same corner. It agrees where the lock times differ by at most "
        f"{LOCK_AGREEMENT_PCT} % and",
        f"VCP in lock by at most {VCP_AGREEMENT_MV} mV.")

    lines += heading("1 Corners")
    lines += paragraph("The corners are those of the sign-off configuration.")
    lines += list_table(CORNER_HEADER, corner_rows(config["corner"], corners),
                        [14, 8, 10, 14, 10, 10])

    lines += heading("2 Runs on the macro's schematics")
    lines += paragraph("The runs on the macro's schematics gave the figures below.")
    lines += list_table(LOCK_HEADER, [lock_entry(run, LOCK_STARTS[run.bench]) for run in runs],
                        [12, 8, 5, 5, 5, 5, 5, 5, 5, 5, 6, 5, 5, 5, 10])

    lines += heading("3 Run with the macro extracted")
    lines += paragraph("The run with every block of the macro extracted gave the figures "
                       "below, beside the run on the schematics at the same corner.")
    same = [run for run in runs if run.bench == extracted.bench and run.corner == extracted.corner]
    rows = [lock_entry(extracted, "extracted, " + LOCK_STARTS[extracted.bench])]
    rows += [lock_entry(run, "schematics, " + LOCK_STARTS[run.bench]) for run in same]
    lines += list_table(LOCK_HEADER, rows, [12, 8, 5, 5, 5, 5, 5, 5, 5, 5, 6, 5, 5, 5, 10])

    lines += heading("4 Commands")
    lines += paragraph("Each run is listed with its command, its exit status and its",
                       "wall time; the failures are given as the run reported them.")
    table = []
    for run in [*runs, extracted]:
        failure = "; ".join(run.failures) if run.failures else "none"
        table.append([literal(run.shown()), run.corner, str(run.returncode),
                      f"{run.seconds / 60:.0f} min", failure])
    lines += list_table(["Command", "Corner", "Exit", "Wall time", "Failures"], table,
                        [44, 8, 5, 8, 30])
    return "\n".join(lines).rstrip() + "\n"


def pll_lock_main(options):
    config = load_config(options.config)
    out = Path(options.out)
    runs = [Run(bench, corner,
                sim_command(options.config, bench, corner, out / bench / corner, cores=1),
                out / f"{bench}.{corner}.log")
            for bench in ("lock_low", "lock_high") for corner in options.corners]
    runs.append(Run("relock", "tt",
                    sim_command(options.config, "relock", "tt", out / "relock" / "tt", cores=1),
                    out / "relock.tt.log"))
    extracted = Run("lock_low", "tt",
                    sim_command(options.extracted, "lock_low", "tt", out / "extracted",
                                cores=1),
                    out / "lock_low.tt.extracted.log")
    date = today()
    # the extracted run is by far the longest, so it starts first
    finished = execute_all([extracted, *runs], options.jobs)
    write(options.doc, pll_lock_document(finished[1:], finished[0], config,
                                         options.corners, date))
    return failed(finished)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def today():
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def write(path, text):
    Path(path).write_text(text)
    print(f"wrote {path}")


def failed(runs):
    count = sum(1 for run in runs if run.failures)
    if count:
        print(f"error: {count} runs failed, see the record", file=sys.stderr)
    return 1 if count else 0


def crossings_main(options):
    config = load_config(options.config)
    corners = options.corners or [corner["name"] for corner in config["own_corner"]]
    if not corners:
        raise ParseError(f"{options.config} adds no corner of its own")
    runs = [Run(bench, corner,
                sim_command(options.config, bench, corner, Path(options.out) / bench / corner),
                Path(options.out) / f"{bench}.{corner}.log")
            for corner in corners for bench in options.benches]
    date = today()
    execute_all(runs, options.jobs)
    write(options.doc, crossings_document(runs, config, corners, options.benches, date))
    return failed(runs)


def mismatch_main(options):
    config = load_config(options.config)
    runs = [Run("sources", corner,
                sim_command(options.config, "sources", corner, Path(options.out) / corner),
                Path(options.out) / f"sources.{corner}.log")
            for corner in options.corners]
    date = today()
    execute_all(runs, options.jobs)
    write(options.doc, mismatch_document(runs, config, date))
    return failed(runs)


def pm_sweep_main(options):
    config = load_config(options.config)
    out = Path(options.out)
    fixed_runs = [Run("pm", corner,
                      sim_command(options.config, "pm", corner, out / corner / "bench"),
                      out / f"pm.{corner}.bench.log")
                  for corner in options.corners]
    sweep_runs = [Run("pm", corner,
                      sim_command(options.config, "pm", corner, out / corner / "sweep",
                                  "--at", f"pm_step={options.step:g}"),
                      out / f"pm.{corner}.sweep.log")
                  for corner in options.corners]
    date = today()
    execute_all(fixed_runs + sweep_runs, options.jobs)
    sweeps = {}
    for run in sweep_runs:
        try:
            sweeps[run.corner] = sweep_points(out / run.corner / "sweep", run.corner)
        except DataError as error:
            run.failures.append(f"tables not read: {error}")
            sweeps[run.corner] = []
    write(options.doc, pm_sweep_document(fixed_runs, sweep_runs, sweeps, config,
                                         options.step, date))
    return failed(fixed_runs + sweep_runs)


def reference_range_main(options):
    config = load_config(options.config)
    rows = range_rows(config)
    corners = options.corners or [corner["name"] for corner in config["corner"]]
    out = Path(options.out)
    runs = {}
    for current in options.currents:
        for corner in corners:
            folder = out / f"iref_{current:g}ua"
            runs[current, corner] = Run(
                f"sources at {current:g} uA", corner,
                sim_command(options.config, "sources", corner, folder / corner, "--samples",
                            "0", "--at", f"{REFERENCE}={current:g}u", cores=1),
                folder / f"sources.{corner}.log")
    date = today()
    execute_all(list(runs.values()), options.jobs)

    # A point that a run left out counts as a failure of that run.
    for run in runs.values():
        lost = [f"no {row['figure'].split('.', 1)[1]} at {point_text(point)}"
                for row in rows for point, value in range_values(run, row) if value is None]
        if not run.failures:
            run.failures += lost
    write(options.doc, reference_range_document(runs, config, options.currents, corners, date))
    return failed(list(runs.values()))


def parse(argv):
    parser = argparse.ArgumentParser(prog="doc/records.py",
                                     description="Run benches and write a record.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--doc", required=True, help="document to write")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time")
    commands = parser.add_subparsers(dest="record", required=True)
    crossings = commands.add_parser("crossings")
    crossings.add_argument("--benches", nargs="+", required=True)
    crossings.add_argument("--corners", nargs="*",
                           help="default: the corners that the configuration adds")
    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("--corners", nargs="+", required=True)
    sweep = commands.add_parser("pm-sweep")
    sweep.add_argument("--corners", nargs="+", required=True)
    sweep.add_argument("--step", type=float, default=0.1, help="VCP step in V")
    lock = commands.add_parser("pll-lock")
    lock.add_argument("--corners", nargs="+", required=True)
    lock.add_argument("--extracted", required=True,
                      help="configuration of the run with the macro extracted")
    ranged = commands.add_parser("reference-range")
    ranged.add_argument("--currents", nargs="+", type=float, required=True,
                        help="IREF in uA")
    ranged.add_argument("--corners", nargs="*",
                        help="default: every corner of the configuration")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(argv)
    records = {"crossings": crossings_main, "mismatch": mismatch_main,
               "pm-sweep": pm_sweep_main, "reference-range": reference_range_main,
               "pll-lock": pll_lock_main}
    try:
        return records[options.record](options)
    except (ParseError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
