"""Parallel fingers of an extracted cell merged into one device each"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Junction sizes that the kit's model computes for a finger given with as = 0 (sg13g2_moshv_mod.lib,
# ng = 1 branch): z1 is the drain or source length beside one gate
Z1 = 0.34e-6
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNITS[match.group(2)]


def finger(words):
    """One MOS card as (name, d, g, s, b, model, parameters)."""
    if len(words) < 6:
        raise ValueError(f"short device card: {' '.join(words)}")
    name, d, g, s, b, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"parameter without a value in {name}: {word}")
        parameters[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{name} has no {key}")
    return name, d, g, s, b, model, parameters


def junctions(parameters):
    """Drain and source areas and perimeters, as the model takes them."""
    if parameters.get("as", 0.0) <= 1e-50:
        width = parameters["w"] / parameters.get("ng", 1.0)
        if parameters.get("ng", 1.0) != 1.0:
            raise ValueError("a multi-finger card without junctions can't be merged")
        area, perimeter = width * Z1, 2 * (width + Z1)
        return area, area, perimeter, perimeter
    return tuple(parameters.get(key, 0.0) for key in ("ad", "as", "pd", "ps"))


def merge(text):
    """The netlist with every group of parallel equal fingers as one device, and shorted dummies dropped."""
    kept, groups, order = [], defaultdict(list), []
    dropped = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MODELS:
            kept.append(line)
            continue
        name, d, g, s, b, model, parameters = finger(words)

        # drop a dummy whose four terminals are one net
        if d == g == s == b:
            dropped += 1
            continue

        # orient each finger the same way and group by nets and size
        ad, as_, pd, ps = junctions(parameters)
        if d > s:
            d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
        fingers = parameters.get("ng", 1.0)
        key = (model, d, g, s, b, round(parameters["l"] * 1e9), round(parameters["w"] / fingers * 1e9),
               parameters.get("pre_layout", 1.0))
        if key not in groups:
            order.append((key, name))
        groups[key].append((fingers, ad, as_, pd, ps))

    # write one card a group after the other elements
    ends = next((n for n, line in enumerate(kept) if line.lower().startswith(".ends")), None)
    if ends is None:
        raise ValueError("no .ends card")
    cards = []
    for key, name in order:
        model, d, g, s, b, length, width, pre_layout = key
        members = groups[key]
        fingers = sum(member[0] for member in members)
        ad, as_, pd, ps = (sum(member[index] for member in members) for index in range(1, 5))
        cards.append(f"{name} {d} {g} {s} {b} {model} w={width * fingers * 1e-9:.6g} l={length * 1e-9:.6g} "
                     f"ng={fingers:.0f} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} pre_layout={pre_layout:.0f}")
    before = sum(len(members) for members in groups.values()) + dropped
    return "\n".join(kept[:ends] + cards + kept[ends:]) + "\n", before, len(cards), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="netlist that Magic extracted (signoff extract)")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    arguments = parser.parse_args()
    text = arguments.source.read_text()
    if not re.search(r"^\.subckt ", text, re.M | re.I):
        sys.exit(f"merge_fingers: {arguments.source} holds no .subckt")
    merged, before, after, dropped = merge(text)
    header = (f"* written by tools/merge_fingers.py from {arguments.source}: parallel fingers merged, "
              f"shorted dummies dropped\n")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(header + merged)
    print(f"merge_fingers: {arguments.source.name}, {before} fingers to {after} devices ({dropped} shorted dummies dropped)")


if __name__ == "__main__":
    main()
