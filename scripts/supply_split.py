#!/usr/bin/env python3
"""Supply rejection split by path: each VDD terminal of the filter driven apart."""
import argparse
import csv
import os
import re
import subprocess
import sys

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

import rawfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = [os.path.join(ROOT, "spice", name) for name in ("abalune.spice", "integ.spice", "integn.spice")]
SUPPLY = os.path.join(ROOT, "benches", "supply.inc")
NEAREST = os.path.join(ROOT, "benches", "nearest.inc")
FREQUENCIES = (1e6, 5e6, 10e6)
MOS_TERMINALS = ("d", "g", "s", "b")


class SplitError(Exception):
    pass


# NETLIST

def read_subcircuits(paths):
    """Subcircuits by name: (ports, body lines), continuation lines joined."""
    circuits = {}
    current = None
    for path in paths:
        defined = set(circuits)
        with open(path) as source:
            lines = []
            for line in source:
                line = line.rstrip("\n")
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                if current in defined:
                    current = None
                    continue
                circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                circuits[current][1].append(words)
    return circuits


def nodes_of(words, circuits):
    """The node words of a device line and the name of what it instantiates."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1], plain[-1].lower()
    if kind in "rcl":
        return words[1:3], kind
    if kind == "m":
        return words[1:5], words[5].lower()
    raise SplitError(f"device {words[0]} of a kind that this split does not read")


def terminal_names(model, count):
    if model.startswith("sg13_") and count == 4:
        return MOS_TERMINALS
    if model == "isolbox":
        return ("well", "ring", "sub")
    return tuple(f"t{index + 1}" for index in range(count))


def split(circuits, top, classify):
    """Rewrite every subcircuit under top so that each VDD terminal of a device reaches the top
    as a net of its own group. classify(path, nodes) names the group of one terminal, where path
    is the instance names from the top down, then the device and its terminal, and nodes are the
    device's own nets in its subcircuit."""
    rewritten = {}
    extra = {}
    device_nodes = {}

    def visit(name):
        if name in extra:
            return extra[name]
        ports, body = circuits[name]
        if "vdd" not in [port.lower() for port in ports]:
            extra[name] = []
            rewritten[name] = (ports, [" ".join(words) for words in body])
            return []
        added = []
        lines = []
        for words in body:
            nodes, model = nodes_of(words, circuits)
            if model in circuits:
                child_ports = circuits[model][0]
                child_extra = visit(model)
                vdd_at = [port.lower() for port in child_ports].index("vdd") if child_extra else -1
                tail = []
                for port in child_extra:
                    net = f"{words[0]}.{port}" if nodes[vdd_at].lower() == "vdd" else nodes[vdd_at]
                    if net.startswith(words[0] + "."):
                        added.append(net)
                        device_nodes[(name, net)] = device_nodes[(model, port)]
                    tail.append(net)
                rest = [word for word in words[1 + len(nodes):]]
                lines.append(" ".join([words[0]] + nodes + tail + rest))
                continue
            names = terminal_names(model, len(nodes))
            own = list(nodes)
            for index, node in enumerate(nodes):
                if node.lower() == "vdd":
                    net = f"{words[0]}.{names[index]}"
                    nodes[index] = net
                    added.append(net)
                    device_nodes[(name, net)] = own
            lines.append(" ".join([words[0]] + nodes + words[1 + len(nodes):]))
        extra[name] = added
        rewritten[name] = (ports + added, lines)
        return added

    paths = visit(top)
    groups = {}
    for path in paths:
        key = classify(path.lower().split("."), [node.lower() for node in device_nodes[(top, path)]])
        groups.setdefault(key, []).append(path)
    return rewritten, paths, groups


