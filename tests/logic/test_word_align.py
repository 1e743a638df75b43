"""Word alignment search"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly

import harness

MARKER = 0x00FF


def rotations(word):
    return {((word >> shift) | (word << (16 - shift))) & 0xFFFF for shift in range(16)}


def test_marker_rotations_differ():
    assert len(rotations(MARKER)) == 16
    assert len(rotations(0x0F0F)) == 8


def stream_words(rng, offset, marker, marker_words, tail_words=4):
    """Random bits, then the marker repeated from bit offset (0..15) of a word, then random words."""
    bits = [rng.getrandbits(1) for _ in range(16 * 6 + offset)]
    bits += harness.bits_of(marker) * marker_words
    bits += [rng.getrandbits(1) for _ in range(16 * tail_words + 16 - len(bits) % 16)]
    return [harness.word_of(bits[16 * index: 16 * index + 16]) for index in range(len(bits) // 16)]


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.enable_i.value = 0
    dut.valid_i.value = 1
    dut.word_i.value = 0
    dut.marker_i.value = MARKER
    await harness.reset(dut, dut.clk)


async def search(dut, words, marker=MARKER, valid_pattern=None):
    """Restart the search and feed words; return (found_o, rotation_o) after each edge."""
    await FallingEdge(dut.clk)
    dut.enable_i.value = 0
    dut.marker_i.value = marker
    await FallingEdge(dut.clk)
    dut.enable_i.value = 1
    seen = []
    for index, word in enumerate(words):
        for valid in (valid_pattern(index) if valid_pattern else [1]):
            await FallingEdge(dut.clk)
            dut.word_i.value = word if valid else 0xDEAD
            dut.valid_i.value = valid
            await RisingEdge(dut.clk)
            await ReadOnly()
            seen.append((int(dut.found_o.value), int(dut.rotation_o.value)))
    await FallingEdge(dut.clk)
    dut.valid_i.value = 1
    return seen


@cocotb.test()
async def align_finds_every_offset(dut):
    """The marker starting at each of the 16 bit offsets is found at that rotation."""
    await start(dut)
    rng = random.Random(harness.SEED)
    for marker in (MARKER, 0xFF00):
        for offset in range(16):
            seen = await search(dut, stream_words(rng, offset, marker, 12), marker=marker)
            found = [rotation for flag, rotation in seen if flag]
            assert found, f"marker {marker:#06x} at offset {offset} not found"
            assert found[-1] == offset, f"marker {marker:#06x} at offset {offset} found at rotation {found[-1]}"
        dut._log.info(f"marker {marker:#06x} found at all 16 offsets")


@cocotb.test()
async def align_needs_eight_words_running(dut):
    """Eight marker windows in a row are found, seven are not, and found_o rises on the edge that takes the eighth."""
    await start(dut)
    rng = random.Random(harness.SEED + 1)
    offset = 5
    short = await search(dut, stream_words(rng, offset, MARKER, 7, tail_words=6))
    assert not any(flag for flag, _ in short), "found on seven windows"
    exact = await search(dut, stream_words(rng, offset, MARKER, 8, tail_words=6))
    assert any(flag for flag, _ in exact), "not found on eight windows"

    # The marker starts in word 6, so its eighth window is complete with word 14
    first = next(index for index, (flag, _) in enumerate(exact) if flag)
    assert first == 14, f"found_o rose with word {first}"


@cocotb.test()
async def align_skips_invalid_cycles(dut):
    """Cycles with valid_i low neither break nor extend a run."""
    await start(dut)
    rng = random.Random(harness.SEED + 2)
    words = stream_words(rng, 11, MARKER, 12)
    seen = await search(dut, words, valid_pattern=lambda index: [1, 0] if index % 3 == 0 else [1])
    found = [rotation for flag, rotation in seen if flag]
    assert found and found[-1] == 11, f"found {found[-3:]}"


def test_word_align():
    harness.run("sicfwd_word_align", "test_word_align")
