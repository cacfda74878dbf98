#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "runs/mc.toml"
BENCHES = ("tune", "integ", "znode", "near5", "hd3", "typ", "start")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")
ROW = re.compile(r"^row (mc_\w+|typ_f\d+_mc|tuning_\w+_mc|znode\w*), (met|missed|not measured)[^:]*: (.*)$")


class McError(Exception):
    pass


# FIGURES OF ONE RUN

def figures(folder):
    """Every 'name = number' line that the deck and its post script printed."""
    found = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    if not found:
        raise McError(f"{folder}: no figures printed")
    return found


def groups(bench_folder):
    """Run folders of one bench, grouped by corner and setting: {where: (nominal, [samples])}."""
    table = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        if not folder.is_dir():
            continue
        match = SAMPLE.match(folder.name)
        where = match.group(1) if match else folder.name
        nominal, samples = table.setdefault(where, [None, []])
        if match:
            samples.append(folder)
        else:
            table[where][0] = folder
    return {where: (nominal, samples) for where, (nominal, samples) in table.items() if samples}


# STATISTICS

def statistics(values):
    if len(values) < 2:
        raise McError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def summary(bench_folder):
    """Table rows, and the samples that printed only some of the figures."""
    lines, short = [], []
    for where, (nominal, samples) in groups(bench_folder).items():
        runs = {folder.name: figures(folder) for folder in samples}
        base = figures(nominal) if nominal else {}
        names = sorted(set().union(*runs.values()))
        for name in names:
            values = [run[name] for run in runs.values() if name in run]
            missing = sorted(folder for folder, run in runs.items() if name not in run)
            if missing:
                short.append(f"{where} {name}: no value in {', '.join(missing)}")
            if len(values) < 2:
                continue
            mean, sigma, least, greatest = statistics(values)
            shown = f"{base[name]:.5g}" if name in base else "-"
            lines.append(f"| {where} | {name} | {shown} | {mean:.5g} | {sigma:.3g} | {least:.5g} | "
                         f"{greatest:.5g} | {len(values)} |")
    return lines, short


# COMMAND LINE

def main(argv):
    parser = argparse.ArgumentParser(prog="mc.py")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/mc")
    parser.add_argument("--summary-only", action="store_true", help="summarise an earlier run")
    options = parser.parse_args(argv[1:])

    out = Path(options.out)
    log = out.with_suffix(".log")
    if not options.summary_only:
        command = ["signoff", "sim", CONFIG, *BENCHES, "--samples", str(options.samples),
                   "--seed", str(options.seed), "-j", str(options.jobs), "--out", str(out)]
        print(" ".join(command), flush=True)
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        # A row missed in some sample also ends signoff sim with 1; that is a result to print
        if result.returncode != 0 and not re.search(r"^row \w+, missed", log.read_text(), re.MULTILINE):
            print(log.read_text(), file=sys.stderr)
            print(f"mc.py: signoff sim exited with {result.returncode}", file=sys.stderr)
            return 1

    try:
        print(f"Mismatch set: {options.samples} samples, seed {options.seed}\n")
        print("| Where | Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |")
        print("|---|---|---|---|---|---|---|---|")
        short = []
        for bench in BENCHES:
            folder = out / "spec" / bench
            if not folder.is_dir():
                raise McError(f"{folder}: missing, so bench {bench} did not run")
            lines, missing = summary(folder)
            for line in lines:
                print(line.replace("| ", f"| {bench} ", 1))
            short += [f"{bench} {text}" for text in missing]
        rows = {}
        for match in map(ROW.match, log.read_text().splitlines()):
            if match:
                rows.setdefault(match.group(1), match.groups()[1:])
        if not rows:
            raise McError(f"{log}: no sampled row was judged")
    except McError as error:
        print(f"mc.py: {error}", file=sys.stderr)
        return 1

    if short:
        print("\nSamples that printed no value, left out of the statistics above:\n")
        for text in short:
            print(f"- {text}")
    print("\nRows over the samples, as signoff judged them:\n")
    for name, (verdict, text) in rows.items():
        print(f"- {name}: {verdict}, {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
