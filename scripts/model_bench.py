#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

import rawfile
from response import MeasureError, bandpass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "model", "cccii.va")
SUPPLY = os.path.join(ROOT, "benches", "supply.inc")
TOP = [os.path.join(ROOT, "spice", "abalune.spice"), os.path.join(ROOT, "spice", "integn.spice")]

CODES = range(1, 32)
CHECK_CODES = (2, 8, 18)
ISS_REF = 8e-6
ISS_GRID = (1.0e-6, 1.5e-6, 2.5e-6, 4e-6, 6e-6, 9e-6, 13e-6, 19e-6, 26e-6, 34e-6)
F_LOW = 1e3       # Rx, gains and Rz
F_CAP = 1e6       # Cy and Cz
F_POLE = 5e6      # mirror poles, from the phase of i_z / i_x
BLOCK_SWEEP = "dec 20 1k 100meg"
FILTER_SWEEP = "dec 100 100k 100meg"


class BenchError(Exception):
    pass


# SIMULATION

def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as out:
        text = out.read()
    if status != 0 or "error" in text.lower().replace("reltol", ""):
        lines = [line for line in text.splitlines() if "rror" in line][:5]
        raise BenchError(f"{name}: ngspice failed (exit {status}): " + " | ".join(lines))
    return text


def read_plot(folder, name):
    plots = rawfile.read(os.path.join(folder, name))
    if len(plots) != 1:
        raise BenchError(f"{name} holds {len(plots)} plots, expected one")
    return plots[0]


def head(header, netlist, title):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            ".control\nset num_threads=1\n.endc\n")


# BLOCK RUNS
# Every conveyor gets its I_SS from a current source into its ISS diode, as bmirror feeds it.
# Y, X and Z sit on VREF through 0 V sources, so each current is read where it flows.

BLOCKS = """
* The rings of the isolated wells (VQ) sit on VDD, which carries no AC in these runs.
.param iss=8u ay=0 az=0 aza=0 azb=0
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

* P: cccii_p
vyp yp vref dc 0 ac {ay}
vxp xp vref 0
vzp zp vref dc 0 ac {az}
ip vdd issp {iss}
xp vdd 0 yp xp zp issp vdd cccii_p

* N: cccii_n
vyn yn vref dc 0 ac {ay}
vxn xn vref 0
vzan zan vref dc 0 ac {aza}
vzbn zbn vref dc 0 ac {azb}
in vdd issn {iss}
xn vdd 0 yn xn zan zbn issn vdd cccii_n

* negres, X on VREF and X open
vng ng vref dc 0 ac {ay}
vxg xg vref 0
ig vdd issg {iss}
xg vdd 0 ng xg issg vdd negres
vno no vref dc 0 ac {ay}
rxo xo vref 1g
io vdd isso {iss}
xo vdd 0 no xo isso vdd negres

* rzero cells on the ISS diode of a conveyor, as in integ and integn
vrb rsb vref dc 0 ac {ay}
vrl rsl vref dc 0 ac {ay}
ir vdd issr {iss}
xr vdd 0 vref vref vref issr vdd cccii_p
xrb 0 rsb vref issr rzero_bp
xrl 0 rsl vref issr rzero_lp

* integ as drawn, OUT held at VREF, so that only P1's Z current flows into vzi
vyi yi vref dc 0 ac {ay}
vzi zi vref dc 0 ac {az}
ii vdd issi {iss}
iin vdd issni {iss}
xi vdd 0 yi zi vref issi issni vdd vdd vdd vdd vdd vdd integ

* sfbuf input, at its fixed I_B and 2 pF
vbi bi vref dc 0 ac {ay}
ibb bib 0 10u
xbf vdd 0 bi bo bib 0 vdd sfbuf
cbo bo 0 2p
"""

BLOCK_VECTORS = ("i(vyp) i(vxp) i(vzp) i(vyn) i(vxn) i(vzan) i(vzbn) i(vng) i(vxg) i(vno) i(vrb) i(vrl) "
                 "i(vbi) i(vyi) i(vzi)")


