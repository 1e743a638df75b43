"""Parallel fingers of an extracted netlist merged into multi-finger devices."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_params(fields, line):
    params = {}
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"parameter {field!r} has no value in {line!r}")
        try:
            params[key.lower()] = float(value)
        except ValueError as exc:
            raise NetlistError(f"parameter {field!r} is not a number in {line!r}") from exc
    return params


def merge(text):
    """Return the netlist with every group of parallel MOSFET fingers as one device.

    Fingers are parallel when model, gate, bulk, length and the pair of drain and source
    nets agree. A finger whose drain and source are swapped against the first one adds its
    drain area to the source and the other way round.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    head, body, tail = lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]

    groups = {}
    order = []
    others = []
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            others.append(line)
            continue
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line!r}")
        if fields[0][0] in "Xx" and len(fields) >= 6 and MOS.match(fields[5]):
            drain, gate, source, bulk, model = fields[1:6]
            params = parse_params(fields[6:], line)
            missing = [key for key in ("w", "l") + AREAS if key not in params]
            if missing:
                raise NetlistError(f"{fields[0]} has no {missing}")
            key = (model, gate, bulk, frozenset((drain, source)), params["l"])
            if key not in groups:
                groups[key] = {"name": fields[0], "drain": drain, "source": source, "nf": 0,
                               "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "gate": gate,
                               "bulk": bulk, "model": model, "l": params["l"]}
                order.append(key)
            group = groups[key]
            same = drain == group["drain"]
            group["nf"] += int(params.get("nf", 1))
            group["w"] += params["w"]
            group["ad"] += params["ad"] if same else params["as"]
            group["as"] += params["as"] if same else params["ad"]
            group["pd"] += params["pd"] if same else params["ps"]
            group["ps"] += params["ps"] if same else params["pd"]
        elif fields[0][0] in "XxCcRr":
            others.append(line)
        else:
            raise NetlistError(f"unknown element {line!r}")

    if not order:
        raise NetlistError("the subcircuit holds no MOSFET finger")
    merged = []
    for key in order:
        g = groups[key]
        merged.append(f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['bulk']} {g['model']} "
                      f"ad={g['ad']:.6g} pd={g['pd']:.6g} as={g['as']:.6g} ps={g['ps']:.6g} "
                      f"w={g['w']:.6g} l={g['l']:.6g} nf={g['nf']}")
    return "\n".join(head + merged + others + tail) + "\n", len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    text = source.read_text()
    fingers = sum(1 for line in text.splitlines() if MOS.search(" ".join(line.split()[5:6])))
    result, devices = merge(text)
    header = f"* merged from {source.name} by layout/merge.py, {fingers} fingers into {devices} devices\n"
    target.write_text(result.replace("\n", "\n" + header, 1))
    print(f"merge: {fingers} fingers of {source} into {devices} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
