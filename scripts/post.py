#!/usr/bin/env python3
import os
import re
import sys

# The arrays are small, so BLAS threads would only add start-up time.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

import rawfile
from burst import burst
from harmonics import amplitude_pp, hd3_dbc
from rawfile import RawError
from response import MeasureError, bandpass, integrator
from settle import settling_time, step_disturbance_db
from znode import ratios, reflected_pct, worst

F0 = 5e6
BURST_START = 2e-6
BURST_CYCLES = 8
HD3_CYCLES = 10
PEAK_GAIN_DB = (3.0, 9.0)
HD3_PP_MV = (180.0, 220.0)
TUNE_CODES = (1, 2, 8, 18, 31)
WAKE_STEP = 3e-6
WAKE_TONES = (("low", 2.5e6), ("mid", 5e6), ("top", 7.5e6))
SKEW_STEP = 1.5e-6
OFFSET_FILE = re.compile(r"^vin_offset_(-?\d+)mv(_op)?\.raw$")
OFFSET_JUDGED_MV = 50
OFFSET_NODES = {"vin": "vin", "bp": "xdut.bp", "lp": "xdut.lp", "vout": "vout"}


class CheckError(Exception):
    pass


# LOADING

def _plot(folder, name, kind=None):
    plots = rawfile.read(os.path.join(folder, name))
    if len(plots) != 1:
        raise RawError(f"{name} holds {len(plots)} plots, expected one")
    plot = plots[0]
    if kind == "ac" and not plot.complex:
        raise RawError(f"{name} is not an AC plot ({plot.name})")
    if kind == "tran" and (plot.complex or plot.names[0] != "time"):
        raise RawError(f"{name} is not a transient plot ({plot.name})")
    return plot


def _ac(folder, name, vin, vout):
    plot = _plot(folder, name, "ac")
    with np.errstate(divide="ignore", invalid="ignore"):
        return plot.scale, plot.vector(vout) / plot.vector(vin)


def _real(plot, name):
    vector = plot.vector(name)
    if np.iscomplexobj(vector):
        if np.any(vector.imag):
            raise MeasureError(f"vector {name} is complex")
        vector = vector.real
    return vector


def _traces(folder, name, nodes):
    """Time and the real node voltages of a one-plot transient file."""
    plot = _plot(folder, name, "tran")
    try:
        return plot.scale, [_real(plot, node) for node in nodes]
    except (RawError, MeasureError) as error:
        raise type(error)(f"{name}: {error}") from None


def _per_node(name, node, measure, *args):
    try:
        return measure(*args)
    except MeasureError as error:
        raise MeasureError(f"{name}, v({node}): {error}") from None


def _peak_in_range(fit, what):
    low, high = PEAK_GAIN_DB
    if not low <= fit["gain_db"] <= high:
        raise CheckError(f"{what}: peak gain {fit['gain_db']:.2f} dB outside {low:g}..{high:g} dB")


def _burst(folder, name):
    plot = _plot(folder, name, "tran")
    return burst(plot.scale, _real(plot, "vin"), _real(plot, "vout"), BURST_START, F0, BURST_CYCLES)


# BENCHES

def tune(folder):
    figures = {}
    centres = []
    for code in TUNE_CODES:
        name = f"tune_c{code}.raw"
        try:
            fit = bandpass(*_ac(folder, name, "vin", "vout"))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        _peak_in_range(fit, name)
        centres.append(fit["fc"])
        figures[f"f{code}_mhz"] = fit["fc"] / 1e6
        if code == 8:
            q8 = fit["q"]
    if np.any(np.diff(centres) <= 0.0):
        listing = ", ".join(f"{fc / 1e6:.4g}" for fc in centres)
        raise CheckError(f"centre frequency not increasing with code: {listing} MHz")
    figures["q8"] = q8
    return figures


def integ(folder):
    fit = integrator(*_ac(folder, "integ.raw", "in", "out"))
    return {"g0_db": fit["g0_db"],
            "fu_mhz": fit["fu"] / 1e6,
            "phase_deg": fit["phase_fu_deg"],
            "phase_err_deg": fit["phase_err_deg"],
            "band_lo_mhz": np.nan if fit["band_lo"] is None else fit["band_lo"] / 1e6,
            "band_hi_mhz": np.nan if fit["band_hi"] is None else fit["band_hi"] / 1e6}


def near5(folder):
    fit = bandpass(*_ac(folder, "near5_ac.raw", "vin", "vout"))
    _peak_in_range(fit, "near5_ac.raw")
    ring = _burst(folder, "near5_tran.raw")
    return {"fc_err_pct": 100.0 * abs(fit["fc"] - F0) / F0,
            "q": fit["q"],
            "gain_db": ring["gain_db"],
            "decay_db": ring["decay_db"]}


def hd3(folder):
    plot = _plot(folder, "hd3.raw", "tran")
    vout = _real(plot, "vout")
    swing = amplitude_pp(plot.scale, vout, F0, HD3_CYCLES) * 1000.0
    low, high = HD3_PP_MV
    if not low <= swing <= high:
        raise CheckError(f"hd3.raw: output swing {swing:.1f} mVpp outside {low:g}..{high:g} mVpp")
    return {"hd3_dbc": hd3_dbc(plot.scale, vout, F0, HD3_CYCLES), "vout_pp_mv": swing}


