#!/usr/bin/env python3
import math
import os
import sys

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import post
import rawfile
from harmonics import amplitude_pp, hd3_dbc
from response import MeasureError

F0 = 5e6
HD3_CYCLES = 10
LEVELS_MVPP = (50, 100, 200, 300, 400, 500)
NOISE_BLOCKS = {"xbp": "bp", "xlp": "lp", "xp3": "p3", "xbuf": "buf", "xbias": "bias", "xrb": "rb"}


CheckError = post.CheckError


# NOISE CONTRIBUTIONS

def read_parts(path):
    """Read ngspice's 'print all' of a one-point noise1 plot into {name: value}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, number = line.rpartition("=")
        if not equals:
            raise CheckError(f"{path}: line does not parse: {line!r}")
        try:
            values[name.strip()] = float(number)
        except ValueError:
            raise CheckError(f"{path}: value does not parse: {line!r}") from None
    for needed in ("onoise_spectrum", "frequency"):
        if needed not in values:
            raise CheckError(f"{path}: no {needed}")
    return values


def device_totals(values):
    """Names that carry a device's total: those that other names extend with '_'."""
    names = sorted(name for name in values if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = []
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if following.startswith(name + "_"):
            totals.append(name)
    return totals


def noise_parts(values):
    total = values["onoise_spectrum"]
    if not total > 0.0:
        raise CheckError(f"output noise is {total}")

    # ngspice lists each contribution as a root density, so a negative power shows up as a nan,
    # or, if it were clipped, as a sum of squares above the total.
    bad = [name for name, value in values.items() if math.isnan(value) or value < 0.0]
    totals = device_totals(values)
    if not totals:
        raise CheckError("no device contributions listed")
    power = sum(values[name] ** 2 for name in totals)
    figures = {"parts_bad": len(bad),
               "parts_count": len(totals),
               "parts_rss_err_pct": 100.0 * (math.sqrt(power) / total - 1.0),
               "parts_f_mhz": values["frequency"] / 1e6}

    rppd = [name for name in totals if name.endswith(".nr1")]
    rppd_power = sum(values[name] ** 2 for name in rppd)
    figures["rppd_count"] = len(rppd)
    figures["rppd_out_nv"] = 1e9 * math.sqrt(rppd_power)
    figures["rppd_share_pct"] = 100.0 * rppd_power / total ** 2
    figures["rsource_share_pct"] = 100.0 * values.get("onoise_rsource", 0.0) ** 2 / total ** 2
    for prefix, label in NOISE_BLOCKS.items():
        block = [name for name in totals if name.split(".")[1:3] == ["xdut", prefix]]
        share = sum(values[name] ** 2 for name in block) / total ** 2
        figures[f"share_{label}_pct"] = 100.0 * share
    return figures


def noise(folder):
    return noise_parts(read_parts(os.path.join(folder, "noise_parts.txt")))


# HD3 AGAINST LEVEL

def hd3_level(folder):
    figures = {}
    for level in LEVELS_MVPP:
        name = f"hd3_{level}.raw"
        plots = rawfile.read(os.path.join(folder, name))
        if len(plots) != 1 or plots[0].complex or plots[0].names[0] != "time":
            raise CheckError(f"{name} is not one transient plot")
        plot = plots[0]
        vout = plot.vector("vout").real
        try:
            figures[f"hd3_dbc_{level}"] = hd3_dbc(plot.scale, vout, F0, HD3_CYCLES)
            figures[f"vout_pp_mv_{level}"] = 1000.0 * amplitude_pp(plot.scale, vout, F0, HD3_CYCLES)
        except MeasureError as error:
            raise CheckError(f"{name}: {error}") from None
    return figures


BENCHES = {"noise": noise, "hd3_level": hd3_level}


def main(argv):
    return post.main(argv, BENCHES, "datasheet_post.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
