"""Bathtub plot of the link model."""

import argparse
import sys

import numpy as np

from . import budget, jitter, model


def edges(result):
    """Deterministic eye edges about the sampling point, and each side's random sigma."""
    early = result["early"]
    late = result["late"]
    early_edge = -(early["margin"] - early["random"])
    late_edge = late["margin"] - late["random"]
    return early_edge, late_edge, early["sigma"], late["sigma"]


def plot(path, link, result, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    early_edge, late_edge, early_sigma, late_sigma = edges(result)
    phase = np.linspace(-0.5 * link.ui, 0.5 * link.ui, 1001)
    ber = np.clip(jitter.bathtub(phase, early_edge, late_edge, early_sigma, late_sigma), 1e-30, 1)
    figure = Figure(figsize=(4, 3), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.semilogy(phase / link.ui, ber, color="tab:blue")
    axes.axhline(1e-12, color="black", linewidth=0.5, linestyle="--")
    for edge in (early_edge, late_edge):
        axes.axvline(edge / link.ui, color="tab:red", linewidth=0.5)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling phase from the sampling point (UI)")
    axes.set_ylabel("BER")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the model's bathtub from a link file.")
    parser.add_argument("link")
    parser.add_argument("--plot", required=True)
    parser.add_argument("--code", type=int, help="trained deskew code; default: the time that centres both eyes")
    args = parser.parse_args(argv)
    try:
        link = model.load(args.link)
        if args.code is None:
            result = budget.margins(link, time=budget.standin_time(link))
        else:
            result = budget.margins(link, code=args.code)
    except (model.LinkError, budget.BudgetError, ValueError) as exc:
        print(f"bathtub failed: {exc}", file=sys.stderr)
        return 1
    title = f"{link.route} route, {link.corner}, model estimate\n{link.source}"
    plot(args.plot, link, result, title)
    print(f"margins {result['early']['margin'] / link.ui:.3f} UI early and "
          f"{result['late']['margin'] / link.ui:.3f} UI late at 1e-12; bathtub written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