def typ(folder):
    fit = bandpass(*_ac(folder, "typ_ac.raw", "vin", "vout"))
    ring = _burst(folder, "typ_tran.raw")
    return {"fc_mhz": fit["fc"] / 1e6, "vout_pp_mv": ring["vout_pp_mv"], "gain_db": ring["gain_db"]}


def znode(folder):
    plot = _plot(folder, "znode.raw")
    code = _real(plot, "code")
    table = {}
    reflect = []
    for node in ("bp", "lp"):
        table[node] = (code, ratios(code, _real(plot, f"geq_{node}"), _real(plot, f"gneg_{node}")))
        reflect.append(reflected_pct(_real(plot, f"yre_{node}"), _real(plot, f"w0c_{node}")))
    least, least_code, least_node = worst(table)
    return {"ratio_min": least, "ratio_code": least_code,
            "ratio_node": ("bp", "lp").index(least_node), "reflect_pct": max(reflect)}


def off(folder):
    # the code nearest 2.5 MHz, the code nearest 5 MHz and code 31, each under its own tone
    times = {}
    for label, tone in WAKE_TONES:
        name = f"off_{label}.raw"
        t, (wake,) = _traces(folder, name, ("vwake",))
        times[label] = _per_node(name, "vwake", settling_time, t, wake, WAKE_STEP, tone) * 1e6
    return {"wakeup_us": times["mid"], "wakeup_low_us": times["low"], "wakeup_top_us": times["top"]}


def skew(folder):
    t, (clean, skewed) = _traces(folder, "skew.raw", ("vclean", "vskew"))
    clean_db = _per_node("skew.raw", "vclean", step_disturbance_db, t, clean, SKEW_STEP, F0)
    skew_db = _per_node("skew.raw", "vskew", step_disturbance_db, t, skewed, SKEW_STEP, F0)
    return {"skew_excess_db": skew_db - clean_db, "clean_db": clean_db, "skew_db": skew_db}


def _offset_label(millivolts):
    return f"m{-millivolts}" if millivolts < 0 else f"p{millivolts}" if millivolts > 0 else "0"


def vin_offset(folder):
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise RawError(f"cannot list {folder}: {error.strerror}") from None
    found = [match for match in map(OFFSET_FILE.match, names) if match]
    offsets = sorted({int(match.group(1)) for match in found})
    for millivolts in offsets:
        for name in (f"vin_offset_{millivolts}mv.raw", f"vin_offset_{millivolts}mv_op.raw"):
            if name not in names:
                raise RawError(f"{name} missing")
    missing = [value for value in (0, -OFFSET_JUDGED_MV, OFFSET_JUDGED_MV) if value not in offsets]
    if missing:
        raise CheckError(f"no response at {', '.join(f'{value:+d}' for value in missing)} mV")

    fits, levels = {}, {}
    for millivolts in offsets:
        name = f"vin_offset_{millivolts}mv.raw"
        try:
            fits[millivolts] = bandpass(*_ac(folder, name, "vin", "vout"))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        plot = _plot(folder, f"vin_offset_{millivolts}mv_op.raw")
        try:
            vref = _real(plot, "vref")[0]
            levels[millivolts] = {label: 1000.0 * (_real(plot, node)[0] - vref) for label, node in OFFSET_NODES.items()}
        except (RawError, MeasureError) as error:
            raise type(error)(f"vin_offset_{millivolts}mv_op.raw: {error}") from None
    _peak_in_range(fits[0], "vin_offset_0mv.raw")

    figures = {}
    centre = fits[0]["fc"]
    for millivolts in offsets:
        label = _offset_label(millivolts)
        fit = fits[millivolts]
        figures[f"fc_mhz_{label}"] = fit["fc"] / 1e6
        figures[f"fc_shift_pct_{label}"] = 100.0 * (fit["fc"] / centre - 1.0)
        figures[f"q_{label}"] = fit["q"]
        figures[f"gain_db_{label}"] = fit["gain_db"]
        for node, level in levels[millivolts].items():
            figures[f"{node}_mv_{label}"] = level

    # Q's window is symmetric about 2, so the value farther from 2 decides
    judged = [value for value in offsets if 0 < abs(value) <= OFFSET_JUDGED_MV]
    figures["fc_shift_50mv_pct"] = max(abs(figures[f"fc_shift_pct_{_offset_label(value)}"]) for value in judged)
    q_values = [fits[value]["q"] for value in judged]
    figures["q_50mv_min"] = min(q_values)
    figures["q_50mv_max"] = max(q_values)
    figures["q_50mv_worst"] = max(q_values, key=lambda q: abs(q - 2.0))
    return figures


BENCHES = {"tune": tune, "integ": integ, "near5": near5, "hd3": hd3, "typ": typ, "znode": znode,
           "off": off, "skew": skew, "vin_offset": vin_offset}


# COMMAND LINE

def main(argv, benches=BENCHES, script="post.py"):
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: {script} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 1
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # Figures are printed only when the whole bench succeeds.
    try:
        figures = benches[argv[1]](folder)
    except (RawError, MeasureError, CheckError) as error:
        print(f"{argv[1]}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