def block_deck(header, netlist):
    lines = [head(header, netlist, "Abalune model: conveyor, rzero and sfbuf block runs"), BLOCKS,
             ".control"]
    for index, iss in enumerate(ISS_GRID):
        for drive, sources in (("y", "ay=1 az=0 aza=0 azb=0"), ("za", "ay=0 az=1 aza=1 azb=0"),
                               ("zb", "ay=0 az=0 aza=0 azb=1")):
            lines.append(f"alterparam iss = {iss:.6g}")
            for setting in sources.split():
                name, value = setting.split("=")
                lines.append(f"alterparam {name} = {value}")
            lines += ["reset", f"ac {BLOCK_SWEEP}", f"write block_{index}_{drive}.raw {BLOCK_VECTORS}",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def at(plot, name, frequency):
    scale = plot.scale
    index = int(np.argmin(np.abs(np.log(scale / frequency))))
    if abs(np.log(scale[index] / frequency)) > 0.05:
        raise BenchError(f"{plot.name}: no point near {frequency:g} Hz")
    return complex(plot.vector(name)[index]), float(scale[index])


def pole(ratio_low, ratio_f, frequency):
    """Single-pole frequency that gives the phase of ratio_f against ratio_low."""
    lag = -np.angle(ratio_f / ratio_low)
    if not 0.0 < lag < np.pi / 2:
        raise BenchError(f"mirror phase {np.degrees(lag):.2f} deg at {frequency:g} Hz is not a lag")
    return frequency / np.tan(lag)


def admittance_cap(current, frequency):
    return current.imag / (2 * np.pi * frequency)


def block_figures(folder):
    rows = []
    for index, iss in enumerate(ISS_GRID):
        y = read_plot(folder, f"block_{index}_y.raw")
        za = read_plot(folder, f"block_{index}_za.raw")
        zb = read_plot(folder, f"block_{index}_zb.raw")
        low = {name: at(y, name, F_LOW)[0] for name in BLOCK_VECTORS.split()}
        mid = {name: at(y, name, F_POLE)[0] for name in BLOCK_VECTORS.split()}
        cap = {name: at(y, name, F_CAP) for name in BLOCK_VECTORS.split()}
        row = {"iss": iss}

        # P: i_x leaves X into vxp, i_z leaves Z into vzp
        row["p_rx"] = 1.0 / low["i(vxp)"].real
        row["p_gain"] = (low["i(vzp)"] / low["i(vxp)"]).real
        row["p_fp"] = pole(low["i(vzp)"] / low["i(vxp)"], mid["i(vzp)"] / mid["i(vxp)"], F_POLE)
        row["p_cy"] = admittance_cap(-cap["i(vyp)"][0], cap["i(vyp)"][1])
        current, frequency = at(za, "i(vzp)", F_LOW)
        row["p_rz"] = -1.0 / current.real
        current, frequency = at(za, "i(vzp)", F_CAP)
        row["p_cz"] = admittance_cap(-current, frequency)

        # N: ZA and ZB sink i_x, so their currents into the 0 V sources are negative
        row["n_rx"] = 1.0 / low["i(vxn)"].real
        row["n_cy"] = admittance_cap(-cap["i(vyn)"][0], cap["i(vyn)"][1])
        for side, source, plot in (("a", "i(vzan)", za), ("b", "i(vzbn)", zb)):
            row[f"n_gain_{side}"] = -(low[source] / low["i(vxn)"]).real
            row[f"n_fp_{side}"] = pole(-low[source] / low["i(vxn)"], -mid[source] / mid["i(vxn)"], F_POLE)
            current, frequency = at(plot, source, F_LOW)
            row[f"n_rz_{side}"] = -1.0 / current.real
            current, frequency = at(plot, source, F_CAP)
            row[f"n_cz_{side}"] = admittance_cap(-current, frequency)

        # negres: the open-X run gives its node alone, the shorted run adds the 1/8 output
        row["g_rx"] = 1.0 / low["i(vxg)"].real
        node_open = -low["i(vno)"].real
        node_short = -low["i(vng)"].real
        row["g_rz"] = 1.0 / node_open
        row["g_gain"] = (node_open - node_short) * row["g_rx"]
        row["g_fp"] = pole(-(low["i(vng)"] - low["i(vno)"]) / low["i(vxg)"],
                           -(mid["i(vng)"] - mid["i(vno)"]) / mid["i(vxg)"], F_POLE)
        row["g_cz"] = admittance_cap(-cap["i(vno)"][0], cap["i(vno)"][1])

        # P1 in the drawn core: its gain and pole with the extracted wiring, on the Rx of cccii_p
        transfer_low = low["i(vzi)"]
        row["p1_gain"] = transfer_low.real * row["p_rx"]
        row["p1_fp"] = pole(transfer_low, mid["i(vzi)"], F_POLE)

        # rzero: triode resistance from RS to REF
        row["rs_bp"] = -1.0 / low["i(vrb)"].real
        row["rs_lp"] = -1.0 / low["i(vrl)"].real
        row["buf_c"] = admittance_cap(-cap["i(vbi)"][0], cap["i(vbi)"][1])
        rows.append(row)
    return rows


# FITS
# Rx follows the EKV transconductance of the X followers. Gains, poles, Rz, Cy and r_s follow
# power laws of I_SS about 8 uA, and the capacitances at Z are constant to within 3%.

def ekv_rx(iss, n_ut, i_spec):
    return n_ut * (1.0 + np.sqrt(1.0 + 4.0 * iss / i_spec)) / (2.0 * iss)


def column(rows, name):
    value = np.array([row[name] for row in rows])
    if np.any(value <= 0) or not np.all(np.isfinite(value)):
        raise BenchError(f"{name} is not positive over the I_SS grid: {value}")
    return value


def fit_rx(rows, name):
    from scipy.optimize import curve_fit
    iss = np.array([row["iss"] for row in rows])
    value = column(rows, name)
    (n_ut, i_spec), _ = curve_fit(ekv_rx, iss, value, p0=(0.016, 1.6e-6), maxfev=5000)
    error = float(np.max(np.abs(ekv_rx(iss, n_ut, i_spec) / value - 1.0)))
    return {"n_ut": float(n_ut), "i_spec": float(i_spec)}, error


def fit_power(rows, name):
    iss = np.array([row["iss"] for row in rows])
    value = column(rows, name)
    slope, intercept = np.polyfit(np.log(iss / ISS_REF), np.log(value), 1)
    fitted = np.exp(intercept + slope * np.log(iss / ISS_REF))
    return (float(np.exp(intercept)), float(slope)), float(np.max(np.abs(fitted / value - 1.0)))


def fit_constant(rows, name):
    value = column(rows, name)
    return float(np.mean(value)), float(np.max(np.abs(value / np.mean(value) - 1.0)))


def fit_parameters(rows):
    """Model cards of the three conveyors and the r_s laws, with the worst error of each fit."""
    errors = {}
    cards = {}

    def power(card, key, name):
        (reference, exponent), errors[name] = fit_power(rows, name)
        card[key + "_ref"] = reference
        card[key + "_exp"] = exponent

    def constant(card, key, name):
        card[key], errors[name] = fit_constant(rows, name)

    for prefix in ("p", "g", "p1"):
        card = {}
        rx, errors[prefix + "_rx"] = fit_rx(rows, ("p" if prefix == "p1" else prefix) + "_rx")
        card.update(rx)
        power(card, "gain", prefix + "_gain")
        power(card, "fp", prefix + "_fp")
        power(card, "rz", ("p" if prefix == "p1" else prefix) + "_rz")
        if prefix in ("p", "p1"):
            power(card, "cy", "p_cy")
            constant(card, "cz", "p_cz")
        else:
            constant(card, "cz", "g_cz")
        cards[prefix] = card

    card = {}
    rx, errors["n_rx"] = fit_rx(rows, "n_rx")
    card.update(rx)
    power(card, "cy", "n_cy")
    for side in ("a", "b"):
        power(card, f"gain_{side}", f"n_gain_{side}")
        power(card, f"fp_{side}", f"n_fp_{side}")
        power(card, f"rz_{side}", f"n_rz_{side}")
        constant(card, f"cz_{side}", f"n_cz_{side}")
    cards["n"] = card

    laws = {}
    for name in ("rs_bp", "rs_lp"):
        laws[name], errors[name] = fit_power(rows, name)
    laws["buf_c"], errors["buf_c"] = fit_constant(rows, "buf_c")
    return cards, laws, errors


def model_card(name, module, card):
    values = " ".join(f"{key}={value:.6g}" for key, value in sorted(card.items()))
    return f".model {name} {module} iss_ref={ISS_REF:g} {values}"


# BIAS
# bmirror at every code, each I_SS copy into the ISS diode of a conveyor as in the filter

BIAS = """
xb vdd 0 iref code4 code3 code2 code1 code0 iss1 iss2 iss3 iss4 iss5 ib snkin snkbp snklp vdd 0 hold holdb bmirror
vs1 iss1 d1 0
vs2 iss2 d2 0
vs3 iss3 d3 0
vs4 iss4 d4 0
vs5 iss5 d5 0
xl1 vdd 0 vref vref vref d1 vdd cccii_p
xl2 vdd 0 vref vref vref d2 vdd cccii_p
xl3 vdd 0 vref vref vref vref d3 vdd cccii_n
xl4 vdd 0 vref vref d4 vdd negres
xl5 vdd 0 vref vref d5 vdd negres
xbf vdd 0 vref bo ib 0 vdd sfbuf
cbo bo 0 2p
vsi snkin vref 0
vsb snkbp vref 0
vsl snklp vref 0
"""


def bias_deck(header, netlist):
    lines = [head(header, netlist, "Abalune model: I_SS against code"), ".param code=8",
             f".include {SUPPLY}", BIAS, ".control"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset", "op",
                  f"print i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) > bias_{code}.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_currents(folder):
    table = {}
    for code in CODES:
        with open(os.path.join(folder, f"bias_{code}.txt")) as listing:
            values = {}
            for line in listing:
                parts = line.replace("=", " ").split()
                if len(parts) == 2 and parts[0].startswith("i(vs"):
                    values[parts[0]] = float(parts[1])
        currents = [values.get(f"i(vs{index})") for index in range(1, 6)]
        if None in currents or min(currents) <= 0:
            raise BenchError(f"code {code}: I_SS copies not all read and positive: {currents}")
        table[code] = currents
    return table


# MODEL FILTER
# Two model integrators as the circuit has them: the conveyors as Verilog-A, the kit's MIM and
# R0 banks, r_s from the rzero law, and the estimated wire loads of the top level and integn.

MODEL_FILTER = """
vsource source 0 dc {vdd/2} ac 1
rsource source vin 1k
xrb vin vref 0 rppd w=1u l=96u b=0
xwi vin 0 cparasitic c=30f

* BP: P1, negres, R0 bank, MIM over r_s, P3's Z, N's ZB
np1 vin vref bp vref p1_conveyor iss={iss1}
ngb bp nxb bp vref g_conveyor iss={iss4}
xbankb nxb vref 0 code4 code3 code2 code1 code0 r0bank_bp
xcb bp rsb cap_cmim w=63.1u l=63.1u
rsb rsb vref {rs_bp}
np3 lp vref bp vref p_conveyor iss={iss2}
cbuf bp 0 {buf_c}
xwb bp 0 cparasitic c=60f
xwob bp 0 cparasitic c=40f
xwnb nxb 0 cparasitic c=20f
xwrb rsb 0 cparasitic c=10f

* LP: N, negres, R0 bank, MIM over r_s
nn bp vref lp bp vref n_conveyor iss={iss3}
ngl lp nxl lp vref g_conveyor iss={iss5}
xbankl nxl vref 0 code4 code3 code2 code1 code0 r0bank_lp
xcl lp rsl cap_cmim w=63.1u l=63.1u
rsl rsl vref {rs_lp}
xwl lp 0 cparasitic c=40f
xwol lp 0 cparasitic c=40f
xwnl nxl 0 cparasitic c=20f
xwrl rsl 0 cparasitic c=10f
"""


def law(values, iss):
    reference, exponent = values
    return reference * (iss / ISS_REF) ** exponent


def model_deck(header, netlist, osdi, cards, laws, bias):
    lines = [head(header, netlist, "Abalune model filter at codes 1 to 31"),
             ".control", f"pre_osdi {osdi}", ".endc",
             ".param code=8 iss1=8u iss2=8u iss3=8u iss4=8u iss5=8u rs_bp=300 rs_lp=400",
             f".param buf_c={laws['buf_c']:.6g}",
             f".include {SUPPLY}",
             model_card("p_conveyor", "cccii_plus", cards["p"]),
             model_card("p1_conveyor", "cccii_plus", cards["p1"]),
             model_card("g_conveyor", "cccii_plus", cards["g"]),
             model_card("n_conveyor", "cccii_minus", cards["n"]),
             MODEL_FILTER, ".control"]
    for code in CODES:
        currents = bias[code]
        lines.append(f"alterparam code = {code}")
        for index, iss in enumerate(currents, 1):
            lines.append(f"alterparam iss{index} = {iss:.6g}")
        lines.append(f"alterparam rs_bp = {law(laws['rs_bp'], currents[0]):.6g}")
        lines.append(f"alterparam rs_lp = {law(laws['rs_lp'], currents[2]):.6g}")
        lines += ["reset", f"ac {FILTER_SWEEP}", f"write model_c{code}.raw v(vin) v(bp)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# TRANSISTOR FILTER
# The whole filter with the drawn core as extracted, as the tune bench runs it

FILTER = """
vsource source 0 dc {vdd/2} ac 1
rsource source vin 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p
"""


def filter_deck(header, netlist, codes):
    lines = [head(header, netlist, "Abalune transistor filter at codes 2, 8 and 18"), ".param code=8",
             f".include {SUPPLY}"] + [f".include {path}" for path in TOP] + [FILTER, ".control"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", "save vin vout", f"ac {FILTER_SWEEP}",
                  f"write filter_c{code}.raw v(vin) v(vout)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def centre(folder, name, output):
    plot = read_plot(folder, name)
    try:
        fit = bandpass(plot.scale, plot.vector(output) / plot.vector("vin"))
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    return fit


# BENCH

def tuning_curve(folder, codes):
    model = {code: centre(folder, f"model_c{code}.raw", "bp") for code in CODES}
    transistors = {code: centre(folder, f"filter_c{code}.raw", "vout") for code in codes}
    return model, transistors


def figures(model, transistors):
    f0 = np.array([model[code]["fc"] for code in CODES])
    steps = 100.0 * (f0[1:] / f0[:-1] - 1.0)
    errors = [100.0 * abs(model[code]["fc"] / transistors[code]["fc"] - 1.0) for code in CHECK_CODES]
    result = {"f0_err_pct": max(errors), "f1_mhz": f0[0] / 1e6, "f31_mhz": f0[-1] / 1e6,
              "step_min_pct": float(np.min(steps)), "q8": model[8]["q"], "q8_tr": transistors[8]["q"]}
    for code in CHECK_CODES:
        result[f"f{code}_mhz"] = model[code]["fc"] / 1e6
        result[f"f{code}_tr_mhz"] = transistors[code]["fc"] / 1e6
    return result


def write_curve(path, corner, model, transistors):
    with open(path, "w") as table:
        table.write("corner,code,source,f0_mhz,q\n")
        for code in CODES:
            table.write(f"{corner},{code},model,{model[code]['fc'] / 1e6:.5f},{model[code]['q']:.4f}\n")
        for code, fit in sorted(transistors.items()):
            table.write(f"{corner},{code},transistors,{fit['fc'] / 1e6:.5f},{fit['q']:.4f}\n")


def write_parameters(path, cards, laws, errors, bias):
    with open(path, "w") as listing:
        for name, card in sorted(cards.items()):
            listing.write(f"{name}: " + " ".join(f"{k}={v:.5g}" for k, v in sorted(card.items())) + "\n")
        for name, value in sorted(laws.items()):
            listing.write(f"{name}: {value}\n")
        listing.write("worst fit error: " + " ".join(f"{k}={100 * v:.2f}%" for k, v in sorted(errors.items())) + "\n")
        for code, currents in bias.items():
            listing.write(f"code {code}: I_SS " + " ".join(f"{i * 1e6:.4f}" for i in currents) + " uA\n")


def compile_model(folder):
    osdi = os.path.join(folder, "cccii.osdi")
    result = subprocess.run(["openvaf", MODEL_SOURCE, "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise BenchError("openvaf failed: " + (result.stderr or result.stdout).strip()[-400:])
    return osdi


def show(path):
    """The 31-code curve of one corner, with the transistor points beside their codes."""
    rows = {}
    with open(path) as table:
        if table.readline().strip() != "corner,code,source,f0_mhz,q":
            raise BenchError(f"{path}: not a tuning curve")
        for line in table:
            corner, code, source, f0, q = line.strip().split(",")
            rows.setdefault(int(code), {})[source] = (float(f0), float(q))
    if sorted(code for code, row in rows.items() if "model" in row) != list(CODES):
        raise BenchError(f"{path}: the model curve does not hold codes 1 to 31")
    print(f"tuning curve at {corner} (model: Verilog-A conveyors; transistors: whole filter, drawn core extracted)")
    print(" code  model f0 MHz  model Q  transistors f0 MHz  Q      error %")
    for code in CODES:
        f0, q = rows[code]["model"]
        line = f" {code:4d}  {f0:12.4f}  {q:7.3f}"
        if "transistors" in rows[code]:
            f0_tr, q_tr = rows[code]["transistors"]
            line += f"  {f0_tr:18.4f}  {q_tr:5.3f}  {100 * (f0 / f0_tr - 1):+7.2f}"
        print(line)


def collect(target, sources, command):
    """Join the curves of several corners into one record that names its run."""
    header = "corner,code,source,f0_mhz,q"
    rows = []
    for path in sources:
        with open(path) as table:
            if table.readline().strip() != header:
                raise BenchError(f"{path}: not a tuning curve")
            rows += [line for line in table if line.strip()]
    from datasheet_runs import RunError, commit
    try:
        run = commit()
    except RunError as error:
        raise BenchError(str(error)) from None
    with open(target, "w") as record:
        record.write(f"# generated by {command} (scripts/model_bench.py) at commit {run}\n")
        record.write(header + "\n" + "".join(rows))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--all-codes", action="store_true",
                        help="run the transistor filter at all 31 codes, not only 2, 8 and 18")
    parser.add_argument("--show", metavar="CSV", help="print a tuning curve that a run wrote, and exit")
    parser.add_argument("--collect", nargs="+", metavar=("RECORD", "CSV"),
                        help="join the tuning curves of several runs into RECORD, and exit")
    parser.add_argument("--by", default="make", help="the command named in a collected record")
    args = parser.parse_args()
    if args.collect:
        try:
            collect(args.collect[0], args.collect[1:], args.by)
        except (BenchError, OSError) as error:
            print(f"model_bench.py: {error}", file=sys.stderr)
            return 1
        return 0
    if args.show:
        try:
            show(args.show)
        except (BenchError, OSError, ValueError) as error:
            print(f"model_bench.py: {error}", file=sys.stderr)
            return 1
        return 0
    codes = CODES if args.all_codes else CHECK_CODES
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_bench.py: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        osdi = compile_model(folder)
        run_deck(folder, "blocks", block_deck(header, netlist))
        run_deck(folder, "bias", bias_deck(header, netlist))
        cards, laws, errors = fit_parameters(block_figures(folder))
        bias = bias_currents(folder)
        write_parameters(os.path.join(folder, "parameters.txt"), cards, laws, errors, bias)
        run_deck(folder, "model", model_deck(header, netlist, osdi, cards, laws, bias))
        run_deck(folder, "filter", filter_deck(header, netlist, codes))
        model, transistors = tuning_curve(folder, codes)
        write_curve(os.path.join(folder, "tuning.csv"), corner, model, transistors)
    except (BenchError, MeasureError, rawfile.RawError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures(model, transistors).items():
        print(f"{name} = {value:.6g}")
    if args.all_codes:
        errors = [abs(model[code]["fc"] / transistors[code]["fc"] - 1.0) for code in CODES]
        worst = int(np.argmax(errors))
        print(f"f0_err_all_pct = {100 * errors[worst]:.6g}")
        print(f"f0_err_all_code = {CODES[worst]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
