"""Skewed and crossed corners."""

import argparse
import csv
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

ROOT = kit.ROOT
PYTHON = sys.executable

# Corners beyond the specification's three: skewed process, and the crossings of process,
# supply, temperature and passives that the specification's ranges allow
CORNERS = ("sf", "fs", "ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high")

# Shortest bench of each block
BENCHES = ("zin", "dcoc", "slicer", "deserializer", "deskew", "clock_rx", "tx")


def log(message):
    print(message, flush=True)


def command(corner, bench, folder):
    if bench == "lane_long":
        return [PYTHON, "-m", "sicfwd.lane", "--route", "long", "--corner", corner, "--dir", str(folder)]
    return [PYTHON, "-m", "sicfwd.kit", str(ROOT / "benches" / f"{bench}.sp"), "--corner", corner,
            "--dir", str(folder)]


def run_job(corner, bench, out):
    """One bench at one corner in its own folder; figures from its 'name = value' lines."""
    folder = out / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    proc = subprocess.run(command(corner, bench, folder), cwd=ROOT, capture_output=True, text=True)
    (folder / "output.log").write_text(proc.stdout + proc.stderr)
    figures = kit.figures(proc.stdout)
    status = "ran" if proc.returncode == 0 else f"failed (exit {proc.returncode})"
    log(f"{corner:18s} {bench:14s} {status}, {time.time() - started:.0f} s wall, {len(figures)} figures")
    return {"corner": corner, "bench": bench, "status": status, "figures": figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench and the long-route lane "
                                                 "at the skewed and crossed corners.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES) + ["lane_long"])
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, one core each")
    parser.add_argument("--out", default=str(ROOT / "build" / "corners"))
    args = parser.parse_args(argv)

    for corner in args.corners:
        kit.corner(corner)
    out = Path(args.out)
    jobs = [(corner, bench) for corner in args.corners for bench in args.benches]
    log(f"corners: {len(jobs)} runs on {args.jobs} workers into {out}")

    # Run the lanes first, because they are the longest
    jobs.sort(key=lambda job: job[1] != "lane_long")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_job(job[0], job[1], out), jobs))

    # Write every figure, failed runs included
    table = out / "results.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "status", "figure", "value"])
        for result in results:
            if not result["figures"]:
                writer.writerow([result["corner"], result["bench"], result["status"], "", ""])
            for name, value in result["figures"].items():
                writer.writerow([result["corner"], result["bench"], result["status"], name, f"{value:.6g}"])
    log(f"corners: figures written to {table}")
    failed = [f"{r['corner']}/{r['bench']}" for r in results if r["status"] != "ran"]
    if failed:
        log(f"corners: {len(failed)} runs failed: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
