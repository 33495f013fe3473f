# ------------------------------------------------------------------------------
# test_records.py : reading signoff sim output for the records
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from doc.records import (ParseError, Run, folder_point, judge_run, least_by_vcp, least_text,
                         meets, parse_output, range_cell, range_sentence)
from walltowall.waveform import DataError

SOURCES = """\
sources ss_cold temp=125 vdd=3.6: mismatch_pct=1.1821, deviation_pct=0.66508, mid_mismatch_pct=0.50984
sources ss_cold: mismatch_pct=0.48665, deviation_pct=0.30206, mid_mismatch_pct=-0.15669
sources ss_cold mismatch: mismatch_pct=0.33993..2.0668(sigma 0.475), mid_mismatch_pct=-1.4881..1.7405(sigma 0.76)
row mismatch_sys, met on the schematic: 1.1821 % (at most 2) at ss_cold temp=125 vdd=3.6; 4 values from 0.48665 to 1.1821
row mismatch_random, met on the schematic: 2.403452 % (at least -6, at most 6) at ss_cold, 3sigma of 30 samples; 2 values from -2.1573 to 2.4035
Not a sign-off. Schematic of cp_bias, cp_core, cp_buffer; runs in build/crossings/sources/ss_cold/spec
"""


def test_known_output_is_read():
    output = parse_output(SOURCES)
    assert [(figure.point, figure.name, figure.value) for figure in output.figures[:4]] == [
        ("temp=125 vdd=3.6", "mismatch_pct", 1.1821),
        ("temp=125 vdd=3.6", "deviation_pct", 0.66508),
        ("temp=125 vdd=3.6", "mid_mismatch_pct", 0.50984),
        ("", "mismatch_pct", 0.48665),
    ]
    assert output.figures[5].value == -0.15669
    spread = output.spreads[1]
    assert (spread.name, spread.least, spread.greatest, spread.sigma) == \
        ("mid_mismatch_pct", -1.4881, 1.7405, 0.76)
    random = output.rows[1]
    assert (random.row, random.value, random.unit, random.values) == \
        ("mismatch_random", 2.403452, "%", (-2.1573, 2.4035))
    assert not output.failures


@pytest.mark.parametrize("line", [
    "pm tt: worst_deg=67.6.43, ugf_min_mhz=52.792",
    "pm tt: worst_deg=, ugf_min_mhz=52.792",
    "pm tt: worst_deg=nan",
    "sources tt mismatch: mid_mismatch_pct=-1.4881..(sigma 0.76)",
    "pm tt worst_deg 67.643",
])
def test_garbled_line_fails(line):
    with pytest.raises(ParseError):
        parse_output(line)


def test_error_message_is_a_failure_not_a_figure():
    output = parse_output("pm slow_cold pm_step=0.1: the post of bench pm exited with 1: "
                          "error: pm_17_1.dat: loop gain starts below 1\n")
    assert not output.figures
    assert output.failures == ["pm slow_cold pm_step=0.1: the post of bench pm exited with 1: "
                               "error: pm_17_1.dat: loop gain starts below 1"]


def test_run_without_figure_fails_even_with_exit_zero():
    run = Run("nofig", "tt", ["signoff"], None, returncode=0,
              text="nofig tt: no line 'name = number' was printed\n")
    assert judge_run(run).failures == ["nofig tt: no line 'name = number' was printed"]
    run = Run("pm", "tt", ["signoff"], None, returncode=0, text="")
    assert judge_run(run).failures == ["no figure was printed"]


def test_missed_row_is_no_failure_but_a_crash_is():
    text = ("pm tt: worst_deg=50.1\n"
            "row buffer_pm, missed on the schematic: 50.1 deg (at least 55) at tt\n")
    assert judge_run(Run("pm", "tt", [], None, returncode=1, text=text)).failures == []
    crashed = judge_run(Run("pm", "tt", [], None, returncode=1, text="pm tt: worst_deg=60\n"))
    assert crashed.failures == ["signoff sim exited with 1"]


def test_limits_in_both_directions():
    row = {"min": -6, "max": 6}
    assert meets(row, 5.9) and meets(row, -5.9)
    assert not meets(row, 6.1) and not meets(row, -6.1)
    assert meets({"min": 55}, 63.5) and not meets({"min": 55}, 27.5)
    assert not meets({"max": 15}, float("nan"))


def test_least_margin_a_point_in_either_order():
    points = [(1.7, 0, 63.5, "", "125 C, 3.0 V"), (1.7, 3, 64.1, "", "-40 C, 3.0 V"),
              (1.8, 1, 70.0, "", "125 C, 3.6 V"), (1.8, 2, 69.0, "", "-40 C, 3.6 V")]
    for ordered in (points, points[::-1]):
        assert least_by_vcp(ordered) == {1700: (63.5, "idle, 125 C, 3.0 V"),
                                         1800: (69.0, "DN to VCP, -40 C, 3.6 V")}
    failed = points + [(1.7, 1, None, "loop gain starts below 1", "-40 C, 3.6 V")]
    for ordered in (failed, failed[::-1]):
        assert least_by_vcp(ordered)[1700] == \
            (None, "UP to VCP, -40 C, 3.6 V: loop gain starts below 1")


