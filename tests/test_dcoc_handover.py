"""Offset loop hand-over measurements on waveforms with known answers."""

from pathlib import Path

import pytest

from sicfwd import kit

CASES = Path(__file__).parent / "cases"


def run_case(name, tmp_path):
    deck = kit.prepare(CASES / name, "tt", tmp_path)
    return kit.figures(kit.run(deck, tmp_path, timeout=600))


@pytest.mark.parametrize("name", ["dcoc_handover_up.sp", "dcoc_handover_down.sp"])
def test_known_answers(name, tmp_path):
    print(f"running the hand-over measurement on {name}: 6 mV one way and 3 mV the other")
    found = run_case(name, tmp_path)
    print({key: found[key] for key in sorted(found) if key.startswith("handover")})
    assert found["handover_held_mv"] == pytest.approx(12, abs=0.01)
    assert found["handover_preamble_mv"] == pytest.approx(20, abs=0.01)
    assert found["handover_offset_mv"] == pytest.approx(5, abs=0.01)
    assert found["handover_drift_mv"] == pytest.approx(6, abs=0.01)


def test_missing_mean_node_fails(tmp_path):
    print("running the hand-over measurement without the mean node, which must fail")
    with pytest.raises(kit.SimulationError):
        run_case("dcoc_handover_no_mean.sp", tmp_path)


def test_short_trace_fails(tmp_path):
    print("running the hand-over measurement on a trace that ends at 1.5 us, which must fail")
    with pytest.raises(kit.SimulationError):
        run_case("dcoc_handover_short.sp", tmp_path)
