"""Finger merge of the extracted TIA."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)
CASE = (ROOT / "tests" / "cases" / "merge" / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_swapped_areas():
    print("merge: two NMOS fingers, one with drain and source swapped, become one device of 8 um, nf=2")
    text, count = merge.merge(CASE)
    found = devices(text)
    assert count == 4
    nmos = " ".join(found["X0"])
    assert "w=8 " in nmos and "nf=2" in nmos
    assert "ad=2.54 " in nmos and "as=1.36 " in nmos
    assert "pd=17.32 " in nmos and "ps=8.83 " in nmos
    assert "X1" not in found


def test_other_gate_or_length_stays_apart():
    print("merge: a finger on another gate or another length is not merged, resistors and capacitors stay")
    text, _ = merge.merge(CASE)
    found = devices(text)
    assert {"X2", "X3", "X4", "X5"} <= set(found)
    assert "nf=1" in " ".join(found["X2"]) and "l=0.35" in " ".join(found["X4"])
    assert "Cw0 in vss 2.5e-15" in text
    assert text.splitlines()[0] == "* tia, extracted by Magic"


def test_garbled_or_missing_input_fails():
    print("merge: a finger without its areas, an unknown element, no subcircuit or no finger fails")
    with pytest.raises(merge.NetlistError):
        merge.merge(CASE.replace(" ad=0.7 pd=4.5", ""))
    with pytest.raises(merge.NetlistError):
        merge.merge(CASE.replace("Cw0", "Lw0"))
    with pytest.raises(merge.NetlistError):
        merge.merge(CASE.replace(".ends tia\n", ""))
    with pytest.raises(merge.NetlistError):
        merge.merge("* tia\n.subckt tia in out vdd vss\nCw0 in vss 2.5e-15\n.ends tia\n")
    with pytest.raises(merge.NetlistError):
        merge.merge(CASE.replace("w=4 l=0.15\nX2", "w=four l=0.15\nX2"))
