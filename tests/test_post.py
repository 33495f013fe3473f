# ------------------------------------------------------------------------------
# test_post.py : command line over testbench files
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.tables import write_table
from walltowall.post import main

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d\.\d+e[+-]\d+)$")


def figures_of(text):
    found = [FIGURE.match(line) for line in text.splitlines()]
    return {match[1]: float(match[2]) for match in found if match}


def run_command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "walltowall.post", *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def write_sources(folder):
    vcp = np.linspace(2.8, 0.5, 24)
    iup = 101e-6 + 4e-6 * (vcp - 1.65) / 1.15
    idn = np.full_like(vcp, 99e-6)
    return write_table(folder / "sources.dat", ["v-sweep", "iup", "idn"], [vcp, iup, idn])


def write_pulse_run(path, charge, cycles=8, extra=()):
    """REF at 10 MHz and one 4 ns icp pulse of the given charge a cycle."""
    # Counted in 0.5 ns samples, 200 to a period, to keep the pulse area exact
    sample = np.arange(200 * cycles + 40)
    time = 0.5e-9 * sample
    phase = (sample - 100) % 200
    started = sample >= 100
    ref = np.where(started & (phase < 100), 3.3, 0.0)
    icp = np.where(started & (phase >= 20) & (phase < 28), charge / 4e-9, 0.0)
    columns = {"time": time, "ref": ref, "icp": icp}
    columns.update({name: build(time, icp) for name, build in extra})
    write_table(path, list(columns), list(columns.values()))


def write_supply(folder, start=1.65, names=("time", "ref", "idd", "vcp", "nz", "vset")):
    """REF at 20 MHz, 1 mA of supply current, filter settling from start to 1.65 V."""
    time = np.arange(0, 430e-9 + 0.25e-9, 0.5e-9)
    ref = np.where((time >= 30e-9) & ((time - 30e-9) % 50e-9 < 25e-9), 3.3, 0.0)
    idd = np.full_like(time, 1e-3)
    vcp = 1.65 + (start - 1.65) * np.exp(-time / 50e-9)
    vset = np.full_like(time, 1.65)
    return write_table(folder / "supply.dat", list(names), [time, ref, idd, vcp, vcp, vset])


def write_powerup(folder, name, leak, nz=0.5,
                  names=("time", "vdd", "ref", "vcp", "ivcp", "idd", "nz", "vset")):
    """1 us ramp, REF at 20 MHz from 30 ns, VCP held at 0.5 V, leak at VCP, 5 uA of
    supply, the filter node at nz after its first 1 ns."""
    # Counted in 0.5 ns samples, 100 to a period
    sample = np.arange(7260)
    time = 0.5e-9 * sample
    vdd = np.minimum(time / 1e-6, 1.0) * 3.3
    phase = (sample - 60) % 100
    ref = np.where((sample >= 60) & (phase < 50), vdd, 0.0)
    filter_node = np.where(time < 1e-9, 0.5, nz)
    columns = [time, vdd, ref, np.full_like(time, 0.5), np.full_like(time, leak),
               np.full_like(time, 5e-6), filter_node, np.full_like(time, 0.5)]
    return write_table(folder / f"{name}.dat", list(names), columns)


# ------------------------------------------------------------------------------
# Normal runs
# ------------------------------------------------------------------------------

def test_sources_command_prints_figures(tmp_path):
    write_sources(tmp_path)
    result = run_command("sources", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"mismatch_pct", "deviation_pct", "mid_mismatch_pct"}
    assert figures["mismatch_pct"] == pytest.approx(6.0, rel=1e-4)
    assert figures["mid_mismatch_pct"] == pytest.approx(2.0, rel=1e-4)


