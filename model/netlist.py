"""MOS devices of the top level, read from the cells"""

from pathlib import Path

from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def cards(path):
    """Cards of a SPICE file, lower case, with + continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line.split(";")[0].split("$")[0])
    return joined


def subcircuits(folder=CELLS):
    """Every subcircuit of the cell files, as {name: (ports, instance cards)}."""
    found = {}
    for path in sorted(Path(folder).glob("*.sp")):
        name = None
        for card in cards(path):
            words = card.split()
            if words[0] == ".subckt":
                name = words[1]
                found[name] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                name = None
            elif name and words[0].startswith("x"):
                found[name][1].append([word for word in words if "=" not in word])
    return found


def instance_of(deck, cell):
    """Name and nets of the one instance of cell in a bench deck."""
    found = [card.split() for card in cards(deck) if card.split()[0].startswith("x") and card.split()[-1] == cell]
    if len(found) != 1:
        raise MeasurementError(f"{deck} holds {len(found)} instances of {cell}, not one")
    return found[0][0], [word for word in found[0][1:-1] if "=" not in word]


def mos_devices(deck, top="sh_top", folder=CELLS):
    """Every MOS device below the instance of top in a bench deck.

    Returns {device: (model, (drain, gate, source, bulk), cells)}, with each node named as
    ngspice names it in the bench ("0" for ground) and cells the chain of subcircuits above
    the device.
    """
    library = subcircuits(folder)
    if top not in library:
        raise MeasurementError(f"no subcircuit {top} in {folder}")
    instance, pins = instance_of(deck, top)
    ports = library[top][0]
    if len(pins) != len(ports):
        raise MeasurementError(f"{instance} in {deck} has {len(pins)} nets, {top} has {len(ports)} ports")
    devices = {}

    def flatten(cell, path, nets, chain):
        for words in library[cell][1]:
            name, terminals, model = words[0], words[1:-1], words[-1]
            named = [nets.get(terminal, f"{path}.{terminal}") for terminal in terminals]
            if model in MOS_MODELS:
                devices[f"{path}.{name}"] = (model, tuple(named[:4]), chain)
            elif model in library:
                flatten(model, f"{path}.{name}", dict(zip(library[model][0], named)), chain + (model,))

    flatten(top, instance, dict(zip(ports, pins)), (top,))
    if not devices:
        raise MeasurementError(f"{top} holds no MOS device")
    return devices


def device_nodes(devices):
    """Every node of the devices but ground, in a stable order."""
    return sorted({node for _, terminals, _ in devices.values() for node in terminals} - {"0"})
