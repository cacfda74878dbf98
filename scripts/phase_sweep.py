#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LINE = re.compile(r"^integ (\w+) code=(\d+)(?:\.0)?: .*\bphase_deg=([-+0-9.eE]+)")


class SweepError(Exception):
    pass


def table(text, corners=CORNERS, codes=range(1, 32)):
    """Signed phase + 90 in degrees (negative is lag) for every corner and code."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[(match.group(1), int(match.group(2)))] = float(match.group(3)) + 90.0
    missing = [f"{corner} code {code}" for corner in corners for code in codes if (corner, code) not in found]
    if missing:
        raise SweepError(f"no phase for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return {corner: [found[(corner, code)] for code in codes] for corner in corners}


def main(argv):
    parser = argparse.ArgumentParser(prog="phase_sweep.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true")
    options = parser.parse_args(argv[1:])

    command = ["signoff", "sim", "signoff/abalune.toml", "integ", "--corner", ",".join(CORNERS),
               "--at", "code=" + ",".join(str(code) for code in range(1, 32)), "-j", str(options.jobs),
               "--out", "build/phase_sweep"]
    if options.schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        if result.returncode != 0:
            raise SweepError(f"signoff sim exited with {result.returncode}: {result.stdout[-2000:]}")
        phases = table(result.stdout)
    except SweepError as error:
        print(f"phase_sweep.py: {error}", file=sys.stderr)
        return 1

    print("\n| Code | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for index, code in enumerate(range(1, 32)):
        print(f"| {code} | " + " | ".join(f"{phases[corner][index]:+.2f}" for corner in CORNERS) + " |")
    worst = max((abs(value), corner, code + 1) for corner in CORNERS for code, value in enumerate(phases[corner]))
    print(f"\nLargest |phase + 90|: {worst[0]:.2f} deg at {worst[1]}, code {worst[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
