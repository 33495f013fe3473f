# ------------------------------------------------------------------------------
# test_waveform.py : table reader, edges, windows and integration
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from walltowall.waveform import (DataError, cycle_windows, falling_edges, integrate,
                                 read_table, rising_edges)

from tests.tables import write_table

# Verbatim wrdata output of ngspice 45 with wr_singlescale and wr_vecnames.
NGSPICE_TEXT = (
    " time            v(a)            i(V1)           v(in)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 6.05300000e-08  3.10334487e+00 -2.53041603e-05  0.00000000e+00 \n"
    " 6.06500000e-08  2.31134413e+00 -2.45562909e-05  3.30000000e+00 \n"
)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reads_ngspice_output(tmp_path):
    path = tmp_path / "rc.dat"
    path.write_text(NGSPICE_TEXT)
    time, table = read_table(path, ["v(in)", "i(v1)"])
    assert time == pytest.approx([0, 60.53e-9, 60.65e-9])
    assert table["v(in)"] == pytest.approx([0, 0, 3.3])
    assert table["i(v1)"][1] == pytest.approx(-25.3041603e-6)


def test_writer_round_trip(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "x"], [[0, 1e-9, 2e-9], [1.5, -2, 3]])
    time, table = read_table(path, ["x"])
    assert table["x"] == pytest.approx([1.5, -2, 3])


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="nothere.dat: file not found"):
        read_table(tmp_path / "nothere.dat", ["x"])


def test_missing_column(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "x"], [[0, 1], [0, 1]])
    with pytest.raises(DataError, match=r"a\.dat: no column 'icp'"):
        read_table(path, ["icp"])


def test_garbled_line(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(NGSPICE_TEXT.replace("2.31134413e+00", "2.311#4413e+00"))
    with pytest.raises(DataError, match=r"a\.dat, line 4: '2\.311#4413e\+00' is not a number"):
        read_table(path, ["v(a)"])


def test_short_row(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(NGSPICE_TEXT.rsplit("3.30000000e+00", 1)[0] + "\n")
    with pytest.raises(DataError, match=r"a\.dat, line 4: expected 4 fields, found 3"):
        read_table(path, ["v(a)"])


def test_empty_tables(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    header_only = tmp_path / "header.dat"
    header_only.write_text(NGSPICE_TEXT.splitlines()[0] + "\n")
    with pytest.raises(DataError, match="empty.dat: empty file"):
        read_table(empty, [])
    with pytest.raises(DataError, match="header.dat: table has 0 data rows"):
        read_table(header_only, [])


def test_time_must_increase_strictly(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "x"], [[0, 1, 1, 2], [0, 0, 0, 0]])
    with pytest.raises(DataError, match="a.dat: scale 'time' does not increase strictly"):
        read_table(path, ["x"])


def test_sweep_in_either_direction(tmp_path):
    down = write_table(tmp_path / "down.dat", ["v-sweep", "x"], [[3, 2, 1], [0, 1, 2]])
    assert read_table(down, ["x"])[0] == pytest.approx([3, 2, 1])
    zigzag = write_table(tmp_path / "zig.dat", ["v-sweep", "x"], [[1, 3, 2], [0, 1, 2]])
    with pytest.raises(DataError, match="zig.dat: sweep 'v-sweep' is not monotonic"):
        read_table(zigzag, ["x"])


def test_complex_column_is_refused(tmp_path):
    path = write_table(tmp_path / "ac.dat", ["frequency", "v(a)", "v(a)"],
                       [[1, 10], [1, 0.5], [0, -0.5]])
    with pytest.raises(DataError, match="ac.dat: column 'v\\(a\\)' appears 2 times"):
        read_table(path, ["v(a)"])


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def trapezoid_clock():
    # 0.2 V to 3.0 V, 10 ns period, rising at 2, 12, 22 ns and falling at 6, 16, 26 ns
    corners = [(0, 0.2)]
    for rise in (2e-9, 12e-9, 22e-9):
        fall = rise + 4e-9
        corners += [(rise - 0.25e-9, 0.2), (rise + 0.25e-9, 3.0),
                    (fall - 0.25e-9, 3.0), (fall + 0.25e-9, 0.2)]
    corners.append((30e-9, 0.2))
    time = np.linspace(0, 30e-9, 601)
    return time, np.interp(time, *zip(*corners))


def test_rising_and_falling_edges():
    time, clock = trapezoid_clock()
    assert rising_edges(time, clock) == pytest.approx([2e-9, 12e-9, 22e-9], abs=1e-15)
    assert falling_edges(time, clock) == pytest.approx([6e-9, 16e-9, 26e-9], abs=1e-15)


def test_edge_is_interpolated_between_samples():
    time = np.array([0, 1, 2, 3.0])
    level = np.array([0, 0, 4, 4.0])
    assert rising_edges(time, level) == pytest.approx([1.5])


def test_cycle_windows_lie_inside_data():
    time, clock = trapezoid_clock()
    windows = cycle_windows(time, clock)
    # The 2 ns edge has no whole window before it.
    assert [edge for edge, _, _ in windows] == pytest.approx([12e-9, 22e-9])
    assert windows[0][1:] == pytest.approx((7e-9, 17e-9))


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_integral_interpolates_end_points():
    time = np.array([0, 1, 2, 3, 4.0])
    ramp = 2 * time
    assert integrate(time, ramp, 0.5, 2.5) == pytest.approx(2.5**2 - 0.5**2)
    assert integrate(time, np.ones(5), 0.25, 0.75) == pytest.approx(0.5)
    assert integrate(time, -ramp, 1, 3) == pytest.approx(-8)
