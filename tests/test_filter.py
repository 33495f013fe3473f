# ------------------------------------------------------------------------------
# test_filter.py : comparison of the drawn and schematic loop filter
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tests.tables import write_table
from walltowall import filter_bench
from walltowall.filter_bench import read_filters, worst_error_pct
from walltowall.model import LoopFilter
from walltowall.waveform import DataError

FREQUENCY = 10.0 ** np.arange(3, 10)
NETWORK = LoopFilter(10e3, 20e-12, 2e-12)


def admittance(network):
    omega = 2 * math.pi * FREQUENCY
    r, c1, c2 = network.resistance, network.integrating, network.ripple
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def write_run(path, extracted, schematic):
    names = ["frequency"]
    columns = [FREQUENCY]
    for side, network in zip(filter_bench.SIDES, (extracted, schematic)):
        names += [f"yre_{side}", f"yim_{side}"]
        columns += [admittance(network).real, admittance(network).imag]
    return write_table(path, names, columns)


# ------------------------------------------------------------------------------
# Worst difference
# ------------------------------------------------------------------------------

def test_known_network_reads_zero(tmp_path):
    extracted, schematic = read_filters(write_run(tmp_path / "filter.dat", NETWORK, NETWORK))
    assert worst_error_pct(extracted, schematic) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, 50.0)])
def test_resistor_off_by_two(tmp_path, scale, expected):
    drawn = LoopFilter(scale * 10e3, 20e-12, 2e-12)
    extracted, schematic = read_filters(write_run(tmp_path / "filter.dat", drawn, NETWORK))
    assert worst_error_pct(extracted, schematic) == pytest.approx(expected, rel=1e-3)


def test_swapped_capacitors_caught():
    swapped = LoopFilter(10e3, 2e-12, 20e-12)
    assert worst_error_pct(swapped, NETWORK) > 3


def test_worst_wherever_it_lies():
    assert worst_error_pct(LoopFilter(10.2e3, 20.1e-12, 2.0e-12), NETWORK) == pytest.approx(2.0)
    assert worst_error_pct(LoopFilter(10.0e3, 20.1e-12, 2.04e-12), NETWORK) == pytest.approx(2.0)
    assert worst_error_pct(LoopFilter(10.1e3, 20.4e-12, 2.0e-12), NETWORK) == pytest.approx(2.0)


def test_unequal_values_in_both_orders_pick_the_same_worst():
    drawn = LoopFilter(10.1e3, 20e-12, 2.06e-12)
    forward = worst_error_pct(drawn, NETWORK)
    backward = worst_error_pct(NETWORK, drawn)
    assert forward == pytest.approx(3.0)
    assert backward == pytest.approx(100 * 0.06 / 2.06)


# ------------------------------------------------------------------------------
# Data file
# ------------------------------------------------------------------------------

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_filters(tmp_path / "filter.dat")


def test_garbled_data_file_fails(tmp_path):
    path = write_run(tmp_path / "filter.dat", NETWORK, NETWORK)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        read_filters(path)


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "filter.dat", NETWORK, NETWORK)
    path.write_text(path.read_text().replace("yim_schematic", "yim_other"))
    with pytest.raises(DataError):
        read_filters(path)


def test_admittance_of_no_filter_fails(tmp_path):
    path = tmp_path / "filter.dat"
    names = ["frequency"] + [f"{part}_{side}" for side in filter_bench.SIDES for part in ("yre", "yim")]
    write_table(path, names, [FREQUENCY] + [np.full(FREQUENCY.size, 1e-4)] * 4)
    with pytest.raises(DataError):
        read_filters(path)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_schematic_copy_is_renamed(tmp_path):
    filter_bench.write_schematic(tmp_path)
    text = (tmp_path / f"{filter_bench.COPY}.spice").read_text()
    assert f".subckt {filter_bench.COPY} " in text
    assert f".ends {filter_bench.COPY}" in text
    assert ".subckt cp_filter " not in text


def test_bench_without_its_corner_exits_non_zero(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert filter_bench.main(["--dir", str(tmp_path)]) != 0
