"""Flow report reader tests."""

import re
import shutil
from pathlib import Path

import pytest

from sicfwd import flow_report
from sicfwd.flow_report import FlowReportError, derate_percent, figures, worst_slacks

CASES = Path(__file__).parent / "cases" / "flow"
PLACE = ("sky130hd", "sicfwd", "base")
WHERE = {
    "5_2_route.json": "logs",
    "6_report.json": "logs",
    "6_finish_slow.rpt": "reports",
    "6_finish_fast.rpt": "reports",
    "6_finish_slow_word.rpt": "reports",
    "6_finish_fast_word.rpt": "reports",
    "6_final.sdc": "results",
}


def flow_tree(tmp_path, edit=None):
    """Lay the case files out as ORFS does under build/flow, editing one if asked."""
    for name, kind in WHERE.items():
        folder = tmp_path.joinpath(kind, *PLACE)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / name)
        if edit and name == edit[0]:
            path = folder / name
            path.write_text(edit[1](path.read_text()))
    return tmp_path


def groups_reversed(text):
    head, body = text.split("\n", 1)
    groups = re.split(r"(?m)^(?=m(?:ax|in)_delay/)", body)
    return head + "\n" + "".join(group for group in groups[::-1] if group)


def test_known_answer(tmp_path):
    print("case files: worst setup 0.42 / hold 0.15 slow, 2.12 / 0.03 fast, derate 5 %")
    found = figures(flow_tree(tmp_path))
    assert found["route_violations"] == 0
    assert found["setup_slack_slow_ns"] == pytest.approx(0.42)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.15)
    assert found["setup_slack_fast_ns"] == pytest.approx(2.12)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.03)
    assert found["derate_percent"] == pytest.approx(5.0)
    print("word inputs: worst setup 1.48 / hold 1.71 slow, 2.27 / 1.29 fast")
    assert found["word_setup_slack_slow_ns"] == pytest.approx(1.48)
    assert found["word_hold_slack_slow_ns"] == pytest.approx(1.71)
    assert found["word_setup_slack_fast_ns"] == pytest.approx(2.27)
    assert found["word_hold_slack_fast_ns"] == pytest.approx(1.29)
    assert found["cell_count"] == 81422
    assert found["cell_area_um2"] == pytest.approx(734512)
    assert found["utilization_percent"] == pytest.approx(42.85)


def test_negative_slack_keeps_its_sign():
    print("one violated row: worst setup must come out -0.31")
    text = (CASES / "6_finish_slow.rpt").read_text().replace(
        "7.71    7.29    0.42 (MET)", "7.71    8.02   -0.31 (VIOLATED)")
    assert worst_slacks(text, "slow")[0] == pytest.approx(-0.31)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_worst_in_either_order(corner):
    print(f"{corner}: the same worst with the rows in both orders")
    text = (CASES / f"6_finish_{corner}.rpt").read_text()
    reverse = groups_reversed(text)
    assert reverse != text
    assert worst_slacks(text, corner) == worst_slacks(reverse, corner)


def test_worst_taken_over_groups():
    print("two groups with unequal slack, in both orders")
    group = ("max_delay/setup group {name}\n"
             "a/D (sky130_fd_sc_hd__dfrtp_1)    4.00    {actual:.2f}    {slack:.2f} (MET)\n")
    hold = "min_delay/hold group clk\nb/D (sky130_fd_sc_hd__dfrtp_1)    0.10    0.30    0.20 (MET)\n"
    first = group.format(name="clk", actual=3.0, slack=1.0)
    second = group.format(name="clk_tx", actual=3.75, slack=0.25)
    for body in (first + second, second + first):
        assert worst_slacks("corner slow\n" + body + hold, "slow") == (0.25, 0.20)


def swapped_reports(tmp_path, first, second):
    """A flow tree with two of its reports exchanged."""
    work = flow_tree(tmp_path)
    reports = work.joinpath("reports", *PLACE)
    text = (reports / first).read_text()
    (reports / first).write_text((reports / second).read_text())
    (reports / second).write_text(text)
    return work


