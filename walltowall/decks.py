# ------------------------------------------------------------------------------
# decks.py : running plain decks at a sign-off corner from a command bench
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from walltowall.waveform import DataError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DataError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def tran_stop(text, label):
    stops = re.findall(r"^\s*tran\s+\S+\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(stops) != 1:
        raise DataError(f"{label}: expected one tran line, found {len(stops)}")
    return spice_number(stops[0])


def logical_lines(text):
    """Lines of a deck with their '+' continuations joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and len(lines) > 1:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, parameters=None):
    """The deck with the corner's header and cells, its own includes made absolute,
    and its .param line replaced where parameters are given."""
    lines = logical_lines(deck.read_text())
    body = []
    for line in lines[1:]:
        include = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if include:
            line = f".include {(deck.parent / include.group(1)).resolve()}"
        elif parameters and re.match(r"^\s*\.param\s", line, flags=re.IGNORECASE):
            names = re.findall(r"(\w+)\s*=", line)
            if sorted(names) != sorted(parameters):
                raise DataError(f"{deck}: .param line sets {names}, the bench sets "
                                f"{sorted(parameters)}")
            line = ".param " + " ".join(f"{name}={value:.6e}"
                                        for name, value in parameters.items())
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def simulate(source, name, directory, header, netlist, parameters=None):
    """Run the deck source as directory/name.sp and return its log."""
    deck = directory / f"{name}.sp"
    deck.write_text(compose(source, header, netlist, parameters))
    log = directory / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DataError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*error\b|\berror:|timestep too small|simulation\s+aborted", line, re.I)]
    if bad:
        raise DataError(f"{name}: ngspice reported '{bad[0].strip()}' (see {log})")
    return text


def check_end(time, stop, label):
    if time[-1] < stop * (1 - 1e-6):
        raise DataError(f"{label}: transient ended at {time[-1]:.4e} s, before {stop:.4e} s")


class SettingsError(DataError):
    """A command bench started without its corner."""


def corner_settings(directory=None, header=None, netlist=None, vdd=None):
    """Run folder, header, cells and supply, from the arguments or signoff's variables."""
    settings = {
        "dir": directory or os.environ.get("SIGNOFF_DIR"),
        "header": header or os.environ.get("SIGNOFF_HEADER"),
        "netlist": netlist or os.environ.get("SIGNOFF_NETLIST"),
        "vdd": vdd or os.environ.get("SIGNOFF_VDD"),
    }
    missing = [name for name, value in settings.items() if not value]
    if missing:
        raise SettingsError(f"no {', '.join(missing)} given")
    paths = {name: Path(settings[name]).resolve() for name in ("dir", "header", "netlist")}
    for name in ("header", "netlist"):
        if not paths[name].is_file():
            raise DataError(f"{paths[name]}: file not found")
    return paths["dir"], paths["header"], paths["netlist"], float(settings["vdd"])
