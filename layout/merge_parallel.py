"""Merge the parallel MOSFET fingers of an extracted netlist into one instance each.

Usage: python3 layout/merge_parallel.py EXTRACTED MERGED

Fingers are parallel when they share model, gate, bulk, width and length and
join the same two nets as source and drain, either way round. The merged
instance carries m for the current and mult for the kit's mismatch, which it
divides by sqrt(mult), and each finger's mean junction area and perimeter, with
source and drain swapped for fingers drawn the other way round. Every other
line is copied as it is. The output devices are named XMP and XMN, with OUT as
drain, as in the schematic, so that a bench can read their channel currents by
name and sign.
"""

import sys
from pathlib import Path

JUNCTIONS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# name: gate and channel nets of each output device
OUTPUT_DEVICES = {"XMP": ("gate_p", frozenset(("OUT", "PVDD"))), "XMN": ("gate_n", frozenset(("OUT", "PGND")))}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def mosfet(words):
    """(name, drain, gate, source, bulk, model, sizes) of a kit MOSFET line, or None."""
    if not words or words[0][0] not in "Xx" or len(words) < 6 or "fet" not in words[5]:
        return None
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: unparsed word {word}")
        key, value = word.split("=", 1)
        sizes[key.lower()] = value
    if "m" in sizes or "mult" in sizes:
        raise NetlistError(f"{words[0]}: already multiplied")
    for key in ("w", "l"):
        if key not in sizes:
            raise NetlistError(f"{words[0]}: no {key}")
    return words[0], words[1], words[2], words[3], words[4], words[5], sizes


def number(text):
    return float(text.rstrip("u"))


def merged_line(fingers, name=None, drain=None):
    first, first_drain, gate, first_source, bulk, model, sizes = fingers[0]
    name = name or first
    drain = drain or first_drain
    source = first_source if drain == first_drain else first_drain
    count = len(fingers)
    totals = {key: 0.0 for key in JUNCTIONS}
    for _, finger_drain, _, _, _, _, finger_sizes in fingers:
        flipped = finger_drain != drain
        for key in JUNCTIONS:
            value = finger_sizes.get(JUNCTIONS[key] if flipped else key)
            if value is None:
                raise NetlistError(f"{name}: a finger has no {key if not flipped else JUNCTIONS[key]}")
            totals[key] += number(value)
    words = [name, drain, gate, source, bulk, model]
    for key, value in sizes.items():
        words.append(f"{key}={totals[key] / count:.6g}" if key in JUNCTIONS else f"{key}={value}")
    if count > 1:
        words += [f"mult={count}", f"m={count}"]
    return " ".join(words)


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    for line in lines:
        device = mosfet(line.split())
        if device is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, sizes = device
        if drain == source:
            order.append(line)
            continue
        key = (model, gate, bulk, frozenset((drain, source)), sizes["w"], sizes["l"], sizes.get("nf", "1"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    names = {}
    for name, (gate, channel) in OUTPUT_DEVICES.items():
        found = [key for key in groups if key[1] == gate and key[3] == channel]
        if len(found) > 1:
            raise NetlistError(f"{name} is drawn as {len(found)} kinds of finger, which merge into more than one device")
        if found:
            names[found[0]] = name
    merged = [item if isinstance(item, str)
              else merged_line(groups[item], names.get(item), "OUT" if item in names else None) for item in order]
    before = sum(len(group) for group in groups.values())
    return merged, before, len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines, before, after = merge(source.read_text())
    if before == 0:
        raise SystemExit(f"merge_parallel: {source} holds no MOSFET")
    missing = [name for name in OUTPUT_DEVICES if not any(line.startswith(name + " ") for line in lines)]
    if missing:
        raise SystemExit(f"merge_parallel: {source} has no output device {', '.join(missing)}")
    header = f"* written by layout/merge_parallel.py from {source.name}: {before} MOSFETs merged into {after}"
    target.write_text("\n".join([header] + lines) + "\n")
    print(f"merge_parallel: {before} MOSFETs in {source}, {after} in {target}")


if __name__ == "__main__":
    main()
