"""Transmitter bench measurements on waveforms with known answers."""

from pathlib import Path

import pytest

from sicfwd import kit

CASES = Path(__file__).parent / "cases"


def run_case(name, tmp_path):
    deck = kit.prepare(CASES / name, "tt", tmp_path)
    return kit.run(deck, tmp_path, timeout=600)


def test_known_answers(tmp_path):
    print("running the transmitter measurement on known waveforms")
    found = kit.figures(run_case("tx_measure_check.sp", tmp_path))
    print({name: found[name] for name in sorted(found)})
    assert "check_failures" in found
    assert found["check_failures"] == 0


def test_stuck_pad_fails(tmp_path):
    print("running the transmitter measurement with the pad stuck low, which must fail")
    with pytest.raises(kit.SimulationError):
        run_case("tx_measure_stuck.sp", tmp_path)
