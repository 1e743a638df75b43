"""Grid judging, worst cases and tables on known figures."""

import csv
import math
import re

import pytest

from sicfwd import grid, kit

TYPICAL = grid.Condition("tt", 27, 1.8, "typical")
GOOD = {
    "zin_high_ohm": 58.0,
    "zin_low_ohm": 60.0,
    "bias_out_high_v": 0.815,
    "vref_v": 0.812,
    "bias_out_low_v": 0.800,
    "vref_low_v": 0.810,
    "dcoc_control_high_v": 0.5,
    "dcoc_control_low_v": 1.5,
}


def figures(**changes):
    found = dict(GOOD)
    found.update(changes)
    return found


def test_known_figures_meet():
    print("judging a condition with every figure inside its limit")
    verdict = grid.judge(TYPICAL, figures())
    assert verdict.meets, verdict.misses
    assert verdict.zin_high == 58.0 and verdict.zin_low == 60.0
    assert verdict.offset_high == pytest.approx(0.003, abs=1e-9)
    assert verdict.offset_low == pytest.approx(-0.010, abs=1e-9)
    assert verdict.rail_high == pytest.approx(0.5)
    assert verdict.rail_low == pytest.approx(0.3)


@pytest.mark.parametrize("gain", ["high", "low"])
@pytest.mark.parametrize("zin", [34.9, 90.1])
def test_impedance_just_outside_misses(gain, zin):
    print(f"judging {zin} ohm in {gain} gain, which must miss")
    verdict = grid.judge(TYPICAL, figures(**{f"zin_{gain}_ohm": zin}))
    assert not verdict.meets
    assert verdict.marked == {f"zin_{gain}"}
    assert grid.judge(TYPICAL, figures(**{f"zin_{gain}_ohm": 35.1 if zin < 35 else 89.9})).meets


@pytest.mark.parametrize("gain, output, reference", [("high", "bias_out_high_v", "vref_v"),
                                                     ("low", "bias_out_low_v", "vref_low_v")])
@pytest.mark.parametrize("offset", [0.0205, -0.0205])
def test_offset_just_outside_misses(gain, output, reference, offset):
    print(f"judging {offset * 1e3:+.1f} mV from vref in {gain} gain, which must miss")
    verdict = grid.judge(TYPICAL, figures(**{reference: 0.8, output: 0.8 + offset}))
    assert not verdict.meets
    assert verdict.marked == {f"offset_{gain}"}
    inside = grid.judge(TYPICAL, figures(**{reference: 0.8, output: 0.8 + offset * 0.95}))
    assert inside.meets, inside.misses


@pytest.mark.parametrize("gain", ["high", "low"])
@pytest.mark.parametrize("control", [0.19, 1.61])
def test_control_near_rail_misses(gain, control):
    print(f"judging the {gain} gain loop's control node at {control} V on 1.8 V, which must miss")
    verdict = grid.judge(TYPICAL, figures(**{f"dcoc_control_{gain}_v": control}))
    assert not verdict.meets
    assert verdict.marked == {f"control_{gain}"}
    assert getattr(verdict, f"rail_{gain}") == pytest.approx(0.19)


def test_rail_follows_condition_supply():
    print("judging 1.55 V of control, inside on 1.89 V and too near the rail on 1.71 V")
    assert grid.judge(grid.Condition("tt", 27, 1.89, "typical"), figures(dcoc_control_high_v=1.55)).meets
    assert not grid.judge(grid.Condition("tt", 27, 1.71, "typical"), figures(dcoc_control_high_v=1.55)).meets


@pytest.mark.parametrize("name", grid.FIGURES)
def test_missing_figure_misses(name):
    print(f"judging a run that printed no {name}")
    found = figures()
    del found[name]
    verdict = grid.judge(TYPICAL, found)
    assert not verdict.meets
    assert f"no {name}" in verdict.misses


def test_garbled_figure_misses():
    print("judging a log whose impedance line is garbled and whose offset is not a number")
    log = "\n".join(f"{name} = {value}" for name, value in figures().items() if name != "zin_low_ohm")
    log += "\nzin_low_ohm = 5O.0\n"
    found = kit.figures(log)
    assert not grid.judge(TYPICAL, found).meets
    assert not grid.judge(TYPICAL, figures(vref_v=math.nan)).meets


def test_failed_run_misses():
    print("judging a failed run that still left good figures behind")
    verdict = grid.judge(TYPICAL, figures(), status="failed: ngspice timed out")
    assert not verdict.meets
    assert verdict.zin_high is None
    assert grid.cells(verdict)[-1] == "MISS (run failed)"


