"""PRBS7 generation and bit alignment."""

from dataclasses import dataclass

import numpy as np

PERIOD = 127


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1) from a Fibonacci LFSR.

    Each step shifts the 7-bit state left and feeds in bit6 XOR bit5, which is also
    the output, so bit k equals bit k-6 XOR bit k-7. The seed is the state before
    the first bit and stands for the seven bits before it, newest in bit 0.
    """
    if isinstance(n, (bool, np.bool_)) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {n!r}")
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)) or not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a non-zero 7-bit integer, not {seed!r}")
    state = int(seed)
    bits = np.empty(int(n), dtype=np.int8)
    for index in range(int(n)):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits


def as_bits(values, name):
    """Return values as a one-dimensional int array of 0 and 1, or raise."""
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: need a non-empty one-dimensional bit sequence")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name}: bits must be 0 or 1, got type {array.dtype}")
    if not np.all((array == 0) | (array == 1)):
        bad = int(np.argmax(~((array == 0) | (array == 1))))
        raise ValueError(f"{name}: bit {bad} is {array[bad]!r}, not 0 or 1")
    return array.astype(np.int8)


@dataclass(frozen=True)
class Alignment:
    latency: int
    compared: int
    errors: int
    positions: tuple

    @property
    def error_rate(self):
        return self.errors / self.compared


def compare(sent, received, latency):
    """Errors with received[i] taken as sent[i - latency]; positions index received."""
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if latency < 0 or latency >= received.size:
        raise ValueError(f"latency {latency} outside 0 to {received.size - 1}")
    compared = min(received.size - latency, sent.size)
    wrong = np.nonzero(received[latency:latency + compared] != sent[:compared])[0] + latency
    return Alignment(int(latency), int(compared), int(wrong.size), tuple(int(i) for i in wrong))


def align(sent, received, min_compared=PERIOD, max_latency=None):
    """Find the latency L (received[i] is sent[i - L], L >= 0) with the fewest errors.

    Every latency up to max_latency whose overlap holds at least min_compared bits is
    tried, and the smallest latency among those with the fewest errors is returned.
    Error positions index received.
    PRBS7 repeats every 127 bits, so L and L + 127 can both fit; the smaller is reported.
    Polarity is never inverted: an inverted stream keeps its errors, which are every bit
    at the true latency and about half of them at any other.
    """
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if min_compared < 1:
        raise ValueError(f"min_compared must be at least 1, not {min_compared}")
    longest = received.size - 1 if max_latency is None else int(max_latency)
    if longest < 0:
        raise ValueError(f"max_latency must be non-negative, not {max_latency}")

    # list usable latencies
    latencies = [
        latency for latency in range(min(longest, received.size - 1) + 1)
        if min(received.size - latency, sent.size) >= min_compared
    ]
    if not latencies:
        raise ValueError(
            f"fewer than {min_compared} bits overlap at every latency "
            f"({sent.size} sent, {received.size} received, latency up to {longest})"
        )

    # keep the fewest errors
    best = None
    for latency in latencies:
        result = compare(sent, received, latency)
        if best is None or result.errors < best.errors:
            best = result
    return best
