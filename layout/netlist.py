import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def _logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if not raw or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits():
    found = {}
    for path in sorted(CELLS.glob("*.spice")):
        name, ports, body = None, [], []
        for line in _logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports, body = words[1], words[2:], []
            elif words[0].lower() == ".ends":
                found[name] = (ports, body)
                name = None
            elif name:
                body.append(words)
    return found


def flat(top="power_stage"):
    """Every kit device under top as (name, model, nets, sizes), nets named as Magic names them (x1/n is x1_n)."""
    cells = subcircuits()
    devices = []

    def walk(cell, prefix, binding):
        ports, body = cells[cell]
        for words in body:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            name, *nodes = plain
            model = nodes.pop()
            nets = [binding.get(node, f"{prefix}{node}") for node in nodes]
            if model in cells:
                inner = dict(zip(cells[model][0], nets))
                walk(model, f"{prefix}{name.lower()}_", inner)
            elif not model.startswith("sky130_fd_pr__"):
                raise ValueError(f"{cell}: {name} is neither a kit device nor a subcircuit")
            else:
                sizes = {key: float(re.sub(r"u$", "", value)) for key, value in values.items()}
                devices.append((f"{prefix}{name.lower()}", model, nets, sizes))

    ports = cells[top][0]
    walk(top, "", {port: port for port in ports})
    return ports, devices