def write_netlist(rewritten, paths, groups, top):
    """The rewritten subcircuits, the top renamed, its split ports joined into one net a group."""
    text = []
    for name, (ports, lines) in rewritten.items():
        if name == top:
            continue
        text.append(f".subckt {name} " + " ".join(_safe(port) for port in ports))
        text.extend(" ".join(_safe(word) for word in line.split()) for line in lines)
        text.append(".ends")
    ports, lines = rewritten[top]
    plain = ports[: len(ports) - len(paths)]
    text.append(f".subckt {top}_split " + " ".join(plain + [f"G_{key}" for key in groups]))
    group_of = {path: key for key, members in groups.items() for path in members}
    for line in lines:
        words = [f"G_{group_of[word]}" if word in group_of else _safe(word) for word in line.split()]
        text.append(" ".join(words))
    text.append(".ends")
    return "\n".join(text) + "\n"


def _safe(word):
    """A split net's name (instance.terminal) without its dot, which ngspice reads as a path;
    values such as an extracted capacitor's 1.39f keep theirs."""
    return re.sub(r"\.(?=[A-Za-z_])", "__", word) if "=" not in word and not word[:1].isdigit() else word


# GROUPS
# A group is a block of the filter and a role in it. A device's source and well stay in one
# group, because driving them apart adds a body effect that the filter never sees.

CONVEYORS = {"xp1": "P1", "xneg": "negres", "xn": "N", "xp3": "P3"}
ROLES = {"xm9": "top", "xm10": "top", "xmc9": "top", "xm5": "mirror", "xm6": "mirror",
         "xm16": "mirror", "xm17": "mirror", "xm19": "mirror", "xdw1": "ring", "xdw2": "ring",
         "xcc4": "cancel"}


# In the drawn core's extracted netlist the devices of P1 and negres are flat, named by Magic's
# numbering; their role is read from the labelled nets that they touch (xp1_P9, xneg_D2 and so on).
DRAWN_CELLS = {"xp1": "P1", "xneg": "negres_BP"}
DRAWN_ROLES = {"p9": "top", "g1": "top", "d2": "mirror", "d4": "cancel"}


def drawn_role(nodes):
    """The group of a flat device or wiring capacitor of the drawn core, from its labelled nets,
    or None where it touches none of them."""
    for node in nodes:
        cell, _, net = node.partition("_")
        if cell in DRAWN_CELLS and net in DRAWN_ROLES:
            return f"{DRAWN_CELLS[cell]}_{DRAWN_ROLES[net]}"
    return None


def classify(path, nodes):
    *instances, device, terminal = path
    if not instances:
        return f"top_{device}"
    node = {"xbp": "BP", "xlp": "LP"}.get(instances[0], "")
    cell = instances[-1]
    if instances == ["xbp"] and cell not in CONVEYORS:
        # a device or capacitor of the drawn core, flat under xbp
        role = drawn_role(nodes)
        if role:
            return role
        return "BP_ring" if device.startswith("xdw") else f"BP_{'wiring' if device.startswith('c') else 'other'}"
    if cell in CONVEYORS:
        block = CONVEYORS[cell] + (f"_{node}" if cell == "xneg" else "")
        return f"{block}_{ROLES.get(device, device.lstrip('x'))}"
    if cell == "xbuf":
        return "sfbuf_bias" if device in ("xmb1", "xmb2", "xmc", "xmcb") else f"sfbuf_{device.lstrip('x')}"
    if cell == "xbias":
        return "bmirror"
    if cell == "xrq":
        return "ring_filter"
    if cell in ("xzero", "xhbp", "xhlp"):
        return "powerdown"
    return f"{cell}_other"


# DECK

