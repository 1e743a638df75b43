"""Stored block simulations"""

import json
import threading

import pytest

from sicfwd import cache, kit

DECK = """stored run test
* {comment}
.include {include}
v1 in 0 pulse(0 1 1n 10p 10p 1n 2n)
r1 in out 1k
c1 out 0 {cap}
.control
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata waves.txt v(out)
quit
.endc
.end
"""


def write_deck(folder, comment="first", cap="100f", parameter="1"):
    folder.mkdir(parents=True, exist_ok=True)
    include = folder.parent / "values.sp"
    include.write_text(f".param scale={parameter}\n")
    deck = folder / "rc.sp"
    deck.write_text(DECK.format(comment=comment, include=include, cap=cap))
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    return deck


@pytest.fixture
def store(tmp_path, monkeypatch):
    folder = tmp_path / "store"
    monkeypatch.setattr(cache, "FOLDER", folder)
    return folder


def test_second_run_is_taken_from_the_store(tmp_path, store):
    first = write_deck(tmp_path / "a")
    log, cpu, stored = cache.run(first, first.parent, 60, ["waves.txt"])
    assert not stored

    # a comment line differs, the simulation does not
    second = write_deck(tmp_path / "b", comment="second")
    log_again, cpu_again, stored = cache.run(second, second.parent, 60, ["waves.txt"])
    assert stored
    assert cpu_again == cpu
    assert log_again == log
    assert (second.parent / "waves.txt").read_text() == (first.parent / "waves.txt").read_text()


def test_changed_element_or_include_is_simulated_again(tmp_path, store):
    deck = write_deck(tmp_path / "a")
    cache.run(deck, deck.parent, 60, ["waves.txt"])
    deck = write_deck(tmp_path / "b", cap="200f")
    assert not cache.run(deck, deck.parent, 60, ["waves.txt"])[2]
    deck = write_deck(tmp_path / "c", parameter="2")
    assert not cache.run(deck, deck.parent, 60, ["waves.txt"])[2]


def test_damaged_entry_is_never_read(tmp_path, store):
    deck = write_deck(tmp_path / "a")
    cache.run(deck, deck.parent, 60, ["waves.txt"])
    entry = next(path for path in store.iterdir() if path.is_dir())
    (entry / "waves.txt").write_text("time v(out)\n0 5\n1 5\n")
    deck = write_deck(tmp_path / "b")
    _, _, stored = cache.run(deck, deck.parent, 60, ["waves.txt"])
    assert not stored
    assert (deck.parent / "waves.txt").read_text() != "time v(out)\n0 5\n1 5\n"


def test_entry_for_another_key_is_never_read(tmp_path, store):
    deck = write_deck(tmp_path / "a")
    cache.run(deck, deck.parent, 60, ["waves.txt"])
    entry = next(path for path in store.iterdir() if path.is_dir())
    manifest = json.loads((entry / "manifest.json").read_text())
    manifest["key"] = "0" * 64
    (entry / "manifest.json").write_text(json.dumps(manifest))
    deck = write_deck(tmp_path / "b")
    assert not cache.run(deck, deck.parent, 60, ["waves.txt"])[2]


def test_partial_entry_is_ignored(tmp_path, store):
    deck = write_deck(tmp_path / "a")
    key = cache.deck_key(deck.read_text(), kit.SPICEINIT, deck.parent)
    (store / f"{key}.123.partial").mkdir(parents=True)
    (store / f"{key}.123.partial" / "run.log").write_text("")
    assert not cache.run(deck, deck.parent, 60, ["waves.txt"])[2]
    assert cache.run(write_deck(tmp_path / "b"), tmp_path / "b", 60, ["waves.txt"])[2]


def test_failed_run_is_not_stored(tmp_path, store):
    deck = write_deck(tmp_path / "a")
    deck.write_text(deck.read_text().replace("r1 in out 1k", "xbad in out missing_cell"))
    with pytest.raises(kit.SimulationError):
        cache.run(deck, deck.parent, 60, ["waves.txt"])
    assert not [path for path in store.iterdir() if path.is_dir()]


def test_missing_include_has_no_key(tmp_path):
    deck = write_deck(tmp_path / "a")
    text = deck.read_text().replace("values.sp", "absent.sp")
    with pytest.raises(cache.Unresolved):
        cache.deck_key(text, kit.SPICEINIT, deck.parent)


def test_second_process_waits_for_the_first(tmp_path, store):
    decks = [write_deck(tmp_path / name) for name in ("a", "b")]
    results = {}

    def run(deck):
        results[deck.parent.name] = cache.run(deck, deck.parent, 60, ["waves.txt"])[2]

    threads = [threading.Thread(target=run, args=(deck,)) for deck in decks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert sorted(results.values()) == [False, True]


def test_comments_inside_control_are_kept():
    text = "title\n* note\nr1 a 0 1\n.control\n* kept\n.endc\n"
    assert cache.model_text(text) == "title\nr1 a 0 1\n.control\n* kept\n.endc\n"
