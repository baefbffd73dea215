"""Bathtub plot of d0 and d1 at a locked code."""

import argparse

import numpy as np

from .margin import margin
from .params import UI, load_params
from .report import parse_histogram
from .waveform import SlicerInput


def plot_bathtub(params, code, histogram, picture, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {}
    terms = margin(params, SlicerInput(params), histogram or {code: 1}, curves=curves)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for slicer, colour in (("d0", "tab:blue"), ("d1", "tab:orange")):
        x, ber, mean = curves[slicer]
        axes.semilogy(x / UI, np.maximum(ber, 1e-30), color=colour,
                      label=f"{slicer}: margin {terms[f'margin_{slicer}_ui']:.3f} UI")
        axes.axvline(mean / UI, color=colour, linestyle=":", linewidth=1)
    axes.axhline(1e-12, color="grey", linestyle="--", linewidth=1)
    axes.set_ylim(1e-20, 1)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling phase after the eye centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"{title}, code {code}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("picture")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--histogram")
    parser.add_argument("--title", default="Bathtub, model")
    args = parser.parse_args(argv)
    histogram = parse_histogram(args.histogram) if args.histogram else None
    plot_bathtub(load_params(args.params), args.code, histogram, args.picture, args.title)


if __name__ == "__main__":
    main()
