"""PRBS7 generator and checker"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly

import harness

# First 16 bits after the all-ones state, worked by hand from b[n] = b[n-6] xor b[n-7]
FIRST_BITS = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def prbs7_bits(count, taps=(6, 7)):
    """Bits of the sequence b[n] = b[n-a] xor b[n-b] after seven ones, first bit first."""
    bits = [1] * 7
    for _ in range(count):
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    return bits[7:]


def prbs7_words(count, **kwargs):
    bits = prbs7_bits(16 * count, **kwargs)
    return [harness.word_of(bits[16 * index: 16 * index + 16]) for index in range(count)]


def test_reference_matches_hand_worked_bits():
    assert prbs7_bits(16) == FIRST_BITS
    bits = prbs7_bits(2 * 127)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


# Generator

@cocotb.test()
async def gen_first_words_and_period(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.enable_i.value = 0
    await harness.reset(dut, dut.clk)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1

    words = []
    for _ in range(2 * 127 + 3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        words.append(int(dut.word_o.value))

    assert harness.bits_of(words[0]) == FIRST_BITS, f"first word {words[0]:#06x}"
    assert words == prbs7_words(len(words))
    assert words[:127] == words[127:254]
    dut._log.info(f"first word {words[0]:#06x}, {len(words)} words match the reference")


@cocotb.test()
async def gen_holds_while_disabled(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.enable_i.value = 0
    await harness.reset(dut, dut.clk)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 0
    held = int(dut.word_o.value)
    for _ in range(5):
        await RisingEdge(dut.clk)
        await ReadOnly()
        assert int(dut.word_o.value) == held
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.word_o.value) == prbs7_words(3)[2], "the sequence did not resume where it stopped"


def test_prbs7_gen():
    harness.run("sicfwd_prbs7_gen", "test_prbs7", name="sicfwd_prbs7_gen",
                testcases=["gen_first_words_and_period", "gen_holds_while_disabled"])


# Checker

async def check_start(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.enable_i.value = 0
    dut.clear_i.value = 0
    dut.valid_i.value = 1
    dut.word_i.value = 0
    await harness.reset(dut, dut.clk)


async def feed(dut, words):
    """Drive one word a cycle; return (errors_o, locked_o) after each edge."""
    seen = []
    for word in words:
        await FallingEdge(dut.clk)
        dut.word_i.value = word
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append((int(dut.errors_o.value), int(dut.locked_o.value)))
    return seen


def flip(words, positions):
    """Flip the bits at the given positions of the bit stream."""
    words = list(words)
    for position in positions:
        words[position // 16] ^= 1 << (position % 16)
    return words


@cocotb.test()
async def check_counts_three_per_bit_error(dut):
    """Each flipped bit gives three mismatches (its own and the two it predicts)."""
    await check_start(dut)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    rng = random.Random(harness.SEED)
    words = prbs7_words(400)
    clean = await feed(dut, words[:4])
    assert clean[-1] == (0, 1), f"not locked on clean PRBS7: {clean}"

    positions = sorted(rng.sample(range(64, 16 * 396), 10))
    while any(second - first < 8 for first, second in zip(positions, positions[1:])):
        positions = sorted(rng.sample(range(64, 16 * 396), 10))
    seen = await feed(dut, flip(words, positions)[4:])
    await FallingEdge(dut.clk)
    assert int(dut.errors_o.value) == 3 * len(positions), f"errors {int(dut.errors_o.value)} for {len(positions)} flips"

    dut.clear_i.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.clear_i.value = 0
    assert int(dut.errors_o.value) == 0 and int(dut.locked_o.value) == 1
    dut._log.info(f"{len(positions)} flipped bits counted as {3 * len(positions)}")


@cocotb.test()
async def check_pending_then_count(dut):
    """A word's mismatches show on pending_o after its edge and in errors_o one edge later."""
    await check_start(dut)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    words = prbs7_words(12)
    await feed(dut, words[:4])

    # Bit 12 of word 4 mismatches there, and the two bits it predicts fall in word 5
    seen = await feed(dut, [words[4] ^ (1 << 12), words[5], words[6]])
    pending = [int(dut.pending_o.value)]
    assert seen == [(0, 1), (1, 1), (3, 1)], f"(errors, locked) after each word: {seen}"
    assert pending == [0], f"pending after the third word: {pending}"

    # A clear empties the count and the word waiting for it
    await FallingEdge(dut.clk)
    dut.clear_i.value = 1
    dut.word_i.value = words[7] ^ 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.clear_i.value = 0
    dut.word_i.value = words[8]
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert (int(dut.pending_o.value), int(dut.errors_o.value)) == (0, 0), "clear left a count"
    dut._log.info("one flipped bit: 1 then 2 mismatches pending, 3 counted one edge later each")


@cocotb.test()
async def check_lock_needs_the_right_sequence(dut):
    """The checker never locks on the wrong polynomial, on reversed words or on a stuck lane."""
    wrong = {
        "x^7 + x + 1": prbs7_words(64, taps=(1, 7)),
        "reversed bit order": [int(f"{word:016b}"[::-1], 2) for word in prbs7_words(64)],
        "all zeros": [0x0000] * 64,
        "all ones": [0xFFFF] * 64,
    }
    await check_start(dut)
    for name, words in wrong.items():
        await FallingEdge(dut.clk)
        dut.enable_i.value = 0
        await FallingEdge(dut.clk)
        dut.enable_i.value = 1
        seen = await feed(dut, words)
        assert not any(locked for _, locked in seen), f"locked on {name}"
        dut._log.info(f"no lock on {name}")


@cocotb.test()
async def check_counts_a_dead_lane_after_lock(dut):
    """After lock, a lane stuck at zero counts a mismatch on every bit, and the count saturates."""
    await check_start(dut)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    await feed(dut, prbs7_words(8))
    seen = await feed(dut, [0x0000] * 10)
    counts = [errors for errors, _ in seen]
    assert counts[-1] - counts[-2] == 16, f"counts {counts}"
    seen = await feed(dut, [0x0000] * 4100)
    assert seen[-1] == (0xFFFF, 1), f"final state {seen[-1]}"


@cocotb.test()
async def check_skips_invalid_cycles(dut):
    """Cycles with valid_i low neither count nor move the history, whatever word they carry."""
    await check_start(dut)
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    words = prbs7_words(40)
    await feed(dut, words[:4])
    for index, word in enumerate(words[4:]):
        for valid in ([0, 1] if index % 4 == 1 else [1]):
            await FallingEdge(dut.clk)
            dut.valid_i.value = valid
            dut.word_i.value = word if valid else 0xFFFF
            await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert (int(dut.errors_o.value), int(dut.locked_o.value)) == (0, 1)


def test_prbs7_check():
    harness.run("sicfwd_prbs7_check", "test_prbs7", modules=["sicfwd_prbs7_check", "sicfwd_counter_sat"],
                name="sicfwd_prbs7_check",
                testcases=["check_counts_three_per_bit_error", "check_pending_then_count",
                           "check_lock_needs_the_right_sequence",
                           "check_counts_a_dead_lane_after_lock", "check_skips_invalid_cycles"])
