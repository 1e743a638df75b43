"""Corner headers and ngspice runs on the SKY130 kit."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Corners of the specification (vdd_far at the other end of its range)
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "vdd_far": 1.80, "temp": 27, "rescap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "vdd_far": 1.89, "temp": 105, "rescap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "vdd_far": 1.71, "temp": -40, "rescap": "low"},
    "sf": {"process": "sf", "vdd": 1.80, "vdd_far": 1.80, "temp": 27, "rescap": "typical"},
    "fs": {"process": "fs", "vdd": 1.80, "vdd_far": 1.80, "temp": 27, "rescap": "typical"},
}

# Crossed corners, run outside CI by sicfwd.corners
CORNERS.update({
    "ss_cold": {"process": "ss", "vdd": 1.71, "vdd_far": 1.89, "temp": -40, "rescap": "high"},
    "ff_hot_low": {"process": "ff", "vdd": 1.71, "vdd_far": 1.71, "temp": 105, "rescap": "low"},
    "ss_passives_low": {"process": "ss", "vdd": 1.71, "vdd_far": 1.89, "temp": 105, "rescap": "low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.89, "vdd_far": 1.71, "temp": -40, "rescap": "high"},
})

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# Drawn cells, simulated from their extraction with parallel fingers merged (make extract writes it)
EXTRACTED = {"tia": ROOT / "build" / "extracted" / "tia_merged.spice"}


class SimulationError(RuntimeError):
    pass


def cell_file(path):
    """A cell's netlist to simulate: its extraction if it is drawn, else its schematic.

    SICFWD_CELLS=schematic in the environment keeps every cell's schematic, for design work.
    """
    path = Path(path).resolve()
    if path.parent != ROOT / "circuits" or path.stem not in EXTRACTED:
        return path
    cells = os.environ.get("SICFWD_CELLS", "extracted")
    if cells not in ("extracted", "schematic"):
        raise ValueError(f"SICFWD_CELLS is {cells!r}, neither extracted nor schematic")
    if cells == "schematic":
        return path
    extracted = EXTRACTED[path.stem]
    if not extracted.exists():
        raise SimulationError(f"{extracted} is missing: the {path.stem} is drawn, run 'make extract' first")
    return extracted


def netlist_source(netlist):
    """'extracted TIA' where the netlist's TIA is an extraction, else 'schematic'.

    Magic heads its extraction '* tia, extracted by Magic', and signoff heads the project's
    own (the merged one) '* tia, extracted by the project'.
    """
    if not re.search(r"^\.subckt\s+tia\s", netlist, re.M | re.I):
        raise SimulationError("the netlist holds no tia subcircuit")
    if re.search(r"^\*\s*tia, extracted by (Magic|the project)$", netlist, re.M):
        return "extracted TIA"
    return "schematic"


def cells_netlist():
    """Every cell of circuits/, the drawn ones from their extraction."""
    return "\n".join(cell_file(path).read_text() for path in sorted((ROOT / "circuits").glob("*.sp")))


def corner(name):
    if name not in CORNERS:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


# Process and passives corners in the kit
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")


def condition_header(process, temp, vdd, vdd_far, passives, seed=1, title=None):
    """Model includes, temperature and supply parameters of any operating condition."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}; known: {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise ValueError(f"unknown passives {passives!r}; known: {', '.join(PASSIVES)}")
    if title is None:
        title = f"{process}, {passives} passives, {temp} C, vdd {vdd} V, vdd_far {vdd_far} V"
    param = {"typical": "nom"}.get(passives, passives)
    cont = COMBINED / "continuous"
    lines = [
        f"* {title}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{param}.spice",
        f".include {cont}/parameters_cap_{param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{passives}__cap_{passives}.spice",
        f".include {COMBINED}/rescap/res_{passives}__cap_{passives}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vdd_far={vdd_far}",
    ]
    return "\n".join(lines) + "\n"


def header(name, seed=1):
    """Model includes, temperature and supply parameters of one named corner."""
    c = corner(name)
    return condition_header(c["process"], c["temp"], c["vdd"], c["vdd_far"], c["rescap"], seed, title=name)


def localise(deck_text, deck_dir):
    """Make relative .include and .lib paths absolute, so a copy runs anywhere."""
    out = []
    for line in deck_text.splitlines():
        m = re.match(r"^(\s*\.(?:include|inc|lib)\s+)(['\"]?)([^'\"\s]+)(['\"]?)(.*)$", line, re.I)
        if m and not os.path.isabs(m.group(3)):
            path = cell_file((Path(deck_dir) / m.group(3)).resolve())
            line = f"{m.group(1)}{path}{m.group(5)}"
        out.append(line)
    return "\n".join(out) + "\n"


def prepare(deck, corner_name, workdir, seed=1, header_text=None):
    """Copy a bench deck into workdir with the corner header after its title line.

    header_text, from condition_header, replaces the named corner's header.
    """
    if header_text is None:
        header_text = header(corner_name, seed)
    deck = Path(deck)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = localise(deck.read_text(), deck.parent)
    title, _, body = text.partition("\n")
    run = workdir / "run.sp"
    run.write_text(f"{title}\n{header_text}{body}")
    (workdir / ".spiceinit").write_text(SPICEINIT)
    return run


def run(deck_path, workdir, timeout=3600):
    """Run ngspice in batch mode on one thread; raise on any error or time-out."""
    return execute(deck_path, workdir, timeout)[0]


def execute(deck_path, workdir, timeout=3600):
    """As run, and also return the CPU seconds of this ngspice process alone.

    The process is reaped with wait4, so that runs in parallel threads each get their own time.
    """
    workdir = Path(workdir)
    env = dict(os.environ, HOME=str(workdir), OMP_NUM_THREADS="1")
    out_path, err_path = workdir / "run.stdout", workdir / "run.stderr"
    with open(out_path, "wb") as out, open(err_path, "wb") as err:
        proc = subprocess.Popen(["ngspice", "-b", str(Path(deck_path).name)],
                                cwd=workdir, env=env, stdin=subprocess.DEVNULL, stdout=out, stderr=err)
    expired = threading.Event()

    def expire():
        if proc.returncode is None:
            expired.set()
            proc.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    try:
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    finally:
        timer.cancel()
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    (workdir / "run.log").write_text(log)
    if expired.is_set():
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck_path}")
    fatal = re.search(r"^\s*(Error|ERROR)\b.*$|simulation\(s\) aborted|doAnalyses: .*|Timestep too small", log, re.M)
    if proc.returncode != 0 or fatal:
        where = fatal.group(0) if fatal else f"exit {proc.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path}: {where} (log in {workdir / 'run.log'})")
    return log, usage.ru_utime


def figures(log):
    """Figures printed as 'name = number' lines."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            continue
    return found


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Run a bench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--timeout", type=int, default=3600)
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "run" / Path(args.deck).stem / args.corner)
    print(f"running {args.deck} at {args.corner} in {workdir}", flush=True)
    deck = prepare(args.deck, args.corner, workdir)
    try:
        log = run(deck, workdir, args.timeout)
    except SimulationError as exc:
        print(exc, file=sys.stderr)
        return 1
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
