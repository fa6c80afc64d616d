# ==============================================================================
# test_crossings.py  judgement of the crossing runs
# ==============================================================================
from pathlib import Path

import pytest

from mazurka import crossings
from mazurka.crossings import Case, Crossing, CrossingError, Outcome, Row

CASES = Path(__file__).parent / "cases"

DIV16    = Case("div16", "ilcm", "div16")
RING_TOP = Case("ring (stages)", "ring", "ring_top")
BUFFER   = Case("lvlshift, outbuf", "ilcm", "buffer")
POLSENSE = Case("polsense", "ilcm", "polsense")

ROWS = [
    Row("div16_ratio", "div16.div_ratio", 16, 16),
    Row("ring_top", "ring_top.freq_mhz", 721, None, "MHz"),
    Row("duty_low", "buffer.duty_min_pct", 45, None, "%"),
    Row("duty_high", "buffer.duty_max_pct", None, 55, "%"),
    Row("polarity_right", "polsense.right", 1, None),
    Row("polarity_wrong", "polsense.wrong", None, 0),
    Row("polarity_margin", "polsense.margin_ps", 100, None, "ps"),
]


def case_text(name):
    return (CASES / f"crossings_{name}.txt").read_text()


# ------------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------------

def test_met_run_gives_figures_verdict_and_netlist():
    outcome = crossings.parse_output(case_text("div16_met"), "div16", "ss_cold")
    assert outcome.figures["div_ratio"] == [16.0]
    assert outcome.figures["tq2"] == pytest.approx([2.175e-08, 5.8437e-08])
    assert outcome.figures["iavg"] == [pytest.approx(-4.0058e-05)]
    assert outcome.verdicts["div16_ratio"][:2] == ("met", 16.0)
    assert outcome.netlist == "schematic"
    assert outcome.folder == "build/crossings/runs/ss_cold/div16/spec"
    assert not outcome.fault


def test_extracted_ring_is_named():
    outcome = crossings.parse_output(case_text("ring_top_met"), "ring_top", "ss_cold", holds_ring=True)
    assert outcome.netlist == "extracted ring"
    assert outcome.figures["freq_mhz"] == [1234.7]
    assert crossings.netlist_of("Schematic of refbuf, pulsegen, bandbank", True) == "extracted ring"
    assert crossings.netlist_of("Schematic of refbuf, ring, bandbank", True) == "schematic"
    assert crossings.netlist_of("Schematic of div16", False) == "schematic"


def test_summary_of_another_corner_is_not_taken():
    with pytest.raises(CrossingError, match="0 summary lines"):
        crossings.parse_output(case_text("div16_met"), "div16", "ff_hot_low")


def test_garbled_row_line_fails():
    text = case_text("div16_met").replace("row div16_ratio, met on the schematic:", "row div16_ratio met")
    with pytest.raises(CrossingError, match="unreadable row line"):
        crossings.parse_output(text, "div16", "ss_cold")


