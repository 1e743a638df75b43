"""Additive scrambler"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly

import harness

SEED_STATE = 0x5A5A5A
# Keystream after the seed, worked from k[n] = k[n-18] xor k[n-23] with state bit 22 the oldest
FIRST_KEYSTREAM = [0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0]


def keystream_words(count, seed=SEED_STATE, taps=(18, 23)):
    bits = [(seed >> (22 - index)) & 1 for index in range(23)]
    for _ in range(16 * count):
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    bits = bits[23:]
    return [harness.word_of(bits[16 * index: 16 * index + 16]) for index in range(count)]


def test_reference_keystream():
    assert harness.bits_of(keystream_words(1)[0]) == FIRST_KEYSTREAM
    assert keystream_words(1, taps=(5, 23)) != keystream_words(1)


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.seed_i.value = 0
    dut.advance_i.value = 0
    dut.data_i.value = 0
    await harness.reset(dut, dut.clk)


async def run(dut, steps):
    """Drive (seed, advance, data) one a cycle; return data_o one cycle later for each."""
    outputs = []
    for seed, advance, data in steps:
        await FallingEdge(dut.clk)
        dut.seed_i.value = seed
        dut.advance_i.value = advance
        dut.data_i.value = data
        await RisingEdge(dut.clk)
        await ReadOnly()
        outputs.append(int(dut.data_o.value))
    return outputs


@cocotb.test()
async def scrambler_keystream_known_answer(dut):
    """Zeros in give the keystream, bit 0 first, for 300 words."""
    await start(dut)
    outputs = await run(dut, [(1, 0, 0)] + [(0, 1, 0)] * 300)
    assert outputs[0] == 0
    assert harness.bits_of(outputs[1]) == FIRST_KEYSTREAM, f"first keystream word {outputs[1]:#06x}"
    assert outputs[1:] == keystream_words(300)
    dut._log.info(f"300 keystream words match, first {outputs[1]:#06x}")


@cocotb.test()
async def scrambler_descrambles_its_own_output(dut):
    """Scrambled words fed back through a freshly seeded scrambler with the same advance pattern come out unchanged."""
    await start(dut)
    rng = random.Random(harness.SEED)
    data = [rng.getrandbits(16) for _ in range(500)] + [0x0000] * 100
    advance = [1 if rng.random() > 0.1 else 0 for _ in data]

    scrambled = await run(dut, [(1, 0, 0)] + [(0, step, word) for step, word in zip(advance, data)])
    scrambled = scrambled[1:]
    changed = sum(word != original for word, original in zip(scrambled, data))
    assert changed > 0.8 * len(data), f"only {changed} of {len(data)} words changed"
    assert all(word == original for word, original, step in zip(scrambled, data, advance) if not step)

    restored = await run(dut, [(1, 0, 0)] + [(0, step, word) for step, word in zip(advance, scrambled)])
    assert restored[1:] == data
    idle = scrambled[-100:]
    assert len(set(idle)) > 90, "idle zeros were not scrambled into distinct words"
    dut._log.info(f"{len(data)} words scrambled and restored, {advance.count(0)} with the state held")


@cocotb.test()
async def scrambler_holds_its_state(dut):
    """Cycles with advance_i low leave the keystream where it stopped."""
    await start(dut)
    steps = [(1, 0, 0), (0, 1, 0), (0, 0, 0x1234), (0, 0, 0), (0, 1, 0), (0, 1, 0)]
    outputs = await run(dut, steps)
    expected = keystream_words(3)
    assert outputs[2] == 0x1234 and outputs[3] == 0
    assert [outputs[1], outputs[4], outputs[5]] == expected


def test_scrambler():
    harness.run("sicfwd_scrambler", "test_scrambler")
