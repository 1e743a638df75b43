"""Known-answer decks for the offset loop hand-over measurement."""

from pathlib import Path

HERE = Path(__file__).parent
PERIOD_NS = 63.5
FIRST_NS = 17.0


def output_points(up_mv, down_mv):
    """20 mV over the preamble, 5 mV from the hand-over, up_mv in period 10 and down_mv in period 20."""
    points = [(0.0, 20.0), (FIRST_NS - 0.001, 20.0)]
    for index in range(32):
        level = up_mv if index == 10 else down_mv if index == 20 else 5.0
        start = FIRST_NS + index * PERIOD_NS
        points += [(start, level), (start + PERIOD_NS - 0.001, level)]
    return points


def deck(title, up_mv, down_mv, stop="2.0805u", with_mean=True):
    pairs = [f"{t:.3f}n {0.8 + v / 1000:.4f}" for t, v in output_points(up_mv, down_mv)]
    rows = ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines = [f"* {title}, written by tests/cases/make_dcoc_handover.py", "",
             "* reference at 0.8 V", "vvref vref 0 0.8", "rvref vref 0 1meg", ""]
    if with_mean:
        lines += ["* mean node 12 mV above vref at the hand-over", "vmean mean 0 0.812", "rmean mean 0 1meg", ""]
    lines += [f"* output 20 mV above vref in the preamble, 5 mV from 17 ns, {up_mv:g} mV in period 10 "
              f"and {down_mv:g} mV in period 20", "vout out 0 pwl("] + rows + [")", "rout out 0 1meg", "",
              ".control", f"tran 1n {stop} 0 1n", ".endc",
              ".include ../../benches/dcoc_handover_measure.sp", ".end", ""]
    return "\n".join(lines)


def main():
    cases = {
        "dcoc_handover_up.sp": deck("hand-over measurement, largest move upward", 11, 2),
        "dcoc_handover_down.sp": deck("hand-over measurement, largest move downward", 8, -1),
        "dcoc_handover_no_mean.sp": deck("hand-over measurement without the mean node", 11, 2, with_mean=False),
        "dcoc_handover_short.sp": deck("hand-over measurement on a trace that ends early", 11, 2, stop="1.5u"),
    }
    for name, text in cases.items():
        print(f"writing {name}")
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
