#!/usr/bin/env python3
# ------------------------------------------------------------------
# netlist_rules.py  schematic rules that sign-off does not check
# ------------------------------------------------------------------
"""Sign-off of kind models judges figures only, so the schematic rules are kept here.

A block is the cell named after its file; other subcircuits in that file
(the gates of the phase generator, say) are parts of that block.
"""
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
ALLOWED_KIT = {
    "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt",
    "cap_mim_m3_1", "res_high_po",
}
MOS_GEOMETRY = ("ad", "as", "pd", "ps")
WIRE_CELL = "wire"
SUPPLIES = {"VDDA", "VSSA"}


class RuleError(Exception):
    pass


# ---------------------------------------------------------- parsing
def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s|\s\$$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise RuleError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Map of subcircuit name to (ports, body lines)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise RuleError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise RuleError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        elif not keyword.startswith("."):
            raise RuleError(f"element outside a subcircuit: {line}")
    if current is not None:
        raise RuleError(f"subcircuit {current[0]} has no .ends")
    return cells


def instance(line):
    """Name, nodes, master and parameters of an X line."""
    words = line.split()
    params = {}
    plain = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            plain.append(word)
    if not plain:
        raise RuleError(f"instance without a master: {line}")
    return words[0], plain[:-1], plain[-1], params


# ---------------------------------------------------------- rules
def check_cell(name, body, own_cells, is_wire_cell=False):
    problems = []
    for line in body:
        letter = line[0].upper()
        if letter == "C" and is_wire_cell:
            continue
        if letter != "X":
            problems.append(f"{name}: element {line.split()[0]} is not a kit device or block")
            continue
        inst, nodes, master, params = instance(line)
        if master.startswith(KIT_PREFIX):
            device = master[len(KIT_PREFIX):]
            if device not in ALLOWED_KIT:
                problems.append(f"{name}: {inst} uses {device}, outside the allowed devices")
            if "fet" in device:
                missing = [k for k in MOS_GEOMETRY if k not in params]
                if missing:
                    problems.append(f"{name}: {inst} lacks {' '.join(missing)}")
        elif master in own_cells:
            if "m" in params:
                problems.append(f"{name}: {inst} puts m= on the own cell {master}")
        else:
            problems.append(f"{name}: {inst} uses the unknown master {master}")
    return problems


def check_wire_loads(name, ports, body, blocks, has_parent):
    """Every net from a block to anything else carries a wire load.

    A port of a cell that is itself instantiated is left to the parent,
    which places the load on the net that the port joins.
    """
    problems = []
    touches = {}
    wired = set()
    port_set = {p.upper() for p in ports}
    for line in body:
        if line[0].upper() != "X":
            continue
        inst, nodes, master, _ = instance(line)
        if master == WIRE_CELL:
            wired.add(nodes[0].upper())
            continue
        for node in nodes:
            touches.setdefault(node.upper(), []).append((inst, master in blocks))
    for net, users in sorted(touches.items()):
        if net in SUPPLIES or not any(is_block for _, is_block in users):
            continue
        if net in port_set and has_parent:
            continue
        if (len(users) > 1 or net in port_set) and net not in wired:
            problems.append(f"{name}: net {net} between blocks has no wire load")
    return problems


def bench_text(path, root):
    """A deck with the bench parts that it includes from benches/."""
    text = path.read_text()
    for part in re.findall(r"^\.include\s+\$ROOT/(benches/\S+)", text, flags=re.M | re.I):
        text += "\n" + (root / part).read_text()
    return text


def check_bench(path, root):
    if not re.search(r"num_threads\s*=\s*1\b", bench_text(path, root)):
        return [f"{path.name}: does not set num_threads=1"]
    return []


def check_tree(root):
    root = Path(root)
    cell_files = sorted((root / "cells").glob("*.spice"))
    if not cell_files:
        raise RuleError(f"no cells under {root / 'cells'}")
    cells = {}
    blocks = set()
    for path in cell_files:
        found = subcircuits(path.read_text())
        if path.stem not in found:
            raise RuleError(f"{path.name} does not define the cell {path.stem}")
        cells.update(found)
        blocks.add(path.stem)
    children = {
        instance(line)[2]
        for _, body in cells.values()
        for line in body
        if line[0].upper() == "X"
    }
    # A drawn block is simulated as extracted, with its own wiring, so its
    # inner nets carry no estimated load.
    drawn = {path.stem for path in (root / "layout").glob("*.tcl")}
    problems = []
    for name, (ports, body) in sorted(cells.items()):
        problems += check_cell(name, body, cells, is_wire_cell=(name == WIRE_CELL))
        if name not in drawn:
            problems += check_wire_loads(name, ports, body, blocks, name in children)
    benches = sorted((root / "benches").glob("*.sp"))
    if not benches:
        raise RuleError(f"no benches under {root / 'benches'}")
    for path in benches:
        problems += check_bench(path, root)
    return problems


def main(argv):
    root = argv[1] if len(argv) > 1 else "."
    try:
        problems = check_tree(root)
    except (RuleError, OSError) as error:
        print(f"netlist rules: cannot check: {error}")
        return 2
    for problem in problems:
        print(problem)
    print(f"netlist rules: {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
