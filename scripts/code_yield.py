#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from mc import McError, figures, statistics

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "runs/yield.toml"
SIGNOFF_CONFIG = ROOT / "signoff" / "abalune.toml"
BENCH = "tune"
ROWS = ("typ_f2_mc", "typ_f8_mc", "typ_f18_mc", "tuning_low_mc", "tuning_high_mc")
COLUMNS = ("f1_mhz", "f2_mhz", "f8_mhz", "f18_mhz", "f31_mhz", "q8")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
SEED_SPAN = 10000  # signoff numbers the samples of seed S from S x 10000 + 1


class YieldError(Exception):
    pass


# ROWS OF THE CODE MAP

def code_map_rows(config=SIGNOFF_CONFIG, names=ROWS):
    """Figure, corner and limits of each sampled code-map row, as the sign-off configuration has them."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(config).read_text()).get("spec", [])}
    rows = []
    for name in names:
        if name not in specs:
            raise YieldError(f"{config}: no row {name}")
        spec = specs[name]
        bench, _, figure = spec["figure"].partition(".")
        corners = spec.get("corners", [])
        if bench != BENCH or len(corners) != 1:
            raise YieldError(f"{name}: expected a {BENCH} figure at one corner")
        rows.append({"name": name, "figure": figure, "corner": corners[0],
                     "min": spec.get("min"), "max": spec.get("max")})
    return rows


# SAMPLES OF THE RUNS

def samples(bench_folder):
    """Nominal figures by corner, and every sample as (corner, id, figures or None)."""
    nominal, found = {}, []
    for folder in sorted(Path(bench_folder).iterdir()):
        if not folder.is_dir():
            continue
        match = SAMPLE.match(folder.name)
        try:
            values = figures(folder)
        except McError:
            values = None
        if match:
            found.append((match.group(1), int(match.group(2)), values))
        elif values is not None:
            nominal[folder.name] = values
    if not found:
        raise YieldError(f"{bench_folder}: no samples")
    return nominal, found


def collect(run_folders):
    nominal, found = {}, []
    for folder in run_folders:
        bench_folder = Path(folder) / "spec" / BENCH
        if not bench_folder.is_dir():
            raise YieldError(f"{bench_folder}: missing, so bench {BENCH} did not run")
        more_nominal, more = samples(bench_folder)
        for corner, values in more_nominal.items():
            nominal.setdefault(corner, values)
        found += more
    ids = [(corner, sample) for corner, sample, _ in found]
    if len(set(ids)) != len(ids):
        raise YieldError("a sample appears twice, so two runs share a seed")
    return nominal, found


# MISS COUNTS

def outside(value, row):
    return ((row["min"] is not None and value < row["min"])
            or (row["max"] is not None and value > row["max"]))


def judge(row, found, nominal):
    """Miss count, rate and spread of one row over its samples; a sample with no figure is a miss."""
    values, unmeasured = [], []
    for corner, sample, figures_of in found:
        if corner != row["corner"]:
            continue
        if figures_of is None or row["figure"] not in figures_of:
            unmeasured.append(sample)
        else:
            values.append(figures_of[row["figure"]])
    count = len(values) + len(unmeasured)
    if count == 0:
        raise YieldError(f"{row['name']}: no samples at {row['corner']}")
    misses = sum(outside(value, row) for value in values) + len(unmeasured)
    mean, sigma, least, greatest = statistics(values)
    room = [(mean - row["min"]) / sigma if row["min"] is not None else None,
            (row["max"] - mean) / sigma if row["max"] is not None else None]
    return {"samples": count, "misses": misses, "rate": misses / count, "unmeasured": unmeasured,
            "nominal": nominal.get(row["corner"], {}).get(row["figure"]),
            "mean": mean, "sigma": sigma, "least": least, "greatest": greatest,
            "room_sigma": min(value for value in room if value is not None)}


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if row["min"] is not None else f"at most {row['max']:g}"


def table(rows, found, nominal):
    lines = ["| Row | Corner | Figure | Limit (MHz) | Samples | Misses | Miss rate | Nominal | Mean | Sigma "
             "| Least | Greatest | Mean - 3 sigma | Mean + 3 sigma | Room (sigma) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = judge(row, found, nominal)
        shown = "-" if result["nominal"] is None else f"{result['nominal']:.4f}"
        mean, sigma = result["mean"], result["sigma"]
        lines.append(f"| {row['name']} | {row['corner']} | {row['figure']} | {limit_text(row)} | "
                     f"{result['samples']} | {result['misses']} | {100.0 * result['rate']:.2f}% | {shown} | "
                     f"{mean:.4f} | {sigma:.4f} ({100.0 * sigma / mean:.2f}%) | {result['least']:.4f} | "
                     f"{result['greatest']:.4f} | {mean - 3.0 * sigma:.4f} | {mean + 3.0 * sigma:.4f} | "
                     f"{result['room_sigma']:.2f} |")
        if result["unmeasured"]:
            lines.append(f"| {row['name']} | no figure, counted as misses: "
                         f"{', '.join(map(str, result['unmeasured']))} |")
    return lines


# RECORD

def write_record(path, found, nominal, heading):
    lines = [f"# {heading}", "seed,corner,sample," + ",".join(COLUMNS)]

    def line(seed, corner, sample, values):
        cells = ["" if values is None or name not in values else f"{values[name]:.6g}" for name in COLUMNS]
        return f"{seed},{corner},{sample}," + ",".join(cells)

    lines += [line("", corner, "nominal", values) for corner, values in sorted(nominal.items())]
    lines += [line(sample // SEED_SPAN, corner, sample, values)
              for corner, sample, values in sorted(found, key=lambda item: (item[1] // SEED_SPAN, item[0], item[1]))]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def run(seed, samples, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--samples", str(samples), "--seed", str(seed),
               "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    log = out.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    # A row missed in some sample also ends signoff sim with 1; the misses are what is counted
    if result.returncode != 0 and not re.search(r"^row \w+, missed", log.read_text(), re.MULTILINE):
        print(log.read_text(), file=sys.stderr)
        raise YieldError(f"signoff sim exited with {result.returncode} at seed {seed}")


def main(argv):
    parser = argparse.ArgumentParser(prog="code_yield.py")
    parser.add_argument("--seeds", default="2,3,5")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/yield")
    parser.add_argument("--record", help="CSV of every sample's figures")
    parser.add_argument("--by", default="make yield", help="the command to name in the record")
    parser.add_argument("--collect-only", action="store_true", help="count the runs of an earlier call")
    options = parser.parse_args(argv[1:])

    seeds = [int(seed) for seed in options.seeds.split(",")]
    if 0 in seeds:
        print("code_yield.py: seed 0 is the one that CI runs", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    folders = [out / f"seed_{seed}" for seed in seeds]
    try:
        if not options.collect_only:
            for seed, folder in zip(seeds, folders):
                run(seed, options.samples, options.jobs, folder)
        rows = code_map_rows()
        nominal, found = collect(folders)
        lines = table(rows, found, nominal)
        if options.record:
            from datasheet_runs import RunError, commit
            try:
                revision = commit()
            except RunError as error:
                raise YieldError(str(error)) from None
            heading = (f"generated by {options.by} (scripts/code_yield.py) from signoff sim {CONFIG} {BENCH} "
                       f"--samples {options.samples} --seed {'|'.join(map(str, seeds))} on commit {revision}")
            write_record(options.record, found, nominal, heading)
    except (McError, YieldError) as error:
        print(f"code_yield.py: {error}", file=sys.stderr)
        return 1

    print(f"\nCode-map yield: seeds {', '.join(map(str, seeds))}, {options.samples} samples each\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
