"""PRBS7 and alignment tests."""

import numpy as np
import pytest

from sicfwd.prbs import align, compare, prbs7


def delayed(bits, latency, length, fill=1):
    return np.concatenate((np.full(latency, fill, dtype=np.int8), bits))[:length]


def test_prbs7_sequence():
    print("prbs7: period 127, 64 ones, bit k = bit k-6 xor bit k-7, every non-zero 7-bit word once")
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, 254))
    words = {int("".join(map(str, bits[k:k + 7])), 2) for k in range(127)}
    assert len(words) == 127 and 0 not in words


def test_prbs7_seed():
    print("prbs7: the all-ones seed is followed by six zeros, and the period ends on seven ones")
    bits = prbs7(127)
    assert list(bits[:7]) == [0, 0, 0, 0, 0, 0, 1]
    assert list(bits[-7:]) == [1] * 7
    other = prbs7(127, seed=0x01)
    assert any(np.array_equal(np.roll(bits, shift), other) for shift in range(127))
    assert not np.array_equal(bits, other)
    for seed in (0, 0x80, -1, True, 1.0):
        with pytest.raises(ValueError):
            prbs7(10, seed=seed)
    with pytest.raises(ValueError):
        prbs7(-1)
    assert prbs7(0).size == 0


def test_latency_and_injected_errors():
    print("align: a stream delayed by 13 bits has latency 13, and 3 injected errors are found where they are")
    sent = prbs7(160)
    received = delayed(sent, 13, 160)
    result = align(sent, received)
    assert (result.latency, result.compared, result.errors) == (13, 147, 0)

    positions = (20, 77, 159)
    received[list(positions)] ^= 1
    result = align(sent, received)
    assert (result.latency, result.errors, result.positions) == (13, 3, positions)
    assert result.error_rate == pytest.approx(3 / 147)


def test_best_latency_first_and_last():
    print("align: the best latency wins at the start and at the end of the searched range")
    sent = prbs7(200)
    at_start = align(sent, sent.copy(), max_latency=60)
    assert (at_start.latency, at_start.errors) == (0, 0)
    at_end = align(sent, delayed(sent, 60, 200), max_latency=60)
    assert (at_end.latency, at_end.errors) == (60, 0)


def test_equal_errors_take_smaller_latency():
    print("align: latencies 13 and 140 both fit a periodic stream; 13 is reported")
    sent = prbs7(300)
    received = delayed(sent, 13, 300)
    assert compare(sent, received, 140).errors == 0
    assert align(sent, received).latency == 13


def test_inverse_is_not_accepted():
    print("align: an inverted stream errs on every bit at its latency and on about half elsewhere")
    sent = prbs7(160)
    inverse = 1 - sent
    at_zero = align(sent, inverse, max_latency=0)
    assert at_zero.errors == at_zero.compared == 160
    best = align(sent, inverse)
    assert best.errors > 0.4 * best.compared


def test_too_few_bits_raise():
    print("align: fewer than min_compared bits at every latency raises")
    sent = prbs7(126)
    with pytest.raises(ValueError, match="fewer than 127"):
        align(sent, sent)
    with pytest.raises(ValueError, match="fewer than 127"):
        align(prbs7(200), prbs7(200)[:126])
    with pytest.raises(ValueError, match="fewer than 50"):
        align(prbs7(40), prbs7(40), min_compared=50)


def test_garbled_bits_raise():
    print("align: non-binary, empty or two-dimensional streams raise")
    sent = prbs7(160)
    bad = sent.copy().astype(float)
    bad[5] = 0.5
    for received in (bad, np.array([]), np.array([sent, sent]), ["0", "1"] * 80, np.where(sent, 2, 0)):
        with pytest.raises(ValueError):
            align(sent, received)
    with pytest.raises(ValueError):
        align(sent, sent, min_compared=0)
