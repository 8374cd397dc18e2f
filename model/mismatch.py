# Threshold mismatch from named seeds

import hashlib
import re

import numpy as np

SEEDS = {
    "loop": 7301,
    "ring": 7302,
    "cp": 7303,
    "ff": 7304,
}
DUTY_SEEDS = {f"duty{index:02d}": 7400 + index for index in range(20)}


def seed_number(name):
    """Map a seed name to its integer; unknown names get a stable hash."""
    if name in SEEDS:
        return SEEDS[name]
    if name in DUTY_SEEDS:
        return DUTY_SEEDS[name]
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:4], "little")


def draw(seed, count, sigma):
    """Threshold offsets in volts, one per device, from a named or integer seed."""
    number = seed_number(seed) if isinstance(seed, str) else int(seed)
    return np.random.default_rng(number).normal(0.0, sigma, count)


def logical_lines(text):
    """Netlist lines with comments cut and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _subcircuits(text):
    subckts, current, top = {}, None, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            subckts[current].append(words)
        else:
            top.append(words)
    return subckts, top


def _instance_cell(words):
    positional = []
    for word in words[1:]:
        if word.lower() == "params:":
            break
        if "=" not in word:
            positional.append(word)
    return positional[-1].lower()


def device_paths(text, top_lines=None):
    """ngspice names of every FinFET below the top level, as alter sees them."""
    return element_paths(text, top_lines)


def element_paths(text, top_lines=None, kinds="n", top_level=False):
    """ngspice names of every element of the given kinds, as alter and .noise see them.

    Elements on the top level are kept only with top_level, under their bare names.
    """
    subckts, top = _subcircuits(text)
    if top_lines is not None:
        # a bench body may define fixture subcircuits of its own
        bench_subckts, top = _subcircuits(top_lines)
        subckts.update(bench_subckts)
    paths = []

    def walk(lines, prefix, depth):
        if depth > 20:
            raise ValueError("subcircuit nesting too deep")
        for words in lines:
            name = words[0].lower()
            if name[0] in kinds and (prefix or top_level):
                paths.append(f"{name[0]}." + ".".join(prefix + [name]) if prefix else name)
            elif name.startswith("x"):
                cell = _instance_cell(words)
                if cell not in subckts:
                    raise ValueError(f"unknown subcircuit {cell} in {words[0]}")
                walk(subckts[cell], prefix + [name], depth + 1)

    walk(top, [], 0)
    return paths


def _element_nodes(words):
    """Nets of one element line: FinFETs have four, R and C two, X all but the cell."""
    head = words[0].lower()
    if head.startswith("n"):
        return [word.lower() for word in words[1:5]]
    if head[0] in "rcl":
        return [word.lower() for word in words[1:3]]
    if head.startswith("x"):
        positional = []
        for word in words[1:]:
            if word.lower() == "params:":
                break
            if "=" not in word:
                positional.append(word.lower())
        return positional[:-1]
    return []


def internal_nodes(text, cell, prefix):
    """ngspice names of every net inside one instance of cell, ports left out.

    prefix is the instance path, for example xpll.xvco; nets of nested
    instances are included under their own paths. Ground is left out.
    """
    subckts, _ = _subcircuits(text)
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word
                                       and word.lower() != "params:"]
    names = []

    def walk(name, path, depth):
        if depth > 20:
            raise ValueError("subcircuit nesting too deep")
        if name not in subckts:
            raise ValueError(f"unknown subcircuit {name}")
        seen = set(ports[name]) | {"0", "gnd"}
        for words in subckts[name]:
            for net in _element_nodes(words):
                if net not in seen:
                    seen.add(net)
                    names.append(f"{path}.{net}")
            if words[0].lower().startswith("x"):
                walk(_instance_cell(words), f"{path}.{words[0].lower()}", depth + 1)

    walk(cell.lower(), prefix.lower(), 0)
    return names


def offset(seed, path, sigma):
    """Threshold offset of one device, fixed by the seed and the device's own name.

    Keying the draw on the name keeps a device's offset when a bench simulates
    only part of the netlist.
    """
    number = seed_number(seed) if isinstance(seed, str) else int(seed)
    key = int.from_bytes(hashlib.sha256(path.lower().encode()).digest()[:8], "little")
    return float(np.random.default_rng([number, key]).normal(0.0, sigma))


def alter_lines(paths, seed, sigma):
    """Control lines that give each device its own threshold offset."""
    return [f"alter @{path}[delvtrand]={offset(seed, path, sigma):.6g}"
            for path in sorted(paths)]