def deck(header, netlist, groups, code):
    sources = "\n".join(f"vg_{key} G_{key} 0 dc {{vdd}} ac 0" for key in groups)
    nodes = " ".join(f"G_{key}" for key in groups)
    with open(SUPPLY) as source:
        supply = source.read()
    with open(NEAREST) as source:
        nearest = source.read()
    runs = []
    for key in groups:
        runs.append(f"alter vg_{key} acmag = 1\nsave vout\nac dec 20 500k 20meg\n"
                    f"write split_{key}.raw v(vout)\ndestroy all\nalter vg_{key} acmag = 0")
    search = f"{nearest}\nalterparam code = $&nearest_code\nreset\n" if code is None else ""
    shown = "$&nearest_code" if code is None else code
    # the search reads the signal gain, so the test source carries the AC until it is done
    return f"""Abalune supply rejection split by path
.include {header}
.include {netlist}
.param code={code if code is not None else 8}
{supply}
vsource source 0 dc {{vdd/2}} ac 1
rsource source vin 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 {nodes} abalune_split
cload vout 0 2p
{sources}
.control
set num_threads=1
{search}alter vsource acmag = 0
echo "split code = {shown}"
{chr(10).join(runs)}
.endc
.end
"""


def read_response(folder, key):
    plots = rawfile.read(os.path.join(folder, f"split_{key}.raw"))
    if len(plots) != 1:
        raise SplitError(f"split_{key}.raw holds {len(plots)} plots")
    plot = plots[0]
    return np.asarray(plot.scale.real), np.asarray(plot.vector("vout"))


def shares(folder, groups):
    """Each group's VDD-to-VOUT gain, and its share of the total: the projection of its phasor
    on the total's, so that the shares add up to 100%."""
    responses = {}
    for key in groups:
        frequency, gain = read_response(folder, key)
        responses[key] = np.array([np.interp(np.log(f), np.log(frequency), gain.real)
                                   + 1j * np.interp(np.log(f), np.log(frequency), gain.imag)
                                   for f in FREQUENCIES])
    total = sum(responses.values())
    rows = []
    for key, gain in responses.items():
        share = (gain * np.conj(total)).real / np.abs(total) ** 2
        rows.append((key, gain, share))
    return total, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="the code; by default the code nearest 5 MHz")
    parser.add_argument("--csv", help="write every group's share at 1, 5 and 10 MHz here")
    args = parser.parse_args()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"supply_split.py: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    try:
        circuits = read_subcircuits([netlist] + TOP)
        rewritten, paths, groups = split(circuits, "abalune", classify)
        split_path = os.path.join(folder, "split.spice")
        with open(split_path, "w") as out:
            out.write(write_netlist(rewritten, paths, groups, "abalune"))
        with open(os.path.join(folder, "split.sp"), "w") as out:
            out.write(deck(header, split_path, groups, args.code))
        with open(os.path.join(folder, "split.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        with open(os.path.join(folder, "split.log")) as log:
            text = log.read()
        if status != 0 or re.search(r"^\s*error", text, re.I | re.M):
            raise SplitError(f"ngspice failed (exit {status}), see split.log")
        code = re.search(r"split code = (\d+)", text)
        total, rows = shares(folder, groups)
    except (SplitError, rawfile.RawError, OSError, ValueError) as error:
        print(f"supply_split.py: {error}", file=sys.stderr)
        return 1
    print(f"code = {code.group(1) if code else 'unknown'}")
    for index, frequency in enumerate(FREQUENCIES):
        print(f"psrr_{frequency / 1e6:g}mhz_db = {-20 * np.log10(abs(total[index])):.4g}")
    for key, gain, share in sorted(rows, key=lambda row: -abs(row[2][1])):
        print(f"share_{key}_pct = {100 * share[1]:.4g}")
    if args.csv:
        with open(os.path.join(folder, args.csv), "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["group"] + [f"share_{f / 1e6:g}mhz_pct" for f in FREQUENCIES]
                            + [f"gain_{f / 1e6:g}mhz_db" for f in FREQUENCIES])
            for key, gain, share in rows:
                writer.writerow([key] + [f"{100 * value:.4g}" for value in share]
                                + [f"{20 * np.log10(abs(value) + 1e-30):.4g}" for value in gain])
    return 0


if __name__ == "__main__":
    sys.exit(main())
