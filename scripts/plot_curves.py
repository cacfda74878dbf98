#!/usr/bin/env python3
"""Draws doc/tune.png and doc/burst.png from the raw files of a signoff run."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import rawfile

CODES = (1, 2, 8, 18, 31)
CORNERS = (("tt", "-"), ("ss_hot", ":"), ("ff_cold", "--"))


def tune(run, out):
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for corner, style in CORNERS:
        for index, code in enumerate(CODES):
            plot = rawfile.read(run / "tune" / corner / f"tune_c{code}.raw")[0]
            gain = 20 * np.log10(np.abs(plot.vector("vout") / plot.vector("vin")))
            label = f"code {code}" if corner == "tt" else None
            axis.semilogx(plot.scale / 1e6, gain, style, color=f"C{index}", label=label)
    axis.set_xlim(0.5, 30)
    axis.set_ylim(-20, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_title("Tuning: tt solid, ss_hot dotted, ff_cold dashed (drawn integ core)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower center", ncol=5, fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tune.png")


def burst(run, out):
    plot = rawfile.read(run / "typ" / "tt" / "typ_tran.raw")[0]
    time = plot.scale * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    for name, label in (("vin", "VIN"), ("vout", "VOUT")):
        trace = plot.vector(name).real
        axis.plot(time, 1000 * (trace - trace[time < 1.9].mean()), label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("signal about its DC level (mV)")
    axis.set_title("8-cycle 5 MHz transducer burst, code 8, tt (drawn integ core)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "burst.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/abalune/spec", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    arguments = parser.parse_args()
    try:
        tune(arguments.run, arguments.out)
        burst(arguments.run, arguments.out)
    except rawfile.RawError as error:
        sys.exit(f"plot_curves: {error}")


if __name__ == "__main__":
    main()