def worst_cases(first, second):
    return grid.summary([grid.judge(condition, found) for condition, found in (first, second)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_both_orders(order):
    print(f"picking the worst of two conditions, order {order}")
    hot = grid.Condition("ss", 105, 1.71, "high")
    cold = grid.Condition("ff", -40, 1.89, "low")
    pair = [(hot, figures(zin_high_ohm=40.0, zin_low_ohm=95.0, bias_out_low_v=0.790, dcoc_control_high_v=1.6)),
            (cold, figures(zin_high_ohm=120.0, zin_low_ohm=33.0, bias_out_high_v=0.837, dcoc_control_low_v=0.1))]
    found = worst_cases(*pair[::order])
    assert found["meet"] == 0 and found["total"] == 2
    assert found["zin_lowest"] == (33.0, cold, "zin_low")
    assert found["zin_highest"] == (120.0, cold, "zin_high")
    value, condition, attribute = found["offset_worst"]
    assert (value, condition, attribute) == (pytest.approx(0.025), cold, "offset_high")
    value, condition, attribute = found["rail_smallest"]
    assert (value, condition, attribute) == (pytest.approx(0.1), cold, "rail_low")

    # Negative offset larger than the positive one
    pair[0][1]["bias_out_low_v"] = 0.770
    value, condition, attribute = worst_cases(*pair[::order])["offset_worst"]
    assert (value, condition, attribute) == (pytest.approx(-0.040), hot, "offset_low")


def test_failed_run_left_out_of_worst():
    print("summarising one good run and one failed run")
    verdicts = [grid.judge(TYPICAL, figures()),
                grid.judge(grid.Condition("ss", 105, 1.71, "high"), figures(zin_high_ohm=10.0), "failed: exit 1")]
    found = grid.summary(verdicts)
    assert found["meet"] == 1 and len(found["failed"]) == 1
    assert found["zin_lowest"][0] == 58.0


def test_conditions_cover_the_range():
    print("listing the grid's conditions")
    listed = grid.conditions()
    assert len(listed) == 135 and len(set(listed)) == 135
    assert len({condition.name for condition in listed}) == 135
    for condition in listed:
        assert condition.vdd_far == pytest.approx(3.6 - condition.vdd, abs=1e-9)
    assert {(c.vdd, c.vdd_far) for c in listed} == {(1.71, 1.89), (1.8, 1.8), (1.89, 1.71)}


def test_condition_header_names_its_corner():
    print("writing the header of ss, high passives, -40 C, 1.71 V")
    text = kit.condition_header("ss", -40, 1.71, 1.89, "high")
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    names = {path.rsplit("/", 1)[-1] for path in includes}
    assert {"parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice", "ss.spice",
            "res_high__cap_high.spice", "res_high__cap_high__lin.spice"} <= names
    assert "/corners/ss/specialized_cells.spice" in text
    assert not re.search(r"_(tt|ff|sf|fs)\.spice|_(nom|low|typical)[_.]", text)
    assert re.search(r"^\.temp -40$", text, re.M)
    assert re.search(r"^\.param vdd=1\.71$", text, re.M)
    assert re.search(r"^\.param vdd_far=1\.89$", text, re.M)
    assert kit.condition_header("tt", 27, 1.8, 1.8, "typical").count("parameters_res_nom.spice") == 1


def test_named_corner_header_unchanged():
    print("comparing the named corners' headers with the condition header")
    for name, corner in kit.CORNERS.items():
        assert kit.header(name) == kit.condition_header(corner["process"], corner["temp"], corner["vdd"],
                                                        corner["vdd_far"], corner["rescap"], title=name)
    assert kit.header("ss").startswith("* ss\n")


def test_unknown_process_refused():
    print("asking for the header of an unknown process")
    with pytest.raises(ValueError):
        kit.condition_header("nokit", 27, 1.8, 1.8, "typical")
    with pytest.raises(ValueError):
        kit.condition_header("tt", 27, 1.8, 1.8, "nominal")


def test_tables_mark_misses(tmp_path):
    print("writing the table, CSV and RST of one passing and one missing condition")
    bad = grid.Condition("ff", -40, 1.89, "low")
    verdicts = [grid.judge(TYPICAL, figures()), grid.judge(bad, figures(zin_low_ohm=95.0))]

    text = grid.table_text(verdicts).splitlines()
    assert len(text) == 3
    assert text[1].endswith("meets") and text[2].endswith("MISS")
    assert "95.0 *" in text[2] and "*" not in text[1]

    grid.write_csv(verdicts, tmp_path / "grid.csv")
    rows = list(csv.DictReader((tmp_path / "grid.csv").open()))
    assert [row["result"] for row in rows] == ["meets", "miss"]
    assert float(rows[0]["offset_high_mv"]) == pytest.approx(3.0)
    assert float(rows[1]["vdd_far_v"]) == pytest.approx(1.71)

    rst = grid.rst_table(verdicts, "grid")
    assert rst.startswith(".. list-table:: grid\n   :header-rows: 1\n")
    assert rst.count("   * - ") == 3
    assert rst.count("\n     - ") == 3 * (len(grid.COLUMNS) - 1)
