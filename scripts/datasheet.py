#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NOISE_POINTS = ("near", "c2", "c18")
WHOLE = "whole filter"
CORE = "integ, extracted"
MODEL = "model beside the whole filter"
GENERATOR = "scripts/datasheet.py"


class RecordError(Exception):
    pass


# RECORDS

def nonempty(value):
    if not value.strip():
        raise ValueError("empty field")
    return value.strip()


def optional_text(value):
    return value.strip()


def number(value):
    result = float(value)
    if not math.isfinite(result):
        raise ValueError(f"{value} is not finite")
    return result


def positive(value):
    result = number(value)
    if result <= 0.0:
        raise ValueError(f"{value} is not positive")
    return result


def integer(value):
    result = number(value)
    if result != int(result):
        raise ValueError(f"{value} is not an integer")
    return int(result)


def code(value):
    result = integer(value)
    if not 0 <= result <= 31:
        raise ValueError(f"code {result} is outside 0 to 31")
    return result


def choice(*allowed):
    def check(value):
        if value.strip() not in allowed:
            raise ValueError(f"{value!r} is not one of {', '.join(allowed)}")
        return value.strip()
    return check


# columns of each record and their readers
RECORDS = {
    "noise": {"point": choice(*NOISE_POINTS), "code": code, "frequency_hz": positive,
              "output_nv_rthz": positive, "input_nv_rthz": positive},
    "psrr": {"frequency_hz": positive, "signal_gain_db": number, "supply_gain_db": number, "psrr_db": number,
             "psrr_vref_half_db": number},
    "psrr_split": {"corner": choice(*CORNERS), "group": nonempty, "share_1mhz_pct": number,
                   "share_5mhz_pct": number, "share_10mhz_pct": number},
    "hd3_level": {"corner": nonempty, "code": code, "level_mvpp": positive, "vout_pp_mv": positive,
                  "hd3_dbc": number},
    "startup_vref": {"time_us": number, "vdd_v": number, "vref_v": number, "vin_v": number, "bp_v": number,
                     "lp_v": number, "vref_ma": number, "vdd_ma": number},
    "power_code": {"corner": nonempty, "code": code, "idd_ma": positive, "power_mw": positive, "vref_ua": number},
    "integ_bode": {"code": code, "frequency_hz": positive, "gain_db": number, "phase_deg": number},
    "burst": {"time_us": number, "vin_v": number, "vout_v": number},
    "figures": {"bench": nonempty, "corner": nonempty, "name": nonempty, "value": number},
    "signoff_values": {"row": nonempty, "where": nonempty, "value": number, "unit": optional_text, "netlist": nonempty},
    "tuning": {"corner": nonempty, "code": code, "source": choice("model", "transistors"), "f0_mhz": positive, "q": positive},
    "vin_offset": {"corner": choice(*CORNERS), "code": code, "offset_mv": integer, "vin_mv": number, "lp_mv": number,
                   "fc_mhz": positive, "fc_shift_pct": number, "q": positive, "gain_db": number},
    "zout": {"corner": choice(*CORNERS), "code": code, "zout_ohm": positive, "rout_ohm": positive, "vout_dc_mv": number,
             "shift_10k_mv": number, "loss_10k_db": number, "rout_10k_ohm": positive, "rload_1db_kohm": positive},
}


MAKERS = {
    "signoff_values": "scripts/datasheet_runs.py --values-from copies it from a signoff run",
    "tuning": "the model's runs write it",
}


class Record:
    def __init__(self, name, path, first_line, rows):
        self.name = name
        self.path = path
        self.first_line = first_line
        self.rows = rows

    @property
    def run(self):
        return run_label(self.first_line)

    def column(self, name, **where):
        return [row[name] for row in self.select(**where)]

    def select(self, **where):
        return [row for row in self.rows if all(row[key] == value for key, value in where.items())]


def run_label(first_line):
    """The run a record came from, as its first line names it."""
    body = first_line[1:].strip()
    match = re.fullmatch(r"(?:generated|copied) by \S+ from (.+) on commit (\S+(?: with local changes)?)", body)
    return f"{match.group(1)}, commit {match.group(2)}" if match else body


def read_record(path, name):
    columns = RECORDS[name]
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record missing ({MAKERS.get(name, 'make datasheet-runs writes it')})")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if not lines or not lines[0].startswith("#") or not lines[0][1:].strip():
        raise RecordError(f"{path}: the first line must be a comment that names the run")
    if name != "tuning" and "commit " not in lines[0]:
        raise RecordError(f"{path}: the first line names no commit")

    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != list(columns):
        raise RecordError(f"{path}: columns are {header}, expected {list(columns)}")
    rows = []
    for number_in_file, fields in enumerate(reader, start=3):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise RecordError(f"{path}, line {number_in_file}: {len(fields)} fields, expected {len(columns)}")
        row = {}
        for (column, convert), field in zip(columns.items(), fields):
            try:
                row[column] = convert(field)
            except ValueError as error:
                raise RecordError(f"{path}, line {number_in_file}, {column}: {error}") from None
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: no data rows")
    return Record(name, path, lines[0], rows)


def increasing(record, column, **where):
    values = record.column(column, **where)
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise RecordError(f"{record.path}: {column} is not increasing{' for ' + str(where) if where else ''}")


def load(data):
    records = {name: read_record(Path(data) / f"{name}.csv", name) for name in RECORDS}

    # curves in order
    for point in NOISE_POINTS:
        increasing(records["noise"], "frequency_hz", point=point)
    increasing(records["psrr"], "frequency_hz")
    increasing(records["startup_vref"], "time_us")
    increasing(records["burst"], "time_us")
    for value in sorted(set(records["integ_bode"].column("code"))):
        increasing(records["integ_bode"], "frequency_hz", code=value)
    for corner in set(records["power_code"].column("corner")):
        increasing(records["power_code"], "code", corner=corner)
    for corner in set(records["tuning"].column("corner")):
        if len(records["tuning"].select(corner=corner, source="model")) < 2:
            raise RecordError(f"{records['tuning'].path}: fewer than two model points at {corner}")
    offset = records["vin_offset"]
    for corner in CORNERS:
        increasing(offset, "offset_mv", corner=corner)
        steps = offset.column("offset_mv", corner=corner)
        if not (0 in steps and any(step < 0 for step in steps) and any(step > 0 for step in steps)):
            raise RecordError(f"{offset.path}: {corner} needs a level at VREF and one on each side")
        if len(set(offset.column("code", corner=corner))) != 1:
            raise RecordError(f"{offset.path}: more than one code at {corner}")
        if offset.select(corner=corner, offset_mv=0)[0]["fc_shift_pct"] != 0.0:
            raise RecordError(f"{offset.path}: the shift at VREF is not 0 at {corner}")
    drive = records["zout"]
    for corner in CORNERS:
        if len(drive.select(corner=corner)) != 1:
            raise RecordError(f"{drive.path}: no single row at {corner}")
    return records


