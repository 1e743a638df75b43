"""Receiver input impedance over the operating grid."""

import argparse
import csv
import itertools
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

ROOT = kit.ROOT
DECK = ROOT / "benches" / "zin.sp"

# Operating range
TEMPS = (-40, 27, 105)
VDDS = (1.71, 1.8, 1.89)
VDD_SUM = 3.6

# Limits
ZIN_MIN = 35.0
ZIN_MAX = 90.0
OFFSET_MAX = 0.020
RAIL_MIN = 0.2

FIGURES = ("zin_high_ohm", "zin_low_ohm", "bias_out_high_v", "vref_v", "bias_out_low_v", "vref_low_v",
           "dcoc_control_high_v", "dcoc_control_low_v")

COLUMNS = ("Process", "Passives", "Temperature (C)", "vdd (V)", "vdd_far (V)", "Zin high (ohm)",
           "Zin low (ohm)", "Out - vref high (mV)", "Out - vref low (mV)", "Control high (V)",
           "Control low (V)", "Result")


@dataclass(frozen=True)
class Condition:
    process: str
    temp: int
    vdd: float
    passives: str

    @property
    def vdd_far(self):
        # Round so that 3.6 - 1.71 prints as 1.89 in the deck and the table
        return round(VDD_SUM - self.vdd, 3)

    @property
    def name(self):
        return f"{self.process}_{self.passives}_{self.temp}C_{self.vdd:.2f}V"

    def header(self, seed=1):
        return kit.condition_header(self.process, self.temp, self.vdd, self.vdd_far, self.passives, seed)


@dataclass
class Verdict:
    condition: Condition
    status: str
    zin_high: float | None = None
    zin_low: float | None = None
    offset_high: float | None = None
    offset_low: float | None = None
    control_high: float | None = None
    control_low: float | None = None
    rail_high: float | None = None
    rail_low: float | None = None
    misses: list = field(default_factory=list)
    marked: set = field(default_factory=set)

    @property
    def meets(self):
        return self.status == "ran" and not self.misses


def conditions(processes=kit.PROCESSES, temps=TEMPS, vdds=VDDS, passives=kit.PASSIVES):
    return [Condition(process, temp, vdd, passive)
            for process, passive, temp, vdd in itertools.product(processes, passives, temps, vdds)]


def judge(condition, figures, status="ran"):
    """Verdict of one condition from its printed figures; a failed run or a missing figure misses."""
    verdict = Verdict(condition, status)
    if status != "ran":
        verdict.misses.append(f"run {status}")
        return verdict

    # Check every figure is there
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    for name in missing:
        verdict.misses.append(f"no {name}")
    value = {name: figures[name] for name in FIGURES if name not in missing}

    # Input impedance in both gains
    for gain in ("high", "low"):
        zin = value.get(f"zin_{gain}_ohm")
        setattr(verdict, f"zin_{gain}", zin)
        if zin is not None and not ZIN_MIN <= zin <= ZIN_MAX:
            verdict.misses.append(f"zin {gain} {zin:.1f} ohm")
            verdict.marked.add(f"zin_{gain}")

    # Output against its reference
    for gain, output, reference in (("high", "bias_out_high_v", "vref_v"), ("low", "bias_out_low_v", "vref_low_v")):
        if output in value and reference in value:
            offset = value[output] - value[reference]
            setattr(verdict, f"offset_{gain}", offset)
            if abs(offset) > OFFSET_MAX:
                verdict.misses.append(f"out - vref {gain} {offset * 1e3:+.1f} mV")
                verdict.marked.add(f"offset_{gain}")

    # Loop control nodes against the rails
    for gain in ("high", "low"):
        control = value.get(f"dcoc_control_{gain}_v")
        if control is None:
            continue
        rail = min(control, condition.vdd - control)
        setattr(verdict, f"control_{gain}", control)
        setattr(verdict, f"rail_{gain}", rail)
        if rail < RAIL_MIN:
            verdict.misses.append(f"control {gain} {control:.3f} V, {rail:.3f} V from a rail")
            verdict.marked.add(f"control_{gain}")
    return verdict


def worst(verdicts, attributes, key):
    """(value, condition, attribute) with the largest key over the attributes that were measured."""
    found = [(getattr(v, a), v.condition, a) for v in verdicts for a in attributes if getattr(v, a) is not None]
    if not found:
        return None
    return max(found, key=lambda item: key(item[0]))


def summary(verdicts):
    return {
        "meet": sum(v.meets for v in verdicts),
        "total": len(verdicts),
        "failed": [v for v in verdicts if v.status != "ran"],
        "zin_lowest": worst(verdicts, ("zin_high", "zin_low"), lambda zin: -zin),
        "zin_highest": worst(verdicts, ("zin_high", "zin_low"), lambda zin: zin),
        "offset_worst": worst(verdicts, ("offset_high", "offset_low"), abs),
        "rail_smallest": worst(verdicts, ("rail_high", "rail_low"), lambda rail: -rail),
    }


def cells(verdict):
    """Table cells of one verdict, with values outside their limit marked by an asterisk."""
    def show(attribute, scale, digits):
        value = getattr(verdict, attribute)
        if value is None:
            return "n/a"
        text = f"{value * scale:.{digits}f}"
        return text + " *" if attribute in verdict.marked else text

    condition = verdict.condition
    if verdict.meets:
        result = "meets"
    elif verdict.status != "ran":
        result = "MISS (run failed)"
    else:
        result = "MISS"
    return [condition.process, condition.passives, str(condition.temp), f"{condition.vdd:.2f}",
            f"{condition.vdd_far:.2f}", show("zin_high", 1, 1), show("zin_low", 1, 1),
            show("offset_high", 1e3, 1), show("offset_low", 1e3, 1), show("control_high", 1, 3),
            show("control_low", 1, 3), result]


