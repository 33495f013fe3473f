# ------------------------------------------------------------------------------
# test_records.py : reading signoff sim output for the records
# ------------------------------------------------------------------------------

import pytest

from doc.records import ParseError, Run, judge_run, least_by_vcp, meets, parse_output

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
    points = [(1.7, 0, 63.5, ""), (1.7, 3, 64.1, ""), (1.8, 1, 70.0, ""), (1.8, 2, 69.0, "")]
    for ordered in (points, points[::-1]):
        assert least_by_vcp(ordered) == {1700: (63.5, "idle"), 1800: (69.0, "DN to VCP")}
    failed = points + [(1.7, 1, None, "loop gain starts below 1")]
    for ordered in (failed, failed[::-1]):
        assert least_by_vcp(ordered)[1700] == (None, "UP to VCP: loop gain starts below 1")