def common_mode_range(record, rows):
    """Least and greatest source level (mV from VREF) whose every step from VREF meets both rows at every corner."""
    try:
        shift_max = rows["vin_offset_fc"]["max"]
        q_min, q_max = rows["vin_offset_q"]["min"], rows["vin_offset_q"]["max"]
    except KeyError as error:
        raise RecordError(f"the configuration has no limit {error} of the rows vin_offset_fc and vin_offset_q") from None

    def meets(step):
        found = record.select(offset_mv=step)
        return len(found) == len(CORNERS) and all(
            abs(row["fc_shift_pct"]) <= shift_max and q_min <= row["q"] <= q_max for row in found)

    steps = sorted(set(record.column("offset_mv")))
    low = high = 0
    for step in sorted((step for step in steps if step < 0), reverse=True):
        if not meets(step):
            break
        low = step
    for step in (step for step in steps if step > 0):
        if not meets(step):
            break
        high = step
    return low, high


def pin_level(record, step):
    """VIN - VREF at the pin for a source step, the one nearest VREF over the corners."""
    return min(record.column("vin_mv", offset_mv=step), key=abs) if step else 0.0


class Figures:
    """Figures printed by the data-sheet benches, looked up by bench, corner and name."""

    def __init__(self, record):
        self.record = record
        self.values = {}
        for row in record.rows:
            key = (row["bench"], row["corner"], row["name"])
            if key in self.values:
                raise RecordError(f"{record.path}: {key} appears twice")
            self.values[key] = row["value"]

    def __call__(self, bench, corner, name):
        try:
            return self.values[(bench, corner, name)]
        except KeyError:
            raise RecordError(f"{self.record.path}: no {name} of bench {bench} at {corner}") from None

    def corners(self, bench, name):
        return [self(bench, corner, name) for corner in CORNERS]


# CONFIGURATION