def table_text(verdicts):
    rows = [list(COLUMNS)] + [cells(v) for v in verdicts]
    widths = [max(len(row[i]) for row in rows) for i in range(len(COLUMNS))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def number(value, scale=1):
    return "" if value is None else f"{value * scale:.6g}"


def write_csv(verdicts, path):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process", "passives", "temp_c", "vdd_v", "vdd_far_v", "zin_high_ohm", "zin_low_ohm",
                         "offset_high_mv", "offset_low_mv", "control_high_v", "control_low_v", "result",
                         "misses"])
        for v in verdicts:
            writer.writerow([v.condition.process, v.condition.passives, v.condition.temp, v.condition.vdd,
                             v.condition.vdd_far, number(v.zin_high), number(v.zin_low),
                             number(v.offset_high, 1e3), number(v.offset_low, 1e3), number(v.control_high),
                             number(v.control_low), "meets" if v.meets else "miss", "; ".join(v.misses)])


def rst_table(verdicts, title):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [list(COLUMNS)] + [cells(v) for v in verdicts]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def summary_text(verdicts):
    found = summary(verdicts)

    def where(item, unit, scale=1, digits=1, signed=False):
        if item is None:
            return "n/a"
        value, condition, attribute = item
        gain = attribute.split("_")[-1]
        sign = "+" if signed else ""
        return f"{value * scale:{sign}.{digits}f} {unit} ({gain} gain, {condition.name})"

    lines = [f"{found['meet']} of {found['total']} conditions meet every limit"]
    if found["failed"]:
        lines.append(f"{len(found['failed'])} runs failed: {' '.join(v.condition.name for v in found['failed'])}")
    lines += [
        f"lowest input impedance: {where(found['zin_lowest'], 'ohm')}",
        f"highest input impedance: {where(found['zin_highest'], 'ohm')}",
        f"worst output minus vref: {where(found['offset_worst'], 'mV', 1e3, signed=True)}",
        f"smallest control distance to a rail: {where(found['rail_smallest'], 'V', digits=3)}",
    ]
    return "\n".join(lines)


def run_condition(condition, out, timeout):
    """One ngspice run of the zin bench in the condition's own folder."""
    folder = out / condition.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").unlink(missing_ok=True)
    started = time.time()
    try:
        deck = kit.prepare(DECK, None, folder, header_text=condition.header())
        log = kit.run(deck, folder, timeout)
    except (kit.SimulationError, OSError) as exc:
        return judge(condition, {}, status=f"failed: {exc}"), time.time() - started
    return judge(condition, kit.figures(log)), time.time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the receiver input impedance bench over the whole "
                                                 "operating range and judge each condition.")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, one core each")
    parser.add_argument("--cells", choices=("schematic", "extracted"), default="extracted",
                        help="TIA netlist to simulate")
    parser.add_argument("--process", nargs="+", choices=kit.PROCESSES, default=list(kit.PROCESSES))
    parser.add_argument("--temp", nargs="+", type=int, choices=TEMPS, default=list(TEMPS))
    parser.add_argument("--vdd", nargs="+", type=float, choices=VDDS, default=list(VDDS))
    parser.add_argument("--passives", nargs="+", choices=kit.PASSIVES, default=list(kit.PASSIVES))
    parser.add_argument("--timeout", type=int, default=600, help="seconds a run")
    parser.add_argument("--out", default=str(ROOT / "build" / "grid"))
    args = parser.parse_args(argv)

    # Select the TIA netlist
    os.environ["SICFWD_CELLS"] = args.cells
    try:
        tia = kit.cell_file(ROOT / "circuits" / "tia.sp")
    except kit.SimulationError as exc:
        print(f"grid: {exc}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    grid = conditions(args.process, args.temp, args.vdd, args.passives)
    print(f"grid: {len(grid)} conditions of {DECK.relative_to(ROOT)} on {args.jobs} workers into {out}, "
          f"TIA from {tia.relative_to(ROOT)}", flush=True)

    # Run and report each condition as it ends
    verdicts = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_condition, condition, out, args.timeout) for condition in grid]
        for done, future in enumerate(as_completed(futures), 1):
            verdict, seconds = future.result()
            verdicts[verdict.condition] = verdict
            state = "meets" if verdict.meets else "MISS: " + ", ".join(verdict.misses)
            print(f"[{done:3d}/{len(grid)}] {verdict.condition.name:24s} {seconds:5.1f} s  {state}", flush=True)
    ordered = [verdicts[condition] for condition in grid]

    # Write the table, its CSV and its RST
    print()
    print(table_text(ordered))
    print()
    print(summary_text(ordered))
    write_csv(ordered, out / "grid.csv")
    title = f"Input impedance and operating point, {args.cells} TIA"
    (out / "grid.rst").write_text(rst_table(ordered, title))
    print(f"grid: table written to {out / 'grid.csv'} and {out / 'grid.rst'}", flush=True)
    return 0 if all(v.meets for v in ordered) else 1


if __name__ == "__main__":
    sys.exit(main())
