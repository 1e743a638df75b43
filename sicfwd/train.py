"""Training on the link model: one lane of the logic in Icarus, as the lane bench uses it."""

import argparse
import hashlib
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
BUILD = ROOT / "build" / "logic" / "train"
LANE_STATUS = {0: "idle", 1: "busy", 2: "ready", 3: "offset out of range", 4: "no eye",
               5: "no marker", 6: "time-out", 7: "end of range"}
STATES = {0: "idle", 1: "link-up", 2: "acquire", 3: "trim", 4: "deskew", 5: "marker", 6: "skew",
          7: "start", 8: "mission", 9: "track burst", 10: "failed"}
CLK_PERIOD = 8e-9
RESULT_KEYS = ("state", "lane_status", "gain_high", "trim_even", "trim_odd", "deskew", "width", "cycles")


def rtl_sources():
    package = ROOT / "rtl" / "sicfwd_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    return [package] + others + [BENCH / "logic_channel.sv", BENCH / "tb_logic.sv", BENCH / "tb_train.sv"]


def parse_results(text):
    """Read the 'result NAME VALUE' lines; every key must be there exactly once."""
    found = {}
    for name, value in re.findall(r"^result (\w+) (-?\d+)$", text, re.MULTILINE):
        if name in found:
            raise ValueError(f"result {name} printed twice")
        found[name] = int(value)
    missing = [key for key in RESULT_KEYS if key not in found]
    if missing:
        raise ValueError(f"training printed no {missing}")
    return found


def parse_steps(text):
    """Time in each sequencer state from 'state S cycle C' lines, in the order entered."""
    entries = [(int(state), int(cycle)) for state, cycle in
               re.findall(r"^state (\d+) cycle (\d+)$", text, re.MULTILINE)]
    if not entries:
        raise ValueError("training printed no state changes")
    for (_, before), (_, after) in zip(entries, entries[1:]):
        if after < before:
            raise ValueError(f"state change at cycle {after} after one at cycle {before}")
    steps = []
    for (state, start), (_, stop) in zip(entries, entries[1:]):
        if state not in STATES:
            raise ValueError(f"unknown sequencer state {state}")
        steps.append((STATES[state], start, stop - start))
    return steps


def parse_trace(text):
    """Error count of each deskew code, from 'code count' lines; all 128 codes must be there."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"unreadable trace line {line!r}")
        counts[int(fields[0])] = int(fields[1])
    if sorted(counts) != list(range(128)):
        raise ValueError(f"trace holds {len(counts)} codes, not 128")
    return [counts[code] for code in range(128)]


def train(link_json_path, route, seed=1, workdir=None):
    """Train lane 0 on the link parameters and return the codes the logic found."""
    sys.path.insert(0, str(BENCH))
    import link_tables
    if route not in ("long", "short"):
        raise ValueError(f"route {route!r} is neither long nor short")
    link = link_tables.load_link(link_json_path)

    text = pathlib.Path(link_json_path).read_bytes()
    folder = pathlib.Path(workdir).resolve() if workdir else BUILD / hashlib.sha1(
        text + route.encode() + str(seed).encode()).hexdigest()[:12]
    folder.mkdir(parents=True, exist_ok=True)
    print(f"training on {link_json_path} ({route} route) in {folder}")
    link_tables.write_table(folder / "table.mem", link_tables.parity_tables(link, seed=seed))
    (folder / "unused.mem").write_text("00000000\n")
    for index in range(32):
        lane = {"seed": seed + index} if index == 0 else {"enabled": False}
        link_tables.write_lane(folder, index, link, lane,
                               (folder / "table.mem") if index == 0 else (folder / "unused.mem"))

    binary = folder / "train.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_train", "-o", str(binary)]
                   + [str(path) for path in rtl_sources()], check=True, capture_output=True, text=True)
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    gain_high = 1 if route == "long" else 0
    run = subprocess.run(["vvp", "-n", str(binary), f"+channel_dir={folder}", f"+trace={trace}",
                          f"+gain_high={gain_high}"], capture_output=True, text=True, check=True, cwd=folder)
    results = parse_results(run.stdout)
    if results["state"] != 8:
        raise RuntimeError(f"training did not reach mission: lane status "
                           f"{LANE_STATUS.get(results['lane_status'], results['lane_status'])}, "
                           f"sequencer state {results['state']}")
    return {
        "gain_high": results["gain_high"],
        "trim_even": results["trim_even"],
        "trim_odd": results["trim_odd"],
        "deskew": results["deskew"],
        "width": results["width"],
        "errors": parse_trace(trace.read_text()),
        "steps": parse_steps(run.stdout),
        "link": str(link_json_path),
        "route": route,
    }


def plot(result, path):
    """Error count against deskew code, with the kept code marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    counts = [max(count, 0.5) for count in result["errors"]]
    figure, axes = plt.subplots(figsize=(6.0, 2.6), dpi=100)
    axes.semilogy(range(128), counts, drawstyle="steps-mid", color="tab:blue", label="errors over 256 words")
    axes.axvline(result["deskew"], color="tab:red", linestyle="--",
                 label=f"kept code {result['deskew']} (window {result['width']})")
    axes.set_xlabel("deskew code")
    axes.set_ylabel("errors (0 drawn at 0.5)")
    axes.set_xlim(0, 127)
    axes.set_title(f"Training, lane 0, {pathlib.Path(result['link']).name}", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("link", help="link parameter file of the model")
    parser.add_argument("--route", required=True, choices=["long", "short"])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--json", help="also write the result here")
    parser.add_argument("--plot", help="draw the error count against code here")
    args = parser.parse_args(argv)
    result = train(args.link, args.route, args.seed)
    for key in ("gain_high", "trim_even", "trim_odd", "deskew", "width"):
        print(f"{key} = {result[key]}")
    print("errors = " + " ".join(str(count) for count in result["errors"]))
    for name, start, cycles in result["steps"]:
        print(f"step {name}: from cycle {start}, {cycles} cycles, {cycles * CLK_PERIOD * 1e6:.2f} us")
    if args.plot:
        plot(result, args.plot)
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
