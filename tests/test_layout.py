# ------------------------------------------------------------------------------
# test_layout.py : route resistance and the device table of cp_core
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import cp_core  # noqa: E402
import routes  # noqa: E402


# ------------------------------------------------------------------------------
# Resistance arithmetic
# ------------------------------------------------------------------------------

def test_rectangle_is_sheet_times_squares():
    assert routes.rectangle("Metal2", 10.0, 1.0) == pytest.approx(1.03)
    assert routes.rectangle("Metal3", 2.0, 4.0) == pytest.approx(0.0515)


def test_known_strap():
    # 10 contacts 2.2, 20 Via1 1.0, a third of 9 um at 0.3 um 1.03,
    # 3 um on to the track 1.03, 5 Via2 4.0
    assert routes.strap(10, 20, 9.0, 0.3, 3.0, 5) == pytest.approx(9.26)


def test_parallel_either_order():
    assert routes.parallel(1.0, 3.0) == pytest.approx(0.75)
    assert routes.parallel(3.0, 1.0) == pytest.approx(0.75)
    assert routes.parallel(2.0, 2.0, 2.0, 2.0) == pytest.approx(0.5)


def test_difference_either_order():
    assert routes.largest_difference([0.80, 0.95, 0.85]) == pytest.approx(0.15)
    assert routes.largest_difference([0.95, 0.85, 0.80]) == pytest.approx(0.15)


@pytest.mark.parametrize("call", [
    lambda: routes.parallel(),
    lambda: routes.parallel(1.0, 0.0),
    lambda: routes.rectangle("Metal2", 1.0, 0.0),
    lambda: routes.cuts("Via1", 0),
    lambda: routes.largest_difference([1.0]),
])
def test_bad_values_fail(call):
    with pytest.raises(ValueError):
        call()


# ------------------------------------------------------------------------------
# Device table against the schematic
# ------------------------------------------------------------------------------

def test_table_matches_schematic():
    cp_core.check_table(ROOT / "spice/cp_core.spice")


def edited(tmp_path, old, new):
    text = (ROOT / "spice/cp_core.spice").read_text()
    assert old in text
    changed = tmp_path / "cp_core.spice"
    changed.write_text(text.replace(old, new))
    return changed


def test_changed_size_fails(tmp_path):
    changed = edited(tmp_path, "XNRC   VBN    VBNC  nrs  VSS  sg13_hv_nmos w=80u  l=1u",
                     "XNRC   VBN    VBNC  nrs  VSS  sg13_hv_nmos w=80u  l=1.2u")
    with pytest.raises(SystemExit, match="XNRC"):
        cp_core.check_table(changed)


def test_resistor_is_read():
    devices = cp_core.schematic_devices(ROOT / "spice/cp_core.spice")
    assert devices["XNCR"] == ("VBP", "ncd", "VSS", "rppd", 1.0, 34.0, 0)


def test_bent_resistor_fails(tmp_path):
    changed = edited(tmp_path, "rppd         w=1u   l=34u", "rppd         w=1u   l=17u  b=1")
    with pytest.raises(SystemExit, match="XNCR"):
        cp_core.check_table(changed)


@pytest.mark.parametrize("old, new, message", [
    ("rppd         w=1u   l=34u", "rhigh        w=1u   l=34u", "model rhigh is not drawn"),
    ("rppd         w=1u   l=34u", "rppd         w=1u   l=34u  m=2", "parameter m is not drawn"),
    ("XNCR   VBP    ncd   VSS ", "XNCR   VBP    ncd   VSS   VSS ", "4 nodes, not 3"),
    ("XNCS   ncs    VDD   ncb  VSS ", "XNCS   ncs    VDD   ncb ", "3 nodes, not 4"),
])
def test_unreadable_device_fails(tmp_path, old, new, message):
    with pytest.raises(SystemExit, match=message):
        cp_core.check_table(edited(tmp_path, old, new))


def test_garbled_line_fails(tmp_path):
    garbled = tmp_path / "cp_core.spice"
    garbled.write_text("XNRB1  nrb  VBN  VSS  VSS  sg13_hv_nmos w=40u l=2u\n")
    with pytest.raises(SystemExit, match="cannot read XNRB1"):
        cp_core.check_table(garbled)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cp_core.check_table(tmp_path / "none.spice")
