"""Stored block simulations"""

import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

from . import kit

FOLDER = kit.ROOT / "build" / "cache"
FORMAT = "sicfwd-cache-1"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\b(.*)$", re.I)

_digests = {}


class Unresolved(Exception):
    pass


def digest(path):
    path = Path(path)
    stat = path.stat()
    mark = (str(path), stat.st_size, stat.st_mtime_ns)
    if mark not in _digests:
        _digests[mark] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[mark]


def ngspice_digest():
    """The simulator binary and the start-up script that it reads before any deck."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise Unresolved("no ngspice on the path")
    binary = Path(binary).resolve()
    parts = [digest(binary)]
    spinit = binary.parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if spinit.exists():
        parts.append(digest(spinit))
    return " ".join(parts)


def model_text(text):
    """Deck lines that reach the simulator: full-line comments outside .control are dropped.

    Signoff heads each bench's copy of the cells with the bench's name, so the same block
    differs between two benches only in such a comment.
    """
    kept = []
    control = False
    for index, line in enumerate(text.splitlines()):
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        if index and not control and word.startswith("*"):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def included(text, folder, found):
    """Every file that a deck's .include and .lib lines reach, in order, each once."""
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        words = match.group(1).split()
        if not words:
            raise Unresolved(f"an include with no file: {line!r}")
        name = words[0].strip("'\"")
        path = Path(name) if os.path.isabs(name) else Path(folder) / name
        if not path.is_file():
            raise Unresolved(f"{path} is not a file")
        path = path.resolve()
        if path in found:
            continue
        found.append(path)
        included(path.read_text(errors="replace"), path.parent, found)
    return found


def deck_key(deck_text, spiceinit, folder):
    """Hash of all that ngspice reads: the deck, its includes by content, .spiceinit and ngspice itself."""
    text = model_text(deck_text)
    files = included(text, folder, [])
    key = hashlib.sha256()
    for part in [FORMAT, ngspice_digest(), spiceinit, text] + [f"{path} {digest(path)}" for path in files]:
        key.update(part.encode())
        key.update(b"\0")
    return key.hexdigest()


def valid(entry, key, names):
    """True when an entry is whole: its manifest names this key and every file matches its hash."""
    try:
        manifest = json.loads((entry / "manifest.json").read_text())
        files = manifest["files"]
        if manifest.get("key") != key or sorted(files) != sorted(names):
            return False
        return all(hashlib.sha256((entry / name).read_bytes()).hexdigest() == files[name] for name in names)
    except (OSError, ValueError, KeyError, TypeError):
        return False


def store(entry, key, workdir, names, cpu):
    """Copy a finished run's files in, then rename the folder into place, so no reader sees it half written."""
    partial = entry.with_name(f"{entry.name}.{os.getpid()}.partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    files = {}
    for name in names:
        shutil.copyfile(Path(workdir) / name, partial / name)
        files[name] = hashlib.sha256((partial / name).read_bytes()).hexdigest()
    (partial / "manifest.json").write_text(json.dumps({"key": key, "cpu_seconds": cpu, "files": files}, indent=1))
    os.rename(partial, entry)


def run(deck_path, workdir, timeout, outputs=()):
    """ngspice on a deck in a folder of its own, or the stored result of an identical run.

    Returns the log, the CPU seconds of the simulation and whether it was taken from the store.
    A second process that asks for the same run waits on the entry's lock until the first one
    has stored it. A run whose includes cannot all be read is simulated and not stored.
    """
    deck_path, workdir = Path(deck_path), Path(workdir)
    try:
        key = deck_key(deck_path.read_text(), (workdir / ".spiceinit").read_text(), deck_path.parent)
    except Unresolved:
        log, cpu = kit.execute(deck_path, workdir, timeout)
        return log, cpu, False
    names = ["run.log"] + list(outputs)
    FOLDER.mkdir(parents=True, exist_ok=True)
    entry = FOLDER / key
    with open(FOLDER / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # stored run
        if entry.exists():
            if valid(entry, key, names):
                for name in names:
                    shutil.copyfile(entry / name, workdir / name)
                manifest = json.loads((entry / "manifest.json").read_text())
                return (workdir / "run.log").read_text(), float(manifest["cpu_seconds"]), True
            shutil.rmtree(entry)

        # new run
        log, cpu = kit.execute(deck_path, workdir, timeout)
        store(entry, key, workdir, names, cpu)
        return log, cpu, False