def test_folder_from_environment(tmp_path):
    write_sources(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_command("sources", env=env)
    assert result.returncode == 0, result.stderr
    assert "mismatch_pct" in figures_of(result.stdout)


def test_qnet_reads_current_through_oversized_filter(tmp_path, capsys):
    # 20 pF + 2 pF at 1.1x nominal: the filter voltage times nominal
    # capacitance would read 91 fC a cycle.
    def vcp(time, icp):
        steps = np.concatenate(([0], np.cumsum(icp[1:] * np.diff(time))))
        return 1.65 + steps / (1.1 * 22e-12)

    write_pulse_run(tmp_path / "qnet_mid.dat", 100e-15, extra=[("vcp", vcp)])
    write_pulse_run(tmp_path / "qnet_low.dat", -20e-15)
    assert main(["qnet", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out) == {"worst_fc": pytest.approx(100, rel=1e-3)}


def test_supply_started_where_set(tmp_path, capsys):
    write_supply(tmp_path)
    assert main(["supply", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out) == {"idd_ma": pytest.approx(1.0)}


def test_powerup_command_prints_figures(tmp_path):
    write_powerup(tmp_path, "powerup_low", -2e-9)
    write_powerup(tmp_path, "powerup_high", 1e-9)
    result = run_command("powerup", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"leak_na": pytest.approx(2.0, rel=1e-4),
                                         "idd_ua": pytest.approx(5.0, rel=1e-4)}


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_powerup_missing_file_or_column(tmp_path, capsys):
    assert main(["powerup", "--dir", str(tmp_path)]) != 0
    assert "powerup_*.dat: no such file" in capsys.readouterr().err
    write_powerup(tmp_path, "powerup_low", 0,
                  names=("time", "vdd", "ref", "vcp", "ilow", "idd", "nz", "vset"))
    assert main(["powerup", "--dir", str(tmp_path)]) != 0
    assert "powerup_low.dat: no column 'ivcp'" in capsys.readouterr().err


def test_powerup_filter_that_lost_its_start_fails(tmp_path, capsys):
    write_powerup(tmp_path, "powerup_low", 0, nz=0.0)
    assert main(["powerup", "--dir", str(tmp_path)]) != 0
    assert "powerup_low.dat: nz starts at 0.0000 V" in capsys.readouterr().err


def test_supply_started_at_zero_exits_non_zero(tmp_path):
    write_supply(tmp_path, start=0.0)
    result = run_command("supply", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "supply.dat: vcp starts at 0.0000 V, not at the 1.6500 V set by .ic" in result.stderr
    assert figures_of(result.stdout) == {}


def test_supply_without_start_columns_exits_non_zero(tmp_path, capsys):
    write_supply(tmp_path, names=("time", "ref", "idd", "vcp", "vx", "vset"))
    assert main(["supply", "--dir", str(tmp_path)]) != 0
    assert "supply.dat: no column 'nz'" in capsys.readouterr().err


def test_chain_free_run_checked_for_its_start(tmp_path, capsys):
    # The start is checked before any cycle is read, so FB can stay low.
    def low(time, icp):
        return np.zeros_like(time)

    def set_point(time, icp):
        return np.full_like(time, 1.65)

    def start_at_zero(time, icp):
        return np.where(time < 5e-9, 0.0, 1.65)

    write_pulse_run(tmp_path / "chain_low.dat", 10e-15, extra=[("fb", low)])
    write_pulse_run(tmp_path / "chain_mid.dat", 10e-15,
                    extra=[("fb", low), ("vcp", set_point), ("nz", start_at_zero),
                           ("vset", set_point)])
    write_filter(tmp_path)
    assert main(["chain", "--dir", str(tmp_path)]) != 0
    assert "chain_mid.dat: nz starts at 0.0000 V" in capsys.readouterr().err

    (tmp_path / "chain_mid.dat").unlink()
    assert main(["chain", "--dir", str(tmp_path)]) != 0
    assert "chain_mid.dat: file not found" in capsys.readouterr().err


def write_filter(folder, resistance=10e3, integrating=20e-12, ripple=2e-12):
    """Admittance of the loop filter seen from VCP, as the filter's AC run writes it."""
    frequency = np.logspace(3, 9, 7)
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * ripple + 1j * omega * integrating / (1 + 1j * omega * resistance * integrating)
    write_table(folder / "filter.dat", ["frequency", "yre", "yim"],
                [frequency, admittance.real, admittance.imag])


def test_chain_free_run_charge_from_filter_voltages(tmp_path, capsys):
    # One step of 1 ns: the held run's source carries 100 fC, the free run's filter
    # rises by 100 fC / 22 pF on both nodes. Each run's zero-error cycles carry none.
    period = 50e-9
    time = np.arange(0, 16 * period, 0.1e-9)
    cycle = np.floor(time / period)
    phase = time - cycle * period
    ref = np.where(phase < period / 2, 3.3, 0.0)
    late = np.where(cycle >= 10, 1e-9, 0.0)
    fb = np.where((phase >= late) & (phase < period / 2 + late), 3.3, 0.0)
    pumping = (cycle >= 10) & (phase >= 10e-9) & (phase < 20e-9)
    icp = np.where(pumping, 100e-15 / 10e-9, 0.0)
    moved = np.concatenate(([0.0], np.cumsum(0.5 * (icp[1:] + icp[:-1]) * np.diff(time))))
    vcp = 1.65 + moved / 22e-12
    write_table(tmp_path / "chain_low.dat", ["time", "ref", "fb", "icp"], [time, ref, fb, icp])
    write_table(tmp_path / "chain_mid.dat", ["time", "ref", "fb", "vcp", "nz", "vset"],
                [time, ref, fb, vcp, vcp, np.full_like(time, 1.65)])
    write_filter(tmp_path)
    assert main(["chain", "--dir", str(tmp_path)]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["gain_lo"] == pytest.approx(100, rel=1e-3)
    assert found["gain_hi"] == pytest.approx(100, rel=1e-3)
    assert found["q0_mid_fc"] == pytest.approx(0, abs=1e-6)

    # a filter fitted twice as large reads twice the charge
    write_filter(tmp_path, integrating=40e-12, ripple=4e-12)
    assert main(["chain", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out)["gain_hi"] == pytest.approx(200, rel=1e-3)

    (tmp_path / "filter.dat").unlink()
    assert main(["chain", "--dir", str(tmp_path)]) != 0
    assert "filter.dat: file not found" in capsys.readouterr().err


def test_missing_file_exits_non_zero(tmp_path):
    result = run_command("supply", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert f"{tmp_path / 'supply.dat'}: file not found" in result.stderr
    assert figures_of(result.stdout) == {}


def test_no_matching_files(tmp_path, capsys):
    assert main(["chain", "--dir", str(tmp_path)]) != 0
    assert "chain_*.dat: no such file" in capsys.readouterr().err


def test_missing_column_exits_non_zero(tmp_path, capsys):
    write_pulse_run(tmp_path / "qnet_mid.dat", 10e-15)
    text = (tmp_path / "qnet_mid.dat").read_text()
    (tmp_path / "qnet_mid.dat").write_text(text.replace(" icp ", " iout", 1))
    assert main(["qnet", "--dir", str(tmp_path)]) != 0
    error = capsys.readouterr().err
    assert "qnet_mid.dat: no column 'icp'" in error


def test_garbled_line_exits_non_zero(tmp_path):
    path = write_sources(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:20] + "x" + lines[5][21:]
    path.write_text("\n".join(lines) + "\n")
    result = run_command("sources", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "sources.dat, line 6:" in result.stderr
    assert "is not a number" in result.stderr


def test_no_folder_given(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_command("pm", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_startup_needs_both_files(tmp_path, capsys):
    time = np.linspace(0, 10e-6, 11)
    write_table(tmp_path / "startup_up.dat", ["time", "vdd", "en", "isrc", "vbn"],
                [time] * 5)
    assert main(["startup", "--dir", str(tmp_path)]) != 0
    assert "startup_dn.dat: file not found" in capsys.readouterr().err


def test_startup_current_checked_against_expect(tmp_path, capsys):
    time = np.arange(0, 10e-6 + 1e-9, 5e-9)
    vdd = np.interp(time, [0, 1e-6, 10e-6], [0, 3.3, 3.3])
    en = np.interp(time, [0, 1e-6, 4e-6, 4.005e-6, 6e-6, 6.005e-6, 10e-6],
                   [0, 3.3, 3.3, 0, 0, 3.3, 3.3])
    enabled = np.interp(time - 50e-9, time, en) > 1.65
    isrc = 100e-6 * enabled
    vbn = 0.9 * enabled
    for name in ("startup_up.dat", "startup_dn.dat"):
        write_table(tmp_path / name, ["time", "vdd", "en", "isrc", "vbn"],
                    [time, vdd, en, isrc, vbn])

    assert main(["startup", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["vbn_peak_v"] == pytest.approx(0.9)
    assert figures["off_ua"] == pytest.approx(0)

    assert main(["startup", "--dir", str(tmp_path), "--expect", "150e-6"]) != 0
    error = capsys.readouterr().err
    assert "startup_up.dat: bias current after power-up is 1.0000e-04 A" in error