def configuration(path):
    """Rows and corners of the sign-off configuration and the files it includes."""
    rows, corners = {}, []
    pending = [Path(path)]
    while pending:
        file = pending.pop()
        try:
            table = tomllib.loads((ROOT / file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{file}: {error}") from None
        if "include" in table:
            pending.append(Path(table["include"]))
        for row in table.get("spec", []):
            rows[row["name"]] = row
        corners.extend(table.get("corner", []))
    return rows, corners


# NUMBERS

def fmt(value, digits=3):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def small_pct(value):
    return "0.001%" if abs(value) < 0.001 else f"{fmt(abs(value), 2)}%"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    wording = ", ".join(parts)
    return f"{wording} (stretch)" if row.get("stretch") else wording


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# CURVES

def curves(records, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    out.mkdir(parents=True, exist_ok=True)
    size = (8, 5)
    drawn = {}

    def save(figure, name, record, kind):
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        figure.text(0.01, 0.01, f"{record.run} ({kind})", fontsize=7, color="0.3")
        figure.savefig(out / name, dpi=100)
        plt.close(figure)

        # A 64-colour palette cuts each curve to about a third of its size.
        with Image.open(out / name) as image:
            image.convert("RGB").quantize(colors=64).save(out / name, optimize=True)
        drawn[name] = out / name

    # tuning
    tuning = records["tuning"]
    figure, axis = plt.subplots(figsize=size)
    for index, corner in enumerate(CORNERS):
        model = tuning.select(corner=corner, source="model")
        if not model:
            continue
        model.sort(key=lambda row: row["code"])
        axis.plot([row["code"] for row in model], [row["f0_mhz"] for row in model], color=f"C{index}",
                  label=f"{corner} model")
        points = tuning.select(corner=corner, source="transistors")
        axis.plot([row["code"] for row in points], [row["f0_mhz"] for row in points], "o", color=f"C{index}",
                  label=f"{corner} transistors")
    axis.axhspan(2.5, 7.5, color="0.9", zorder=0)
    axis.set_xlabel("code")
    axis.set_ylabel("centre frequency (MHz)")
    axis.set_xlim(0, 32)
    axis.legend(ncol=2, fontsize=8)
    save(figure, "tuning.png", tuning, "model lines, transistor points")

    # integrator
    bode = records["integ_bode"]
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=size, sharex=True)
    for value in sorted(set(bode.column("code"))):
        f = [x / 1e6 for x in bode.column("frequency_hz", code=value)]
        gain_axis.semilogx(f, bode.column("gain_db", code=value), label=f"code {value}")
        phase_axis.semilogx(f, bode.column("phase_deg", code=value), label=f"code {value}")
    phase_axis.axhline(-90.0, color="0.5", linestyle=":")
    gain_axis.set_ylabel("OUT / IN (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (MHz)")
    gain_axis.legend()
    save(figure, "integ_bode.png", bode, CORE)

    # burst
    burst = records["burst"]
    time = burst.column("time_us")
    figure, axis = plt.subplots(figsize=size)
    for column, label in (("vin_v", "VIN"), ("vout_v", "VOUT")):
        trace = burst.column(column)
        rest = [v for t, v in zip(time, trace) if t < 1.9]
        level = sum(rest) / len(rest)
        axis.plot(time, [1000.0 * (v - level) for v in trace], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("signal about its level before the burst (mV)")
    axis.legend()
    save(figure, "burst.png", burst, WHOLE)

    # noise
    noise = records["noise"]
    figure, axis = plt.subplots(figsize=size)
    for index, point in enumerate(NOISE_POINTS):
        f = [x / 1e6 for x in noise.column("frequency_hz", point=point)]
        value = noise.column("code", point=point)[0]
        axis.loglog(f, noise.column("output_nv_rthz", point=point), color=f"C{index}",
                    label=f"code {value}, at VOUT")
        axis.loglog(f, noise.column("input_nv_rthz", point=point), "--", color=f"C{index}",
                    label=f"code {value}, referred to the source")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.legend(fontsize=8)
    save(figure, "noise.png", noise, WHOLE)

    # supply rejection
    psrr = records["psrr"]
    f = [x / 1e6 for x in psrr.column("frequency_hz")]
    figure, axis = plt.subplots(figsize=size)
    axis.semilogx(f, psrr.column("psrr_db"), label="VDD to VOUT, rejection")
    axis.semilogx(f, psrr.column("psrr_vref_half_db"), ":", label="with VREF made from VDD/2")
    relative = [s - p for s, p in zip(psrr.column("signal_gain_db"), psrr.column("supply_gain_db"))]
    axis.semilogx(f, relative, "--", label="referred to the input (signal gain over supply gain)")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend()
    save(figure, "psrr.png", psrr, WHOLE)

    # third harmonic
    hd3 = records["hd3_level"]
    figure, axis = plt.subplots(figsize=size)
    for index, corner in enumerate(sorted(set(hd3.column("corner")), key=CORNERS.index)):
        axis.plot(hd3.column("vout_pp_mv", corner=corner), hd3.column("hd3_dbc", corner=corner), "o-",
                  color=f"C{index}", label=corner)
    axis.axhline(-40.0, color="0.5", linestyle=":")
    axis.axvline(200.0, color="0.5", linestyle=":")
    axis.set_xlabel("output swing (mVpp)")
    axis.set_ylabel("HD3 (dBc)")
    axis.legend()
    save(figure, "hd3_level.png", hd3, WHOLE)

    # power and VREF current
    power = records["power_code"]
    figure, (power_axis, vref_axis) = plt.subplots(1, 2, figsize=size)
    for index, corner in enumerate(CORNERS):
        codes = power.column("code", corner=corner)
        if not codes:
            continue
        power_axis.plot(codes, power.column("power_mw", corner=corner), color=f"C{index}", label=corner)
        vref_axis.plot(codes, power.column("vref_ua", corner=corner), color=f"C{index}", label=corner)
    power_axis.set_xlabel("code")
    power_axis.set_ylabel("power from VDD (mW)")
    vref_axis.set_xlabel("code")
    vref_axis.set_ylabel("current drawn from VREF (uA)")
    power_axis.legend(fontsize=8)
    save(figure, "power_code.png", power, WHOLE)

    # start-up
    start = records["startup_vref"]
    time = start.column("time_us")
    figure, (volt_axis, current_axis) = plt.subplots(2, 1, figsize=size, sharex=True)
    for column, label in (("vdd_v", "VDD"), ("vref_v", "VREF"), ("vin_v", "VIN"), ("bp_v", "BP"),
                          ("lp_v", "LP")):
        volt_axis.plot(time, start.column(column), label=label)
    current_axis.plot(time, start.column("vref_ma"), label="into VREF")
    current_axis.plot(time, start.column("vdd_ma"), label="out of VDD")
    volt_axis.set_ylabel("V")
    current_axis.set_ylabel("mA")
    current_axis.set_xlabel("time (us)")
    volt_axis.legend(ncol=5, fontsize=8)
    current_axis.legend(fontsize=8)
    save(figure, "startup_vref.png", start, WHOLE)

    # input common-mode range
    offset = records["vin_offset"]
    figure, (shift_axis, q_axis) = plt.subplots(1, 2, figsize=size)
    for index, corner in enumerate(CORNERS):
        level = offset.column("vin_mv", corner=corner)
        shift_axis.plot(level, offset.column("fc_shift_pct", corner=corner), "o-", color=f"C{index}", label=corner)
        q_axis.plot(level, offset.column("q", corner=corner), "o-", color=f"C{index}", label=corner)
    for axis in (shift_axis, q_axis):
        for step in (-50, 50):
            axis.axvline(pin_level(offset, step), color="0.5", linestyle=":")
        axis.set_xlabel("VIN - VREF (mV)")
    for limit in (-5.0, 5.0):
        shift_axis.axhline(limit, color="0.5", linestyle=":")
    for limit in (1.6, 2.4):
        q_axis.axhline(limit, color="0.5", linestyle=":")
    shift_axis.set_ylabel("centre frequency shift from VIN at VREF (%)")
    q_axis.set_ylabel("Q")
    shift_axis.legend(fontsize=8)
    save(figure, "vin_offset.png", offset, WHOLE)
    return drawn


# DOCUMENT

def source(record, kind):
    return f"Source: {record.run} ({kind})."


def characteristics(values, rows):
    """Rows of the sign-off run as min, typical and max over the corners, and a list of the rest."""
    nominal = defaultdict(dict)
    mismatch = defaultdict(list)
    for entry in values.rows:
        corner, _, rest = entry["where"].partition(" ")
        if "sample" in rest:
            condition = re.sub(r"\s*sample \d+", "", rest).strip()
            mismatch[(entry["row"], condition)].append((corner, entry["value"], entry["unit"]))
        else:
            if corner in nominal[(entry["row"], rest)]:
                raise RecordError(f"{values.path}: {entry['row']} at {entry['where']} appears twice")
            nominal[(entry["row"], rest)][corner] = (entry["value"], entry["unit"])

    lines = []
    for (name, condition), found in nominal.items():
        if name not in rows:
            raise RecordError(f"{values.path}: row {name} is not in the configuration")
        row = rows[name]
        unit = next(iter(found.values()))[1]
        about = re.sub(r"\s*\([^()]*\)\s*$", "", row.get("about", name))
        if row["figure"].startswith("model."):
            where = MODEL
        else:
            where = CORE if row.get("cell") == "integ" else WHOLE
        typical = fmt(found["tt"][0]) if "tt" in found else "not run at tt"
        if row.get("corners") == ["tt"]:
            low = high = "tt only"
        else:
            missing = [corner for corner in CORNERS if corner not in found]
            if missing:
                label = f"{name} {condition}".strip()
                raise RecordError(f"{values.path}: row {label} has no value at {', '.join(missing)}")
            spread = [found[corner][0] for corner in CORNERS]
            low, high = fmt(min(spread)), fmt(max(spread))
        condition = condition.replace("code=", "code ")
        if condition and condition not in about:
            about += ", " + condition
        lines.append([about, low, typical, high, limit_text(row), unit or "ratio", where])

    spread_lines = []
    for (name, condition), found in mismatch.items():
        row = rows.get(name, {})
        corners_seen = sorted({corner for corner, _, _ in found}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
        numbers = [value for _, value, _ in found]
        spread_lines.append([name, ", ".join(corners_seen) + (f", {condition}" if condition else ""), len(found),
                             fmt(min(numbers)), fmt(max(numbers)), limit_text(row), found[0][2] or "ratio"])
    absent = [name for name, row in rows.items() if not any(key[0] == name for key in list(nominal) + list(mismatch))]
    return lines, spread_lines, absent


def document(records, figures, rows, corners):
    values = records["signoff_values"]
    noise = records["noise"]
    hd3 = records["hd3_level"]
    power = records["power_code"]
    fig = figures

    offset = records["vin_offset"]
    drive = records["zout"]
    range_low, range_high = common_mode_range(offset, rows)
    if range_low == 0 or range_high == 0:
        range_text = "none: fc or Q leaves its window at the first step from VREF"
    else:
        range_text = f"{fmt(pin_level(offset, range_low), 2)} to +{fmt(pin_level(offset, range_high), 2)} mV about VREF"
    heaviest = max(drive.rows, key=lambda row: row["rload_1db_kohm"])
    conditions = []
    for parameter, value in CONDITIONS:
        if parameter == "Load on VOUT":
            value += (f", in parallel with {fmt(heaviest['rload_1db_kohm'])} kOhm or more to VREF for at most 1 dB "
                      "of loss at 5 MHz (see Output drive)")
        conditions.append([parameter, value])
        if parameter == "VREF":
            conditions.append(["VIN's DC level, VIN - VREF", range_text + " (see Input common-mode range)"])

    def row_span(name):
        found = [entry["value"] for entry in values.rows if entry["row"] == name and "sample" not in entry["where"]]
        if len(found) != len(CORNERS):
            raise RecordError(f"{values.path}: row {name} has {len(found)} values, expected {len(CORNERS)}")
        return fmt(min(found)), fmt(max(found))

    def span(bench, name, digits=3):
        found = fig.corners(bench, name)
        return fmt(min(found), digits), fmt(fig(bench, "tt", name), digits), fmt(max(found), digits)

    out = []
    add = out.append

    add("# Abalune data sheet")
    add("")
    add(f"This file is generated by `{GENERATOR}` from the records in `doc/data` and is not edited by hand.")
    add("")
    add("Abalune is a tunable continuous-time band-pass filter IP for the receive channel of a wearable "
        "ultrasound patch. It is a second-order section centred at 5 MHz with Q = 2 and about +6 dB of centre "
        "gain, tuned from 2.5 to 7.5 MHz by a 5-bit code. It is built on IHP SG13G2 with sg13_hv MOS only and "
        "runs from one 3.0 to 3.6 V supply over 0 to 85 C. Two compensated conveyor integrators, on BP and LP, "
        "and the conveyor P3 that closes the loop form the section, and a source follower drives VOUT.")
    add("")
    add("Every figure below names the run and commit that made it. The integrating core integ is drawn, and "
        "every bench simulates it from its extracted netlist. The other cells are schematics with estimated "
        "wire loads. A figure marked \"whole filter\" therefore stands on the filter with the drawn integ "
        "core extracted inside, and one marked \"integ, extracted\" on the drawn core alone. The tuning "
        "curve and the rows marked \"model\" come from the Verilog-A conveyor model, whose parameters are "
        "fitted to block runs at each corner, set beside the whole filter at codes 2, 8 and 18 (`model.md`).")
    add("")

    add("## Block diagram")
    add("")
    add("```")
    add(BLOCK_DIAGRAM.strip("\n"))
    add("```")
    add("")
    add("V(BP)/V(VIN) = (s/(Rx C)) / (s^2 + s/(2 Rx C) + 1/(Rx C)^2), so f0 = 1/(2 pi Rx C) and Q = 2 from the "
        "1:2 ratio of ZB to ZA. Rx falls as I_SS rises with the code.")
    add("")

    add("## Pins")
    add("")
    add(table(["Pin", "Type", "Description"], [
        [pin, kind, f"{text}, DC level within the input common-mode range" if pin == "VIN" else text]
        for pin, kind, text in PINS]))
    add("")

    add("## Absolute maximum ratings")
    add("")
    add(table(["Parameter", "Min", "Max", "Unit"], RATINGS))
    add("")
    add("VREF and VIN must never rise more than 0.3 V above VDD. M1 and M2 of every conveyor sit in isolated "
        "p-wells with the body on the source, and the well of a conveyor whose X or Y port is on VREF or VIN "
        "forms a p-n junction to its n-type isolation ring on VDD. When VREF or VIN is above an unpowered VDD, "
        "those junctions conduct into VDD (design review, finding C5). The start-up run below shows the "
        "current that flows when the host breaks this rating.")
    add("")
    add("The 3.6 V maximum is the top of the supply range that this filter is specified for, not a "
        "figure taken from a kit document. The kit's process specification is on the machine as a PDF whose "
        "text could not be read with the project's tools, so no rating from it is quoted here. What the kit does show is that its thick-oxide IO cell "
        "library is characterised at 3.0 V (slow), 3.3 V (typical) and 3.6 V (fast) supplies, from the "
        "corner names of its Liberty files, which bears on 3.6 V as a supply for sg13_hv devices. The code "
        "switches of bmirror and the code-zero detect carry the whole supply between gate and source, so the "
        "gate oxide sets the limit, and we leave no margin above 3.6 V. Those switches, the R0 bank switches, "
        "the power-down switches and the rzero triode devices use 0.45 um gates.")
    add("")

    add("## Operating conditions")
    add("")
    add(table(["Parameter", "Value"], conditions))
    add("")
    add("The sign-off corners combine process, supply and temperature as follows. Resistors, MIM "
        "capacitors and bipolars follow the process corner (wcs with ss, bcs with ff).")
    add("")
    add(table(["Corner", "Process", "VDD (V)", "Temperature (C)"],
              [[c["name"], c["process"], fmt(c["vdd"], 2), c["temp"]] for c in corners]))
    add("")

    add("## Electrical characteristics")
    add("")
    add("Min and max are taken over the five corners and typ is the tt corner. Rows that the specification "
        "sets at typical only carry no min or max. The limit column is the specification's.")
    add("")
    lines, spread_lines, absent = characteristics(values, rows)
    add(table(["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Netlist"], lines))
    add("")
    add(f"Source: {values.run}.")
    add("")
    if absent:
        add(f"Rows of the configuration with no figure in that run: {', '.join(absent)}.")
    add("")
    if spread_lines:
        add("Rows judged over mismatch, from the same run:")
        add("")
        add(table(["Row", "Where", "Samples", "Least", "Greatest", "Limit", "Unit"], spread_lines))
        add("")

    add("The data-sheet benches add the following figures. They have no limits in the specification.")
    add("")
    more = []
    for label, bench, name, unit in MORE:
        low, typical, high = span(bench, name)
        more.append([label, low, typical, high, unit])
    add(table(["Parameter", "Min", "Typ", "Max", "Unit"], more))
    add("")
    nearest = ", ".join(f"{corner} {int(fig('noise', corner, 'code_near'))}" for corner in CORNERS)
    add(source(fig.record, WHOLE) + f" The code nearest 5 MHz, found at each corner by `benches/nearest.inc` "
        f"with VIN driven from 1 kOhm, is {nearest}.")
    add("")

    add("## Power-down")
    add("")
    add("Code 0 powers the filter down. The code-zero detect asserts PD once the code has read 00000 for "
        "a while, and then MIS opens sfbuf's I_B reference, MC pulls sfbuf's bias gate to VDD and MK parks "
        "VOUT at VSS. Two transmission gates hold BP and LP at VREF, so no node of the filter is left to "
        "drift. The code legs are open at code 0, so the I_SS copies and the DC sinks carry no current. "
        "The reference diode keeps carrying the 10 uA that the host forces into IREF, which is the host's "
        "own current and is not counted below. In power-down MCS holds bmirror's SUM at VDD and MZ1 to MZ5 "
        "and MZD hold the copies' diodes and the sink diode at VSS, so the supply current falls within a few "
        "us. Any bit that rises releases PD within a few ns. For about 0.3 us a boost of tens of uA (MBA, 12 um x 1 um off the IREF gate) into "
        "SUM then slews the bias chain, the conveyors' P9 bypasses included, and the hold on BP and LP stays "
        "until about 0.6 us, so the integrators start from VREF with their bias close to the code's.")
    add("")
    pd_low, pd_typ, pd_high = span("off", "pd_delay_ns", 3)
    off_low, off_high = row_span("off_current")
    wake_low, wake_high = row_span("wakeup")
    wake_low_low, wake_low_high = row_span("wakeup_low")
    wake_top_low, wake_top_high = row_span("wakeup_top")
    skew_low, skew_high = row_span("skew_step")
    add(table(["Parameter", "Min", "Max", "Unit"], [
        ["VDD current 5 to 6 us after the step to code 0", off_low, off_high, "uA"],
        ["Wake-up to within 1 dB of the steady output, code nearest 2.5 MHz", wake_low_low, wake_low_high, "us"],
        ["Wake-up to within 1 dB of the steady output, code nearest 5 MHz", wake_low, wake_high, "us"],
        ["Wake-up to within 1 dB of the steady output, code 31", wake_top_low, wake_top_high, "us"],
        ["Delay from code 00000 to PD at 1.5 V", pd_low, pd_high, "ns"],
        ["Largest output excursion of a code step skewed 5 ns through 00000, over a clean step's",
         skew_low, skew_high, "dB"],
    ]))
    add("")
    add("Wake-up is measured under a tone of 50 mV peak from a 1 kOhm source at 2.5 MHz, 5 MHz and 7.5 MHz "
        "for the three codes, with the windowed peak-to-peak output, after 3 us of power-down that starts "
        "from the code. BP and LP are then held at VREF. The off bench runs this one tone level only, and a "
        "weaker tone, 20 mV peak from 1 kOhm, fails the 2 us wake-up at ff_cold at code 1, the code nearest "
        "2.5 MHz there. A start with BP and LP at a rail was not simulated, because with the clamps the "
        "operating point in power-down does not converge at every corner. Source of every "
        f"row but the delay: {values.run}. Source of the delay: {fig.record.run} ({WHOLE}).")
    add("")

    add("## Curves")
    add("")
    add("### Tuning")
    add("")
    add("![tuning](datasheet/tuning.png)")
    add("")
    add("Centre frequency against code at the five corners. Lines are the model and points are the "
        "transistor-level filter at codes 2, 8 and 18. The grey band is the 2.5 to 7.5 MHz range that codes "
        "1 and 31 must span. " + f"Source: {records['tuning'].run}.")
    add("")

    add("### Integrator")
    add("")
    add("![integ](datasheet/integ_bode.png)")
    add("")
    add("Open-loop response of the BP integrator at tt, loaded as in the filter. " + source(records["integ_bode"], CORE))
    add("")

    add("### Transducer burst")
    add("")
    add("![burst](datasheet/burst.png)")
    add("")
    add("Eight cycles of 50 mV at 5 MHz from the transducer model, code 8, tt. " + source(records["burst"], WHOLE))
    add("")

    add("### Noise")
    add("")
    add("![noise](datasheet/noise.png)")
    add("")
    add("VIN is driven from a 1 kOhm source, as in the tune and hd3 benches. The output density is at VOUT "
        "with its 2 pF load, and the input-referred density is referred to the source voltage behind the "
        "1 kOhm. It includes the source resistor's own 4.1 nV/rtHz. The integrated noise covers 1 to 10 MHz "
        "and the dynamic range is 20 log((0.2 / (2 sqrt 2)) / vn), for 200 mVpp out.")
    add("")
    noise_rows = []
    for point in NOISE_POINTS:
        value = noise.column("code", point=point)[0]
        noise_rows.append([value, fmt(fig("noise", "tt", f"peak_mhz_{point}")),
                           fmt(fig("noise", "tt", f"out_peak_nv_{point}")),
                           fmt(fig("noise", "tt", f"in_peak_nv_{point}")),
                           fmt(fig("noise", "tt", f"out_rms_uv_{point}")),
                           fmt(fig("noise", "tt", f"dr_db_{point}"))])
    add(table(["Code", "Peak at (MHz)", "Output (nV/rtHz)", "Input-referred (nV/rtHz)",
               "Output, 1 to 10 MHz (uV rms)", "DR (dB)"], noise_rows))
    add("")
    add(source(noise, WHOLE) + " Table from the same run at tt.")
    add("")
    bad = int(fig("noise", "tt", "parts_bad"))
    bad_text = ("None of them is negative or not a number, so no fully-on switch shows the negative thermal "
                "noise that some kit models give." if bad == 0 else
                f"{bad} of them are negative or not a number, so the total reads low.")
    ratios = fig.corners("noise", "rppd_noise_ratio")
    add(f"The kit's rppd model makes thermal noise in ngspice's `.noise`. A lone rppd strip of "
        f"{fmt(fig('noise', 'tt', 'rppd_kohm'))} kOhm at tt (one bit-4 strip of r0bank_bp) shows 4kTR across it "
        f"at 1 MHz within {small_pct(100.0 * max(abs(r - 1.0) for r in ratios))} at every corner. At tt, 5 MHz and the code "
        f"nearest 5 MHz, the contributions of the {int(fig('noise', 'tt', 'parts_count'))} devices add up to "
        f"the total within {small_pct(fig('noise', 'tt', 'parts_rss_err_pct'))}. {bad_text} The rppd resistors "
        f"give {fmt(fig('noise', 'tt', 'rppd_share_pct'))}% of the output noise power and the 1 kOhm source "
        f"{fmt(fig('noise', 'tt', 'rsource_share_pct'))}%. By block, the LP integrator gives "
        f"{fmt(fig('noise', 'tt', 'share_lp_pct'))}%, the BP integrator {fmt(fig('noise', 'tt', 'share_bp_pct'))}%, "
        f"P3 {fmt(fig('noise', 'tt', 'share_p3_pct'))}% and the bias mirrors "
        f"{fmt(fig('noise', 'tt', 'share_bias_pct'))}%.")
    add("")

    add("### Supply rejection")
    add("")
    add("![psrr](datasheet/psrr.png)")
    add("")
    add("VDD carries the AC and VIN is AC-grounded through its 1 kOhm source, at the code nearest 5 MHz, tt. "
        "VREF, IREF and the code bits keep their DC values. The rejection is -20 log |VOUT/VDD|. The dashed "
        "line refers it to the input: the signal gain from the source over the gain from VDD. The dotted line "
        "takes VREF from VDD/2 through the bench's 100 Ohm and 10 nF, as a plain divider on the host would. "
        + source(records["psrr"], WHOLE))
    add("")
    psrr_low, psrr_high = row_span("psrr_f0")
    need = math.ceil(max(entry["value"] for entry in values.rows
                         if entry["row"] == "psrr_f0" and "sample" not in entry["where"])) + 18
    vref_low, _, vref_high = span("psrr", "psrr_vref_5mhz_db")
    gain_low, _, gain_high = span("psrr", "vref_gain_5mhz_db")
    add(f"At 5 MHz and the code nearest 5 MHz the rejection is {psrr_low} to {psrr_high} dB over the five "
        f"corners ({values.run}; the row psrr_f0 asks for 30 dB). VOUT follows the VREF pin with a gain of "
        f"{gain_low} to {gain_high} dB at 5 MHz, because the filter's nodes are all referred to VREF, so a VREF "
        f"made from VDD/2 by a divider brings the rejection down to {vref_low} to {vref_high} dB. For the "
        f"filter's own figure to lose no more than 1 dB, the host's VREF must carry VDD's ripple at 5 MHz at "
        f"least {need} dB down, 18 dB below the best corner's rejection; the bench's divider with 100 Ohm and "
        "10 nF takes it only 36 dB down (6 dB for the halving and 30 dB for the RC at 5 MHz).")
    add("")
    split = records["psrr_split"]
    groups = []
    for corner in CORNERS:
        for group in split.column("group", corner=corner):
            if group not in groups:
                groups.append(group)
    shares = []
    for group in sorted(groups, key=lambda g: -abs(sum(split.column("share_5mhz_pct", corner="tt", group=g)))):
        cells = []
        for corner in CORNERS:
            found = split.column("share_5mhz_pct", corner=corner, group=group)
            cells.append(fmt(found[0], 2) if found else "none")
        shares.append([group.replace("_", " ")] + cells)
    add("Where the supply gets in: each path's share of VDD-to-VOUT at 5 MHz, from a run that drives each "
        "block's VDD terminal apart (the projection of each path's phasor on the total's, so the shares "
        "add up to 100%). Top is a conveyor's bias PMOS M9/M10 with P9's bypass MC9, mirror its Z-side "
        "PMOS mirror, cancel the 40 fF from VDD to D4 that cancels both with the opposite sign. The bias "
        "mirror's path cancels part of the conveyors' paths at every corner.")
    add("")
    add(table(["Path"] + list(CORNERS), shares))
    add("")
    add(source(split, WHOLE))
    add("")
    ramp_low, ramp_high = row_span("ramp_forward")
    add("The rings of the conveyors' isolated p-wells sit on VQ, VDD through 200 kOhm and 5 pF (about 1 us), "
        "which takes VDD's ripple at 5 MHz 30 dB down before it reaches the wells. VQ lags a fast VDD rise, "
        "so VDD must rise from 0 V in 10 us or more: on a 10 us rise no p-well rises more than "
        f"{ramp_low} to {ramp_high} mV above its ring over the five corners ({values.run}, row ramp_forward, "
        "at most 300 mV), while a 4 us rise forward-biases a ring junction by 0.75 V at tt as the integrators "
        "start (a run of `benches/ramp.sp` at rise=4u, recorded in the failure note on supply rejection).")
    add("")

    add("### Third harmonic against output level")
    add("")
    add("![hd3](datasheet/hd3_level.png)")
    add("")
    add("A 5 MHz sine through a 1 kOhm source at the code nearest 5 MHz. The source amplitude is set from "
        "the small-signal gain for each named level, so the swing actually reached is given as well. The "
        "dotted lines mark the specification's point (at most -40 dBc at 200 mVpp).")
    add("")
    hd3_rows = []
    hd3_corners = sorted(set(hd3.column("corner")), key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
    levels = sorted(set(hd3.column("level_mvpp")))
    for level in levels:
        cells = [f"{level:g}"]
        for corner in hd3_corners:
            found = hd3.select(corner=corner, level_mvpp=level)
            if len(found) != 1:
                raise RecordError(f"{hd3.path}: no single row for {level} mVpp at {corner}")
            cells += [fmt(found[0]["vout_pp_mv"]), fmt(found[0]["hd3_dbc"])]
        hd3_rows.append(cells)
    header = ["Level (mVpp)"]
    for corner in hd3_corners:
        header += [f"{corner} swing (mVpp)", f"{corner} HD3 (dBc)"]
    add(table(header, hd3_rows))
    add("")
    add(source(hd3, WHOLE) + " Codes: " + ", ".join(
        f"{corner} {hd3.column('code', corner=corner)[0]}" for corner in hd3_corners) + ".")
    add("")

    add("### Power and VREF current against code")
    add("")
    add("![power](datasheet/power_code.png)")
    add("")
    add("Power is VDD times the supply current, the 10 uA IREF included, from a 2 us transient at each code "
        "that starts from the operating point. The two agree within "
        f"{small_pct(max(fig.corners('power_code', 'op_tran_diff_pct')))} at every code and corner, so no "
        "operating point fell back to a transient one. The VREF current is the net DC current out of the "
        "host's VREF source, the sum of every load on VREF. Review finding Z5 puts each of the two rzero "
        "cells alone at up to about 9 uA at code 31.")
    add("")
    power_rows = []
    for value in (1, 2, 8, 18, 31):
        found = power.select(corner="tt", code=value)
        if len(found) != 1:
            raise RecordError(f"{power.path}: no single row for code {value} at tt")
        at_code = [row for row in power.rows if row["code"] == value]
        power_rows.append([value, fmt(found[0]["idd_ma"]), fmt(found[0]["power_mw"]),
                           fmt(max(row["power_mw"] for row in at_code)), fmt(found[0]["vref_ua"]),
                           fmt(max(row["vref_ua"] for row in at_code))])
    add(table(["Code", "IDD at tt (mA)", "Power at tt (mW)", "Power, max over corners (mW)",
               "VREF current at tt (uA)", "VREF current, max over corners (uA)"], power_rows))
    add("")
    add(source(power, WHOLE))
    add("")

    stepped = [row for row in offset.rows if row["offset_mv"]]
    divided = 100.0 * (1.0 - sum(row["vin_mv"] / row["offset_mv"] for row in stepped) / len(stepped))
    add("### Input common-mode range")
    add("")
    add("![vin_offset](datasheet/vin_offset.png)")
    add("")
    add("VIN is DC-coupled to P1's Y, and R_B holds it at VREF only while the host leaves its DC level free. A "
        "host that holds VIN away from VREF drives (VIN - VREF)/Rx of DC current through P1's X. LP moves by "
        "about as much in the opposite direction, so that P3 cancels that current, and the conveyors then run "
        "away from their quiescent point, with their class AB cells above I_SS. The bench finds the code "
        "nearest 5 MHz once with VIN's source at VREF, then steps the DC level of the 1 kOhm source and "
        "measures fc, Q and the centre gain at each step. The curves plot the centre frequency's shift from "
        f"its value at VREF and Q against VIN - VREF at the pin, which is about {fmt(divided, 1)}% smaller than "
        "the source's step across the 1 kOhm and R_B. The dotted lines mark VIN at the source's +-50 mV that the "
        "rows judge, 5% and Q from 1.6 to 2.4.")
    add("")
    steps = sorted(set(offset.column("offset_mv")) - {0})
    offset_rows = []
    for step in steps:
        cells = [f"{step:+d}"]
        for corner in CORNERS:
            found = offset.select(corner=corner, offset_mv=step)
            cells.append(f"{found[0]['fc_shift_pct']:+.1f}%, {found[0]['q']:.2f}" if found else "not run")
        offset_rows.append(cells)
    add(table(["Source level from VREF (mV)"] + [f"{corner}: shift, Q" for corner in CORNERS], offset_rows))
    add("")
    codes = ", ".join(f"{corner} {offset.column('code', corner=corner)[0]}" for corner in CORNERS)
    centres = [row["fc_mhz"] for row in offset.select(offset_mv=0)]
    add(source(offset, WHOLE) + f" Codes: {codes}. At VREF the centre lies at {fmt(min(centres))} to "
        f"{fmt(max(centres))} MHz.")
    add("")
    judged = [row for row in offset.rows if abs(row["offset_mv"]) == 50]
    below = sum(abs(row["fc_shift_pct"]) for row in offset.rows if row["offset_mv"] < 0)
    above = sum(abs(row["fc_shift_pct"]) for row in offset.rows if row["offset_mv"] > 0)
    faster = "below" if below > above else "above"
    if range_low == 0 or range_high == 0:
        add("fc or Q leaves its window at the first step from VREF at some corner, so the filter has no input "
            "common-mode range to state.")
    else:
        add(f"Over +-50 mV the centre frequency moves by at most {fmt(max(abs(row['fc_shift_pct']) for row in judged), 2)}% "
            f"and Q stays within {fmt(min(row['q'] for row in judged))} to {fmt(max(row['q'] for row in judged))} "
            f"(rows vin_offset_fc and vin_offset_q). The centre frequency stays within "
            f"{rows['vin_offset_fc']['max']:g}% of its value at VREF and Q within "
            f"{rows['vin_offset_q']['min']:g} to {rows['vin_offset_q']['max']:g} at every corner for source levels "
            f"from {range_low:+d} to {range_high:+d} mV, which is the input common-mode range: VIN - VREF from "
            f"{fmt(pin_level(offset, range_low), 2)} to +{fmt(pin_level(offset, range_high), 2)} mV at the pin. "
            f"The source is stepped at {', '.join(f'{step:+d}' for step in steps)} mV, so each edge of the range "
            "is a step, and the true edge lies between it and the next step out. The centre frequency moves "
            f"faster for VIN {faster} VREF. The host must hold VIN's DC level within this range of VREF.")
    add("")
    add("The input stays DC-coupled. A coupling capacitor ahead of P1's Y, with a resistor to VREF, would need "
        "about 70 pF, twelve times one integrating MIM, and would take the DC gain of the low-pass response "
        "at LP to 0.")
    add("")

    levels = drive.column("vout_dc_mv")
    add("### Output drive")
    add("")
    add("VOUT is the source of sfbuf's PMOS follower MF, fed from VDD by 100 uA of I_B. A resistive load to "
        f"VREF takes (VOUT - VREF)/R of I_B away from MF, because VOUT sits {fmt(min(levels))} to "
        f"{fmt(max(levels))} mV above VREF. "
        "MF's transconductance falls with its current, so the output resistance rises with the load and the "
        "gain falls faster than the unloaded output resistance suggests. The bench sets the code nearest "
        "5 MHz and keeps the 2 pF load throughout. The output resistance is the real part of VOUT's impedance "
        "at 5 MHz from an AC current into VOUT, with the 2 pF, and the 10 kOhm where it is fitted, taken back "
        "out. The gain loss is that of VOUT/VIN at 5 MHz against the unloaded gain, and the least load is "
        "found by bisection in the load's logarithm to 0.2%.")
    add("")
    drive_rows = []
    for corner in CORNERS:
        row = drive.select(corner=corner)[0]
        drive_rows.append([corner, row["code"], fmt(row["rout_ohm"]), fmt(row["rout_10k_ohm"]),
                           fmt(row["vout_dc_mv"]), fmt(row["shift_10k_mv"]), fmt(row["loss_10k_db"]),
                           fmt(row["rload_1db_kohm"])])
    add(table(["Corner", "Code", "Output resistance at 5 MHz (Ohm)", "Same, into 10 kOhm to VREF (Ohm)",
               "VOUT - VREF, unloaded (mV)", "DC shift of VOUT into 10 kOhm (mV)",
               "Gain loss into 10 kOhm at 5 MHz (dB)", "Least load to VREF for 1 dB of loss (kOhm)"], drive_rows))
    add("")
    add(source(drive, WHOLE))
    add("")
    add(f"A load to VREF of {fmt(heaviest['rload_1db_kohm'])} kOhm or more in parallel with the 2 pF keeps the "
        f"gain loss at 5 MHz within 1 dB at every corner, the worst being {heaviest['corner']}. A host that "
        "needs a heavier load must buffer VOUT.")
    add("")

    add("## Start-up with VREF leading VDD")
    add("")
    add("![start-up](datasheet/startup_vref.png)")
    add("")
    add("VREF (VDD/2 through 100 Ohm, 10 nF at the pin), IREF and the code bits are up from t = 0, and VDD "
        "ramps from 10 us to 20 us. The transducer model sits at VIN at rest and the code is 8. The filter "
        "starts when BP and LP lie within 200 mV of VREF 40 us after VDD is up, as the startup row judges.")
    add("")
    start_rows = []
    for corner in CORNERS:
        starts = fig("start_vref", corner, "starts")
        start_rows.append([corner, fmt(fig("start_vref", corner, "vref_held_ma")),
                           fmt(fig("start_vref", corner, "vref_held_v")),
                           fmt(fig("start_vref", corner, "vdd_reverse_ma")),
                           fmt(fig("start_vref", corner, "vref_peak_ma")),
                           fmt(fig("start_vref", corner, "vdd_peak_ma")),
                           fmt(fig("start_vref", corner, "vref_end_ua")),
                           fmt(fig("start_vref", corner, "vdd_end_ma")),
                           fmt(fig("start_vref", corner, "err_mv")),
                           "yes" if starts == 1 else "no"])
    add(table(["Corner", "VREF current before VDD (mA)", "VREF before VDD (V)", "Into VDD, peak (mA)",
               "VREF current, peak (mA)", "VDD current, peak (mA)", "VREF current at 60 us (uA)",
               "VDD current at 60 us (mA)", "BP, LP from VREF at 60 us (mV)", "Starts"], start_rows))
    add("")
    add(source(records["startup_vref"], WHOLE) + f" Table from {fig.record.run}.")
    add("")
    held = fig.corners("start_vref", "vref_held_ma")
    verdict = ("The filter starts at every corner" if all(fig("start_vref", c, "starts") == 1 for c in CORNERS)
               else "The filter fails to start at one corner or more")
    add(f"While VDD is still at 0 V, the isolated p-wells on VREF and VIN conduct into VDD. VREF draws "
        f"{fmt(min(held))} to {fmt(max(held))} mA, almost all of it returning through the VDD pin, and sags to "
        f"the level in the table across its 100 Ohm source. This breaks the absolute maximum rating, and "
        f"the current is limited only by the host's VREF source. {verdict} once VDD is up, and the node levels "
        f"at 60 us match those of the common ramp. The host should bring VREF up with or after VDD.")
    add("")

    add("## Layout of the integrating core")
    add("")
    add("![integ layout](integ_layout.png)")
    add("")
    add("integ (P1, negres, the BP R0 bank, rzero_bp, the 6.0 pF MIM and the supply bypasses) is 426.6 um x 75.5 um (from the GDS of commit c4855d9). The picture "
        "is drawn from the GDS of `layout/integ.tcl` by `make picture`.")
    add("")

    add("## Transducer model")
    add("")
    add("The benches drive VIN from a Butterworth-Van Dyke model of one 5 MHz thickness-mode PZT-5A element, "
        "derived from the published material constants of the grade and not fitted to a measured element "
        "(`transducer.md`).")
    add("")

    add("## Background")
    add("")
    add("The integrator is the compensated translinear CCCII+ of \"On the Frequency Compensation of Some "
        "Electronic Functions Using Translinear Conveyors\" (A. Fabre, H. Zouaou-Abouda). The conveyor is "
        "described in Section II.2 of that paper, the negative-resistance and series-resistor compensation "
        "in Sections V.2.1 and V.2.2, and the compensated integrator in Section VI.1. The paper works "
        "from +-3.3 V in a 0.8 um process. Abalune carries the integrator to one supply on SG13G2, replaces "
        "the fixed series resistor with a triode PMOS that tracks Rx over the code, and builds the whole "
        "filter around it (`changes.rst`).")
    add("")
    return "\n".join(out)


BLOCK_DIAGRAM = r"""
            +------------------ bmirror ------------------+
 IREF ----->| 10 uA -> (code + 0.75) x 1 uA, five I_SS copies |--> I_B, DC sinks
 CODE4..0 ->|                                              |
            +----------------------------------------------+
                 | I_SS             | I_SS            | I_SS
 VIN --+--> Y [P1 cccii_p] Z --> BP <-- Z [P3 cccii_p] Y <-- LP
       |                         |  --> Y [N cccii_n] ZA --> LP
      R_B                        |  <-- ZB (half of ZA)
       |                         |
     VREF          BP, LP each: negres + R0 bank, C + rzero to VREF
                         BP --> [sfbuf] --> VOUT (2 pF)
"""

PINS = [
    ["VDD", "supply", "3.0 to 3.6 V"],
    ["VSS", "supply", "ground, substrate"],
    ["VREF", "analog input", "common level of the conveyors, VDD/2 from the host through a decoupled low impedance"],
    ["IREF", "current input", "10 uA reference current into the pin"],
    ["CODE4..CODE0", "digital input", "static CMOS levels at VDD. Code 0 powers the filter down, codes 1 to 31 tune it"],
    ["VIN", "analog input", "from the transducer, biased to VREF inside through R_B (about 25 kOhm)"],
    ["VOUT", "analog output", "source follower, about 0.8 V above VREF, for loads up to 2 pF"],
]

RATINGS = [
    ["VDD to VSS", "-0.3", "3.6", "V"],
    ["VREF, VIN", "-0.3", "VDD + 0.3", "V"],
    ["CODE4..CODE0, IREF, VOUT", "-0.3", "VDD + 0.3", "V"],
]

CONDITIONS = [
    ["Supply VDD", "3.0 to 3.6 V, 3.3 V typical"],
    ["Temperature", "0 to 85 C, 27 C typical"],
    ["VREF", "VDD/2, with VDD's ripple at f0 18 dB below the supply rejection (see Supply rejection)"],
    ["VDD rise from 0 V", "10 us or slower"],
    ["VREF source as benched", "100 Ohm, with 10 nF at the pin"],
    ["IREF", "10 uA, benched with 10 MOhm from VDD in parallel"],
    ["Load on VOUT", "up to 2 pF"],
    ["Code", "1 to 31, code 8 for 5 MHz at tt"],
]

MORE = [
    ("Output noise, 1 to 10 MHz, code nearest 5 MHz", "noise", "out_rms_uv_near", "uV rms"),
    ("Dynamic range at 200 mVpp out, code nearest 5 MHz", "noise", "dr_db_near", "dB"),
    ("Dynamic range at 200 mVpp out, code 2", "noise", "dr_db_c2", "dB"),
    ("Dynamic range at 200 mVpp out, code 18", "noise", "dr_db_c18", "dB"),
    ("Output noise density at its peak, code nearest 5 MHz", "noise", "out_peak_nv_near", "nV/rtHz"),
    ("Supply rejection at 1 MHz", "psrr", "psrr_1mhz_db", "dB"),
    ("Supply rejection at 5 MHz", "psrr", "psrr_5mhz_db", "dB"),
    ("Supply rejection at 10 MHz", "psrr", "psrr_10mhz_db", "dB"),
    ("Supply rejection at 5 MHz, VREF from VDD/2 through 100 Ohm and 10 nF", "psrr", "psrr_vref_5mhz_db", "dB"),
    ("Gain from the VREF pin to VOUT at 5 MHz", "psrr", "vref_gain_5mhz_db", "dB"),
    ("Power from VDD at code 1", "power_code", "power_1_mw", "mW"),
    ("Power from VDD at code 31", "power_code", "power_31_mw", "mW"),
    ("Current drawn from VREF at code 31", "power_code", "vref_31_ua", "uA"),
]


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--data", default="doc/data")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--config", default="signoff/abalune.toml")
    args = parser.parse_args(argv[1:])
    out = ROOT / args.out
    try:
        records = load(ROOT / args.data)
        figures = Figures(records["figures"])
        rows, corners = configuration(args.config)
        markdown = document(records, figures, rows, corners)
        drawn = curves(records, out / "datasheet")
    except RecordError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    (out / "datasheet.md").write_text(markdown)
    print(f"wrote {args.out}/datasheet.md and {len(drawn)} curves in {args.out}/datasheet")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