def test_missing_closing_line_fails():
    text = "\n".join(line for line in case_text("div16_met").splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(CrossingError, match="no closing line"):
        crossings.parse_output(text, "div16", "ss_cold")


def test_truncated_summary_keeps_its_figures():
    figures = crossings.parse_figures("a=1, b=2..3, c=none and 4 more")
    assert figures == {"a": [1.0], "b": [2.0, 3.0], "c": None}


def test_fault_line_is_no_figures():
    assert crossings.parse_figures("ngspice: timestep too small; see run.log") is None


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def test_miss_on_each_side_of_a_window():
    row = Row("duty", "buffer.duty_pct", 45, 55, "%")
    assert crossings.judge(row, [44.9]) == "missed"
    assert crossings.judge(row, [55.1]) == "missed"
    assert crossings.judge(row, [45.0]) == "met"
    assert crossings.judge(row, [50.0]) == "met"


def test_worst_value_is_found_in_either_order():
    row = Row("margin", "polsense.margin_ps", 100, None, "ps")
    assert crossings.judge(row, [240.0, 62.5]) == "missed"
    assert crossings.judge(row, [62.5, 240.0]) == "missed"
    assert crossings.judge(row, [240.0, 120.0]) == "met"
    assert crossings.judge(row, [120.0, 240.0]) == "met"


def test_missing_or_broken_figure_is_an_error():
    row = Row("ratio", "div16.div_ratio", 16, 16)
    assert crossings.judge(row, []) == "error"
    assert crossings.judge(row, [None]) == "error"
    assert crossings.judge(row, [float("nan")]) == "error"


def test_signoff_verdict_is_kept():
    outcome = crossings.parse_output(case_text("polsense_missed"), "polsense", "ss_cold")
    lines = {line.figure: line for line in crossings.judge_case(POLSENSE, ROWS, outcome)}
    assert lines["right"].status == "met"
    assert lines["wrong"].status == "missed"
    assert lines["margin_ps"].status == "missed"
    assert lines["margin_ps"].value == "62.5 to 240.1"
    assert lines["margin_ps"].limit == "at least 100 ps"


def test_verdict_against_its_own_limit_is_an_error():
    text = case_text("div16_met").replace("met on the schematic: 16 (", "met on the schematic: 15 (")
    outcome = crossings.parse_output(text, "div16", "ss_cold")
    [line] = crossings.judge_case(DIV16, ROWS, outcome)
    assert line.status == "error"
    assert "signoff says met" in line.note


def test_rows_without_verdict_are_judged_here():
    outcome = crossings.parse_output(case_text("buffer_nominal"), "buffer", "ff_hot_low", holds_ring=True)
    lines = {line.figure: line for line in crossings.judge_case(BUFFER, ROWS, outcome)}
    assert lines["duty_min_pct"].status == "missed"
    assert lines["duty_min_pct"].value == "44.2"
    assert lines["duty_max_pct"].status == "met"


def test_row_figure_left_out_is_an_error():
    text = case_text("buffer_nominal").replace("duty_max_pct=49.75, ", "")
    outcome = crossings.parse_output(text, "buffer", "ff_hot_low")
    lines = {line.figure: line for line in crossings.judge_case(BUFFER, ROWS, outcome)}
    assert lines["duty_max_pct"].status == "error"
    assert lines["duty_max_pct"].note == "figure not printed"


def test_failed_run_is_an_error():
    outcome = crossings.parse_output(case_text("injection_fault"), "injection", "ff_hot_low", holds_ring=True)
    assert outcome.fault.startswith("the measure t_lock found nothing")
    [line] = crossings.judge_case(Case("ring", "ilcm", "injection"), ROWS, outcome)
    assert line.status == "error"


def test_not_measured_row_is_an_error():
    outcome = crossings.parse_output(case_text("injection_fault"), "injection", "ff_hot_low")
    outcome.fault = ""
    rows = [Row("beta_early", "injection.beta_early", 0.2, 0.8)]
    [line] = crossings.judge_case(Case("ring", "ilcm", "injection"), rows, outcome)
    assert line.status == "error"


def test_bench_without_rows_lists_its_figures():
    outcome = Outcome(figures={"pulse_width_ps": [239.62], "ref_to_pulse_ps": [199.0]}, netlist="schematic")
    case = Case("refbuf, pulsegen", "ilcm", "pulse", ("pulse_width_ps", "ref_to_pulse_ps"))
    lines = crossings.judge_case(case, ROWS, outcome)
    assert [(line.figure, line.value, line.status) for line in lines] == [
        ("pulse_width_ps", "239.6", "no row"), ("ref_to_pulse_ps", "199", "no row")]


def test_saved_run_that_never_ended_is_a_fault(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    crossing = Crossing("ss_cold", "ss", 1.71, -40, "high", "")
    assert crossings.read_case(crossing, DIV16).fault == "not run"
    path = crossings.output_path(crossing, DIV16)
    path.parent.mkdir(parents=True)
    path.write_text(case_text("div16_met").replace("exit 0, 33 s", "exit 2, 1 s"))
    assert "exit 2" in crossings.read_case(crossing, DIV16).fault


# ------------------------------------------------------------------------------
# Configuration and rows
# ------------------------------------------------------------------------------

def test_private_configuration_has_own_name_and_corners():
    text = 'include = "signoff/ilcm.limits.toml"\nname    = "ilcm"\n'
    written = crossings.private_config(text, "ilcm")
    assert 'name    = "ilcm-crossings"' in written
    assert written.count("[[corner]]") == 5
    assert 'name    = "ff_hot_low"\nprocess = "ff"\nvdd     = 1.71\ntemp    = 125\nres     = "low"' in written
    assert 'name    = "ff_hot"\nprocess = "ff"\nvdd     = 1.89\ntemp    = 125\nres     = "low"' in written


def test_configuration_without_its_name_fails():
    with pytest.raises(CrossingError):
        crossings.private_config('name = "other"\n', "ilcm")


def test_rows_come_from_the_included_limits():
    rows = {row.name: row for row in crossings.load_rows(crossings.ROOT / "signoff/ilcm.toml")}
    assert rows["bands_high"].min == 721 and rows["bands_high"].bench == "bands"
    assert rows["polarity_wrong"].max == 0
    ring = {row.name: row for row in crossings.load_rows(crossings.ROOT / "signoff/ring.toml")}
    assert ring["ring_top"].min == 721


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def three_cases():
    """A crossing with a met, a missed and a failed bench, judged."""
    crossing = Crossing("ss_cold", "ss", 1.71, -40, "high", "slow and cold")
    met = crossings.parse_output(case_text("div16_met"), "div16", "ss_cold")
    missed = crossings.parse_output(case_text("polsense_missed"), "polsense", "ss_cold")
    failed = Outcome(fault="not run")
    injection = Case("ring", "ilcm", "injection")
    results = {
        ("ss_cold", "div16"): (met, crossings.judge_case(DIV16, ROWS, met)),
        ("ss_cold", "polsense"): (missed, crossings.judge_case(POLSENSE, ROWS, missed)),
        ("ss_cold", "injection"): (failed, crossings.judge_case(injection, ROWS, failed)),
    }
    return crossing, [DIV16, POLSENSE, injection], results


def test_document_lists_every_miss_and_error():
    crossing, cases, results = three_cases()
    text = crossings.document(results, [crossing], cases)
    misses = text.split("4. Misses and errors")[1].split("5. Mends")[0]
    assert "div16_ratio" not in misses
    assert misses.count("   * - ss_cold") == 3
    assert "polarity_margin" in misses and "polarity_wrong" in misses and "not run" in misses
    assert text.startswith(".. Generated by python3 -m mazurka.crossings")


def test_written_rows_are_read_back_unchanged():
    crossing, cases, results = three_cases()
    text = crossings.document(results, [crossing], cases)
    back = crossings.carried_rows(text)
    assert sorted(back) == sorted(results)
    for key, (outcome, lines) in results.items():
        assert back[key][1] == lines
        assert back[key][0].netlist == outcome.netlist and back[key][0].carried
    again = crossings.document(back, [crossing], cases)
    assert "from the previous version of this document" in again
    assert again.replace(again.split("with the configuration of section 2")[1].split(".. list-table::")[0], "") == \
        text.replace(text.split("with the configuration of section 2")[1].split(".. list-table::")[0], "")


@pytest.mark.parametrize("damage", ["cells", "verdict"])
def test_garbled_written_rows_fail(damage):
    crossing = Crossing("ss_cold", "ss", 1.71, -40, "high", "slow and cold")
    missed = crossings.parse_output(case_text("polsense_missed"), "polsense", "ss_cold")
    text = crossings.document({("ss_cold", "polsense"): (missed, crossings.judge_case(POLSENSE, ROWS, missed))},
                              [crossing], [POLSENSE])
    if damage == "cells":
        text = text.replace("     - at least 100 ps\n", "", 1)
    else:
        text = text.replace("     - met\n", "     - met (signoff says\n", 1)
    with pytest.raises(CrossingError):
        crossings.carried_rows(text)


def test_saved_run_comes_before_a_carried_row(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    monkeypatch.chdir(crossings.ROOT)
    crossing = Crossing("ss_cold", "ss", 1.71, -40, "high", "slow and cold")
    missed = crossings.parse_output(case_text("polsense_missed"), "polsense", "ss_cold")
    earlier = crossings.document({("ss_cold", "polsense"): (missed, crossings.judge_case(POLSENSE, ROWS, missed)),
                                  ("ss_cold", "div16"): (Outcome(fault="not run"), [crossings.Line("", "(run)", "", "", "error", "not run")])},
                                 [crossing], [POLSENSE, DIV16])
    path = crossings.output_path(crossing, DIV16)
    path.parent.mkdir(parents=True)
    path.write_text(case_text("div16_met"))
    results = crossings.collect([crossing], [POLSENSE, DIV16], previous=earlier)
    assert results[("ss_cold", "polsense")][0].carried
    assert results[("ss_cold", "polsense")][1][1].status == "missed"
    assert not results[("ss_cold", "div16")][0].carried
    assert {line.row: line.status for line in results[("ss_cold", "div16")][1]} == {"div16_ratio": "met", "div16_span": "error"}
    assert crossings.collect([crossing], [BUFFER])[("ss_cold", "buffer")][0].fault == "not run"


def test_crossing_with_its_own_benches_runs_only_those():
    hot = Crossing("ff_hot", "ff", 1.89, 125, "low", "hot, high supply", ("div16",))
    assert hot.runs(DIV16) and not hot.runs(POLSENSE)
    met = crossings.parse_output(case_text("div16_met"), "div16", "ss_cold")
    text = crossings.document({("ff_hot", "div16"): (met, crossings.judge_case(DIV16, ROWS, met))}, [hot], [DIV16, POLSENSE])
    assert "At ff_hot only bench div16 is run" in text
    section = text.split("3.1 ff_hot")[1].split("4. Misses and errors")[0]
    assert "     - div16\n" in section and "polsense" not in section
