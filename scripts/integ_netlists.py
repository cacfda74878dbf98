"""Generates the netlists of the drawn integ core in build/: its schematic for signoff, the
reference for netgen, the extracted netlist that is simulated, and the bench's other cells."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["cccii_p", "negres", "r0bank_bp", "rzero_bp"]
LOADS = ["bmirror", "cccii_n", "cccii_p", "sfbuf", "pdswitch", "ringq"]


def leaf(path):
    """An xschem netlist as a plain subcircuit: its commented .subckt and .ends made live."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt ") or line.startswith("**.ends"):
            lines.append(line[2:])
        elif line.strip() and not line.startswith("*") and line.strip() != ".end":
            lines.append(line)
    if not lines or not lines[0].startswith(".subckt ") or lines[-1] != ".ends":
        sys.exit(f"{path}: not an xschem subcircuit netlist")
    return lines


def schematic(build, drop):
    kinds = re.compile(rf"^x\S*\s.*\s({'|'.join(drop)})(\s|$)", re.IGNORECASE)
    lines = []
    for name in LEAVES:
        lines += leaf(build / f"{name}.spice")
    lines += (ROOT / "spice" / "integ.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not kinds.match(line)) + "\n"


MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$")
SIZE = re.compile(r"(\w+)=([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def merged(lines):
    """Magic writes every finger as a device of its own. Fingers in parallel (same nets, either
    way round, same model and length) become one device with ng fingers, as in the schematic,
    which cuts the simulation time by about three."""
    groups = {}
    order = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        _, drain, gate, source, body, model, rest = match.groups()
        found = SIZE.findall(rest)
        # Magic writes the lumped diffusion area of a rail in n (as=0.26076n on a dummy). A letter
        # read as 1 gives a junction of 0.2 mF there, which stalls transients, so any other stops.
        if any(unit not in SCALE for _, _, unit in found):
            sys.exit(f"extracted device with a size in an unknown unit: {line}")
        sizes = {key: float(value) * SCALE[unit] for key, value, unit in found}
        if set(sizes) != {"ad", "pd", "as", "ps", "w", "l"}:
            sys.exit(f"extracted device with unexpected sizes: {line}")
        ends = tuple(sorted((drain, source)))
        if ends[0] != drain:
            # a finger drawn the other way round keeps its junctions on their own nets
            sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"] = sizes["as"], sizes["ad"], sizes["ps"], sizes["pd"]
        key = (ends, gate, body, model, round(sizes["l"] * 1e9))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(sizes)

    result = []
    for index, item in enumerate(order):
        if isinstance(item, str):
            result.append(item)
            continue
        (drain, source), gate, body, model, _ = item
        fingers = groups[item]
        total = {key: sum(sizes[key] for sizes in fingers) for key in ("ad", "pd", "as", "ps", "w")}
        length = fingers[0]["l"]
        result.append(f"XM{index} {drain} {gate} {source} {body} {model} w={total['w'] * 1e6:.6g}u "
                      f"l={length * 1e6:.6g}u ng={len(fingers)} ad={total['ad'] * 1e12:.6g}p "
                      f"as={total['as'] * 1e12:.6g}p pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u")
    return result


RPPD = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) rppd l=([0-9.]+)u w=([0-9.]+)u$")


def chained(lines, ports):
    """Each R0 bit is drawn as a string of equal rppd strips. Strips in series, through joints
    that reach nothing else, become one resistor as in the schematic, and the few hundredths of
    a femtofarad on each joint go to the nearer end of its string. ngspice otherwise finds a
    singular matrix at some of the joints at cold corners."""
    strips = {}
    others = set(ports)
    for line in lines:
        match = RPPD.match(line)
        if match:
            name, first, second, body, length, width = match.groups()
            strips[name] = (first, second, body, float(length), width)
        elif line.startswith("X"):
            others.update(line.split()[1:5])
    touching = {}
    for name, (first, second, body, _, width) in strips.items():
        for node in (first, second):
            touching.setdefault(node, []).append(name)
    joints = {node for node, names in touching.items()
              if len(names) == 2 and node not in others
              and len({(strips[n][2], strips[n][4]) for n in names}) == 1}

    moved, done, rows = {}, set(), {}
    for name, (first, second, body, length, width) in strips.items():
        if name in done or (first in joints and second in joints):
            continue
        start = second if first in joints else first
        path, node, current = [name], start, name
        node = strips[name][1] if strips[name][0] == start else strips[name][0]
        inner = []
        while node in joints:
            inner.append(node)
            current = next(n for n in touching[node] if n != current)
            path.append(current)
            ends = strips[current][:2]
            node = ends[1] if ends[0] == node else ends[0]
        done.update(path)
        for index, joint in enumerate(inner):
            moved[joint] = start if index < len(inner) / 2 else node
        total = sum(strips[n][3] for n in path)
        rows[name] = f"{name} {start} {node} {body} rppd l={total:.6g}u w={width}u"
    if len(done) != len(strips):
        sys.exit("an R0 string has no end that reaches the circuit")

    result = []
    for line in lines:
        match = RPPD.match(line)
        if match:
            if match.group(1) in rows:
                result.append(rows[match.group(1)])
            continue
        if line.startswith("C"):
            fields = line.split()
            fields[1:3] = [moved.get(node, node) for node in fields[1:3]]
            if fields[1] == fields[2]:
                continue
            line = " ".join(fields)
        result.append(line)
    return result


def schematic_wells(build):
    """(p-well, ring) of every isolbox in the schematic of integ, as nets of integ: each leaf's
    isolbox terminals carried up through the instance's ports. A terminal on a net of the leaf's
    own has no counterpart in the layout's extraction, so it stops the run."""
    leaves = {}
    for name in LEAVES:
        lines = leaf(build / f"{name}.spice")
        ports = lines[0].split()[2:]
        boxes = [line.split()[1:3] for line in lines if re.match(r"^x\S*\s.*\sisolbox(\s|$)", line, re.I)]
        leaves[name] = (ports, boxes)
    wells = []
    for line in (ROOT / "spice" / "integ.spice").read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x") or words[-1] not in leaves:
            continue
        ports, boxes = leaves[words[-1]]
        nets = dict(zip(ports, words[1:-1]))
        for terminals in boxes:
            if any(terminal not in nets for terminal in terminals):
                sys.exit(f"{words[-1]}: an isolbox terminal {terminals} is not a port of the cell")
            wells.append(tuple(nets[terminal] for terminal in terminals))
    if not wells:
        sys.exit("the schematic of integ has no isolbox")
    return sorted(wells)


def extracted(magic, wells, build):
    # Magic gives each resistor body a node that only capacitors reach, which makes the
    # operating point singular. The rppd model holds that capacitance already, so capacitors
    # on such nodes are dropped.
    lines = magic.read_text().split("\n")
    floating = {field for line in lines if line.startswith("C") and "**FLOATING" in line
                for field in line.split()[1:3] if field != "VSS"}
    kept = [line for line in lines if not (line.startswith("C") and floating & set(line.split()[1:3]))]
    found = re.search(r"^\.subckt integ (.*)$", "\n".join(lines), re.MULTILINE)
    text = "\n".join(chained(merged(kept), found.group(1).split() if found else []))
    # one isolbox a drawn well, nodes in the schematic's order: isosub, nwell, substrate. The
    # p-well and ring nets are those that Magic's extraction gives each well (layout/extract.tcl),
    # and they must be the schematic's isolbox terminals, well for well.
    rows = [line.split() for line in wells.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        sys.exit(f"{wells}: no isolated wells, or a line that is not: p-well net, ring net, width, length")
    drawn = sorted((well, ring) for well, ring, _, _ in rows)
    expected = schematic_wells(build)
    if drawn != expected:
        sys.exit(f"{wells}: the drawn isolated wells (p-well, ring) {drawn} differ from the "
                 f"schematic's isolbox terminals {expected}")
    nets = set(text.split())
    missing = sorted({net for row in rows for net in row[:2] if net not in nets})
    if missing:
        sys.exit(f"{magic}: no net {', '.join(missing)} for an isolated well")
    boxes = [f"XDW{index} {well} {ring} VSS isolbox w={width}u l={length}u"
             for index, (well, ring, width, length) in enumerate(rows, 1)]
    head, ends, tail = text.rpartition("\n.ends")
    if not ends:
        sys.exit(f"{magic}: no .ends")
    # benches connect integ by position, so its ports follow the schematic's order
    ports = re.search(r"^\.subckt integ (.*)$", (ROOT / "spice" / "integ.spice").read_text(), re.MULTILINE).group(1)
    found = re.search(r"^\.subckt integ (.*)$", head, re.MULTILINE)
    if not found or sorted(found.group(1).split()) != sorted(ports.split()):
        sys.exit(f"{magic}: the ports of integ differ from the schematic's ({ports})")
    head = head.replace(found.group(0), f".subckt integ {ports}")
    return head + "\n" + "\n".join(boxes) + ends + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["schematic", "reference", "extracted", "loads"])
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--magic", help="Magic's netlist (extracted)")
    parser.add_argument("--wells", help="drawn wells as extracted: p-well net, ring net, width and "
                        "length in um (extracted)")
    options = parser.parse_args()
    build = Path(options.build)
    if options.kind == "schematic":
        text = schematic(build, ["cparasitic"])
    elif options.kind == "reference":
        text = schematic(build, ["cparasitic", "isolbox"])
    elif options.kind == "loads":
        text = "\n".join(line for name in LOADS for line in leaf(build / f"{name}.spice")) + "\n"
    else:
        text = extracted(Path(options.magic), Path(options.wells), build)
    Path(options.output).write_text(text)


if __name__ == "__main__":
    main()
