# ------------------------------------------------------------------------------
# test_routes.py : source-route current error of the drawn core
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from walltowall.figures import route_figures
from walltowall.post import read_routes
from walltowall.waveform import DataError


def sweep(gm_n, gm_p):
    vbn = np.linspace(0.69, 0.71, 5)
    vbp = np.linspace(2.41, 2.39, 5)
    idn = 100e-6 + gm_n * (vbn - 0.70)
    iup = 100e-6 - gm_p * (vbp - 2.40)
    return iup, vbp, idn, vbn


def test_error_is_gm_times_route_difference():
    routes = {"nmos_difference": 1.0, "pmos_difference": 2.0}
    figures = route_figures(*sweep(1.2e-3, 0.5e-3), routes)
    assert figures["gm_over_i_n"] == pytest.approx(12.0, rel=1e-6)
    assert figures["gm_over_i_p"] == pytest.approx(5.0, rel=1e-6)
    assert figures["route_error_pct"] == pytest.approx(0.12, rel=1e-6)


def test_worst_group_is_taken_in_either_order():
    routes = {"nmos_difference": 2.0, "pmos_difference": 1.0}
    assert route_figures(*sweep(0.5e-3, 1.2e-3), routes)["route_error_pct"] == pytest.approx(0.12, rel=1e-6)
    assert route_figures(*sweep(1.2e-3, 0.5e-3), routes)["route_error_pct"] == pytest.approx(0.24, rel=1e-6)


def test_missing_route_fails():
    with pytest.raises(DataError, match="no pmos_difference"):
        route_figures(*sweep(1e-3, 1e-3), {"nmos_difference": 1.0})


def test_gate_that_does_not_move_fails():
    iup, vbp, idn, vbn = sweep(1e-3, 1e-3)
    with pytest.raises(DataError, match="does not move"):
        route_figures(iup, vbp, idn, np.full_like(vbn, 0.7), {"nmos_difference": 1, "pmos_difference": 1})


def test_route_table_is_read(tmp_path):
    path = tmp_path / "routes.txt"
    path.write_text("nmos_replica = 0.9131\nnmos_difference = 0.1424\n")
    assert read_routes(path) == {"nmos_replica": 0.9131, "nmos_difference": 0.1424}


@pytest.mark.parametrize("text", ["nmos_difference 0.14\n", "nmos_difference = low\n", " = 0.1\n"])
def test_garbled_route_table_fails(tmp_path, text):
    path = tmp_path / "routes.txt"
    path.write_text(text)
    with pytest.raises(DataError, match="not name = value"):
        read_routes(path)


def test_missing_route_table_fails(tmp_path):
    with pytest.raises(DataError, match="make layout"):
        read_routes(tmp_path / "routes.txt")
