#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
LIMIT_UM = 10.0  # widest finger and longest channel of the kit's MOS models
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


class RangeError(Exception):
    pass


# NETLIST

def metres(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(path):
    """Yield (line number, text) of each element line, with its '+' continuations joined."""
    number, parts = 0, []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if parts:
                parts.append(stripped[1:])
            continue
        if parts:
            yield number, " ".join(parts)
        number, parts = index, [stripped]
    if parts:
        yield number, " ".join(parts)


def devices(path):
    """Yield (line number, instance, model, finger um, length um) of every sg13_hv MOS in a netlist."""
    for number, text in statements(path):
        instance = text.split()[0]
        tokens = re.sub(r"\s*=\s*", "=", text.lower()).split()
        if instance.startswith(".") or not any(token in MODELS for token in tokens):
            continue
        model = next(token for token in tokens if token in MODELS)
        sizes = dict(token.split("=", 1) for token in tokens if "=" in token)
        where = f"{path}:{number}: {instance}"
        try:
            width = metres(sizes["w"])
            length = metres(sizes["l"])
            fingers = metres(sizes.get("ng", "1"))
        except KeyError as missing:
            raise RangeError(f"{where} has no {missing.args[0]}") from None
        except ValueError as garbled:
            raise RangeError(f"{where} has a size that can't be read: {garbled.args[0]}") from None
        if width <= 0 or length <= 0 or fingers < 1 or fingers != int(fingers):
            raise RangeError(f"{where} has w, l or ng out of sense: {text}")
        yield number, instance, model, width / fingers * 1e6, length * 1e6


# CHECK

def over(value_um):
    return value_um > LIMIT_UM * (1 + 1e-9)


def check(paths):
    """Return the number of devices read and a line for each one out of range."""
    count, offenders = 0, []
    for path in paths:
        if not path.is_file() or path.stat().st_size == 0:
            raise RangeError(f"{path}: missing or empty")
        found = 0
        for number, instance, model, finger_um, length_um in devices(path):
            found += 1
            faults = []
            if over(finger_um):
                faults.append(f"finger w/ng = {finger_um:g} um")
            if over(length_um):
                faults.append(f"l = {length_um:g} um")
            if faults:
                offenders.append(f"{path}:{number}: {instance} {model} {' and '.join(faults)} over {LIMIT_UM:g} um")
        if not found:
            raise RangeError(f"{path}: no sg13_hv MOS found")
        count += found
    return count, offenders


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail on any sg13_hv MOS whose finger width or length is over 10 um.")
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)

    try:
        count, offenders = check(args.netlists)
    except (RangeError, OSError, UnicodeDecodeError) as error:
        print(f"device_range: {error}", file=sys.stderr)
        return 1

    for line in offenders:
        print(line)
    if offenders:
        print(f"device_range: {len(offenders)} of {count} sg13_hv MOS out of the models' range", file=sys.stderr)
        return 1
    print(f"device_range: {count} sg13_hv MOS in {len(args.netlists)} netlists, fingers and channels "
          f"within {LIMIT_UM:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