PM_POINTS = [
    "pm fast temp=-40 vdd=3.0: worst_deg=64.1, ugf_min_mhz=53.5, worst_vcp_v=1.7, worst_state=1",
    "pm fast temp=125 vdd=3.0: worst_deg=58.7, ugf_min_mhz=47.6, worst_vcp_v=1.7, worst_state=1",
    "pm fast temp=125 vdd=3.6: worst_deg=58.9, ugf_min_mhz=49.0, worst_vcp_v=2.3, worst_state=2",
    "pm fast temp=-40 vdd=3.6: worst_deg=64.3, ugf_min_mhz=54.8, worst_vcp_v=2.3, worst_state=0",
]


def judged(bench, lines, returncode=0):
    """One run at fast of the printed lines, judged."""
    return judge_run(Run(bench, "fast", [], None, returncode=returncode,
                         text="\n".join(lines)))


def pm_run(lines):
    return judged("pm", lines)


def test_least_margin_of_a_run_over_its_points_in_either_order():
    for lines in (PM_POINTS, PM_POINTS[::-1]):
        assert least_text(pm_run(lines)) == (58.7, 1.7, "UP to VCP", "125 C, 3.0 V")


def test_least_margin_of_a_run_with_a_point_short_of_figures_is_none():
    short = PM_POINTS[:1] + ["pm fast temp=125 vdd=3.0: worst_deg=58.7, ugf_min_mhz=47.6"]
    assert least_text(pm_run(short)) is None
    assert least_text(pm_run([])) is None


def test_point_of_a_run_folder():
    assert folder_point(Path("build/x/spec/pm/fast_temp_125_vdd_3.0"), "fast") == \
        {"temp": 125.0, "vdd": 3.0}
    assert folder_point(Path("spec/pm/slow_cold_pm_step_0.1_temp_-40.0_vdd_3.6"),
                        "slow_cold") == {"temp": -40.0, "vdd": 3.6}
    assert folder_point(Path("spec/pm/tt"), "tt") == {}
    for name, corner in (("fast_temp_125", "fast"), ("tt_temp_125_vdd_3.0", "fast"),
                         ("fast_temp_hot_vdd_3.0", "fast")):
        with pytest.raises(DataError):
            folder_point(Path("spec/pm") / name, corner)


MISMATCH_ROW = {"name": "mismatch_sys", "figure": "sources.mismatch_pct", "max": 2,
                "at": {"vdd": [3.0, 3.6], "temp": [-40, 125]}}
DEVIATION_ROW = {"name": "icp_deviation", "figure": "sources.deviation_pct", "max": 3}
RANGE_POINTS = [
    "sources fast iref_dc=50u temp=-40 vdd=3.0: mismatch_pct=0.9, deviation_pct=0.4",
    "sources fast iref_dc=50u temp=-40 vdd=3.6: mismatch_pct=1.2, deviation_pct=0.9",
    "sources fast iref_dc=50u temp=125 vdd=3.0: mismatch_pct=2.3, deviation_pct=0.8",
    "sources fast iref_dc=50u temp=125 vdd=3.6: mismatch_pct=2.7, deviation_pct=1.1",
    "sources fast iref_dc=50u: mismatch_pct=1.5, deviation_pct=1.0",
]


def range_run(lines):
    return judged("sources", lines, returncode=1)


def test_range_worst_point_in_either_order():
    for lines in (RANGE_POINTS, RANGE_POINTS[::-1]):
        cell = range_cell(range_run(lines), MISMATCH_ROW)
        assert (cell.text, cell.result) == ("2.7 (125 C, 3.6 V)", "missed")
        deviation = range_cell(range_run(lines), DEVIATION_ROW)
        assert (deviation.text, deviation.result) == ("1", "met")


def test_range_point_left_out_or_broken_is_failed():
    cell = range_cell(range_run(RANGE_POINTS[:1] + RANGE_POINTS[2:]), MISMATCH_ROW)
    assert cell.result == "missed" and cell.text.endswith("failed at -40 C, 3.6 V")
    broken = RANGE_POINTS[:3] + ["sources fast iref_dc=50u temp=125 vdd=3.6: ngspice: "
                                 "timestep too small"] + RANGE_POINTS[4:]
    run = range_run(broken)
    assert run.failures and range_cell(run, MISMATCH_ROW).text == \
        "2.3 at 125 C, 3.0 V, failed at 125 C, 3.6 V"
    assert range_cell(range_run(RANGE_POINTS[:4]), DEVIATION_ROW).result == "failed"


def test_range_sentence():
    currents = [50.0, 80.0, 100.0, 120.0, 150.0]
    assert range_sentence([80.0, 100.0, 120.0], currents).startswith(
        "Both limits hold at every corner from 80 to 120 uA. At 50 and 150 uA")
    assert "no single range" in range_sentence([50.0, 100.0], currents)
    assert range_sentence([], currents).startswith("At none")
