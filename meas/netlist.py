"""Flattening of the simulated netlist, to find every device of a kind."""

import os
import re

from .waveform import MeasureError


def _logical_lines(path, seen):
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    seen = seen | {path}
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        raw = handle.read().split("\n")
    for text in raw[1:] if path.endswith((".sp", ".cir")) else raw:
        text = re.split(r"\s;|\s\$\s", text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:].strip()
            continue
        lines.append(text)
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if "libs.tech" in target or "libs.ref" in target:
                continue
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            result.extend(_logical_lines(target, seen))
        else:
            result.append(line)
    return result


def _parse(path):
    subckts = {}
    top = []
    current = None
    skip = 0
    for line in _logical_lines(path, frozenset()):
        words = line.lower().replace("=", " = ").split()
        word = words[0]
        if word == ".control":
            skip += 1
        elif word == ".endc":
            skip -= 1
        elif skip:
            continue
        elif word == ".subckt":
            ports = []
            for token in words[2:]:
                if token in ("=", "params:") or "=" in token:
                    break
                ports.append(token)
            if ports and len(words) > 2 + len(ports) and words[2 + len(ports)] == "=":
                ports.pop()
            current = (words[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subckts[current[0]] = current
            current = None
        elif word.startswith("x"):
            (current[2] if current else top).append(_instance(line))
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} is not closed")
    return subckts, top


def _instance(line):
    words = line.lower().replace("=", " = ").split()
    end = words.index("=") - 1 if "=" in words else len(words)
    positional = words[1:end]
    if len(positional) < 2:
        raise MeasureError(f"cannot read instance line: {line}")
    return words[0], positional[:-1], positional[-1]


def leaf_instances(path):
    """(hierarchical name, subcircuit, flattened nets) of every instance of a subcircuit
    that the netlist does not define, such as the kit's devices."""
    subckts, top = _parse(path)
    found = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest more than 20 deep")
        for name, nets, cell in instances:
            flat = [mapping.get(net, net if net == "0" else prefix + net) for net in nets]
            path_name = prefix + name
            if cell in subckts:
                _, ports, body = subckts[cell]
                if len(ports) != len(flat):
                    raise MeasureError(f"{path_name}: {len(flat)} nets for {len(ports)} ports of {cell}")
                walk(body, path_name + ".", dict(zip(ports, flat)), depth + 1)
            else:
                found.append((path_name, cell, flat))

    walk(top, "", {}, 0)
    return found


def npn_terminals(path):
    """Collector, base and emitter nets of every npn13G2 in the netlist."""
    devices = [
        (name, nets[0], nets[1], nets[2])
        for name, cell, nets in leaf_instances(path)
        if cell.startswith("npn13g2")
    ]
    if not devices:
        raise MeasureError(f"{path}: no npn13G2 found")
    return devices


def netlist_kind(cells_path, cell="mixer_core"):
    """'extracted core' or 'schematic': how a run's cells file holds `cell`.

    signoff writes each run's subcircuits to cells.spice and heads a cell taken
    from its layout with '* CELL, extracted by ...'.
    """
    if not os.path.isfile(cells_path):
        raise MeasureError(f"{cells_path}: no such file, so the netlist of the run is unknown")
    with open(cells_path) as handle:
        cells = handle.read()
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", cells):
        raise MeasureError(f"{cells_path} holds no {cell}")
    return "extracted core" if re.search(rf"(?im)^\*\s*{cell}, extracted\b", cells) else "schematic"


def frozen_netlist(source, target):
    """Copy a netlist for operating points found by a transient from zero:
    without the instances whose every terminal is on one net, and with the
    npn13G2 self-heating off.

    The drawn core's dummies carry no current and pass no noise to any other
    net, and at zero bias they left the matrix singular. The VBIC thermal node
    ran into NaN at 85 C in about one solve in ten, in the quads, the clamps
    and the reference alike, where it would raise a device by 1 to 2 K.
    Returns how many instances were left out.
    """
    with open(source) as handle:
        physical = handle.read().splitlines()
    statements = []
    for line in physical:
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    kept, dropped = [], 0
    for statement in statements:
        words = " ".join(part.lstrip("+") for part in statement).split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            nets, cell = plain[:-1], plain[-1:]
            if len(nets) > 1 and len(set(nets)) == 1:
                dropped += 1
                continue
            if cell and cell[0].lower() == "npn13g2":
                statement = statement[:-1] + [statement[-1] + " selft=0"]
        kept += statement
    with open(target, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return dropped