def test_word_report_not_taken_for_the_whole(tmp_path):
    print("the fast report and the fast word report exchanged must fail on the first that is read")
    with pytest.raises(FlowReportError, match="'corner fast'"):
        figures(swapped_reports(tmp_path / "a", "6_finish_fast.rpt", "6_finish_fast_word.rpt"))
    print("the word reports of the two corners exchanged must fail, on the slow one, which is read first")
    with pytest.raises(FlowReportError, match="'word inputs at corner slow'"):
        figures(swapped_reports(tmp_path / "b", "6_finish_fast_word.rpt", "6_finish_slow_word.rpt"))


def test_corners_not_swapped(tmp_path):
    print("the slow report given as fast must fail")
    with pytest.raises(FlowReportError, match="corner"):
        figures(swapped_reports(tmp_path, "6_finish_slow.rpt", "6_finish_fast.rpt"))


def test_derate_takes_the_smaller_side():
    print("early 0.97 against late 1.05 gives 3 %, in both orders")
    lines = ["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"]
    assert derate_percent("\n".join(lines)) == pytest.approx(3.0)
    assert derate_percent("\n".join(lines[::-1])) == pytest.approx(3.0)
    assert derate_percent("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0400") == pytest.approx(4.0)


@pytest.mark.parametrize("edit, match", [
    (("6_final.sdc", lambda text: text.replace("set_timing_derate -late 1.0500\n", "")), "late"),
    (("6_final.sdc", lambda text: text.replace("-early 0.9500", "-early 0,95")), "not understood"),
    (("6_finish_fast.rpt", lambda text: text.split("min_delay/hold")[0]), "no hold"),
    (("6_finish_slow.rpt", lambda text: text.replace("0.42 (MET)", "0.42 MET")), "not understood"),
    (("6_finish_slow.rpt", lambda text: text.replace("0.42 (MET)", "-0.42 (MET)")), "disagrees"),
    (("6_finish_fast.rpt", lambda text: text + "No paths found.\n"), "not understood"),
    (("6_finish_slow.rpt", lambda text: ""), "corner slow"),
    (("6_finish_fast_word.rpt", lambda text: text.split("min_delay/hold")[0]), "no hold"),
    (("6_finish_slow_word.rpt", lambda text: text + "No paths found.\n"), "not understood"),
    (("5_2_route.json", lambda text: text.replace('"detailedroute__route__drc_errors": 0,', "")), "drc_errors"),
    (("5_2_route.json", lambda text: text[:40]), "not JSON"),
    (("6_report.json", lambda text: text.replace("81422", '"many"')), "count__stdcell"),
])
def test_garbled_input_fails(tmp_path, edit, match):
    print(f"{edit[0]} edited: must fail with '{match}'")
    with pytest.raises(FlowReportError, match=match):
        figures(flow_tree(tmp_path, edit))


@pytest.mark.parametrize("missing", sorted(WHERE))
def test_missing_file_fails(tmp_path, missing):
    print(f"{missing} removed: the command must exit non-zero and print no figure")
    work = flow_tree(tmp_path)
    work.joinpath(WHERE[missing], *PLACE, missing).unlink()
    with pytest.raises(FlowReportError, match="cannot read"):
        figures(work)


def test_command_prints_figures(tmp_path, capsys):
    print("the command prints every figure as name = number")
    assert flow_report.main([str(flow_tree(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["setup_slack_slow_ns"] == "0.4200"
    assert printed["hold_slack_fast_ns"] == "0.0300"
    assert printed["derate_percent"] == "5.00"
    assert printed["route_violations"] == "0"


def test_command_fails_on_empty_folder(tmp_path, capsys):
    print("an empty build folder: exit 1 and no figure")
    assert flow_report.main([str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
