"""Trim DAC layout"""

import argparse
from pathlib import Path

import klayout.db as db

from kit import box, label, place, tap_ring

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "build/gds/trim_dac.gds"

# Bit of every unit source in the 8 x 8 core, top row first, h for the half unit.
# Bits 1 to 5 take pairs of sites that are point-symmetric about the centre, so a linear
# gradient cancels in each of them. Bit 0 and the half unit sit on the two sites next to
# the centre, and the pairs were chosen to balance the bits' second moments as well.
CORE = """
5 5 3 5 4 4 5 5
4 2 4 3 5 5 2 3
5 1 5 5 5 5 5 4
5 5 4 5 h 4 3 4
4 3 4 0 5 4 5 5
4 5 5 5 5 5 1 5
3 2 5 5 3 4 2 4
5 5 4 4 5 3 5 5
"""
BITS = "012345h"

# Unit sites, in um. A ring of dummies gives every core unit the same neighbours, and every
# unit is drawn in the same orientation.
SITES = 10
PITCH_X = 5.0
PITCH_Y = 2.85
UNIT_LENGTH = 4.68     # Activ of a 1.7 um by 4 um pmosHV
SOURCE = 0.15          # strip centres from the Activ's left edge
DRAIN = 4.53
DRAIN_VIA = 0.85
HALF_LIFT = 0.45       # centres the 0.8 um half unit on its site

# Rows: AVDD bar below the Activ, gate contacts and their bar above it
AVDD_BAR = (-0.46, -0.22)
GATE_BAR = (1.9, 2.17)
GATE_CONTACT = 2.02
TRACK_FIRST = -0.4
TRACK_PITCH = 0.45
MAX_TRACKS = 5

# Supply straps, taps and risers at the sides of the array
STRAP_LEFT = (-0.9, -0.4)
ARRAY_RIGHT = (SITES - 1) * PITCH_X + UNIT_LENGTH
STRAP_RIGHT = (ARRAY_RIGHT + 0.4, ARRAY_RIGHT + 0.9)
VBT_SPINE = PITCH_X + 0.5
NTAP_BOTTOM = -2.0
NTAP_TOP = (SITES - 1) * PITCH_Y + 2.65
RISER_FIRST = STRAP_RIGHT[1] + 0.6
RISER_PITCH = 0.55

# Switch pairs in one column right of the risers, each one pmosHV of two fingers with FOLDN,
# S and FOLDP strips from the left. A link meets its riser where no track passes, because
# the riser's Metal3 pad would short the track of a net further right.
PAIRS = ["5", "4", "3", "2", "1", "0", "h"]
FINGER = {"0": 1.0, "1": 1.0, "2": 1.0, "3": 1.0, "4": 2.0, "5": 4.0, "h": 1.0}
GATES = {bit: (f"T{bit}B", f"T{bit}") for bit in "012345"} | {"h": ("CAL", "CALB")}
SWITCH_X = RISER_FIRST + len(PAIRS) * RISER_PITCH + 0.6
SWITCH_PITCH = 0.78
GATE_END = SWITCH_X + 3.0
PAIR_GAP = 1.4
LINK_CLEARANCE = 0.45

WELL = (STRAP_LEFT[0] - 1.0, NTAP_BOTTOM - 1.0, GATE_END + 1.0, NTAP_TOP + 2.0)
RING = (WELL[0] - 2.0, WELL[1] - 2.0, WELL[2] + 2.0, WELL[3] + 2.0)
RING_WIDTH = 1.0
LABEL_Y = NTAP_TOP + 1.3


def read_core(text=CORE):
    """Bits of the core as {(row, column): bit}, row 0 at the bottom, in site indices of the whole array."""
    lines = [line.split() for line in text.strip().splitlines()]
    return {(SITES - 2 - top, column + 1): bit for top, line in enumerate(lines) for column, bit in enumerate(line)}


def site_origin(row, column):
    return column * PITCH_X, row * PITCH_Y


def centre(row, column):
    x, y = site_origin(row, column)
    return x + UNIT_LENGTH / 2, y + DRAIN_VIA


def riser_x(bit):
    return RISER_FIRST + PAIRS.index(bit) * RISER_PITCH


def strip_x(index):
    return SWITCH_X + 0.15 + index * SWITCH_PITCH


def plan(core):
    """Track of every net in each row, and the height of each pair and of the Metal4 link to it."""
    tracks = {}
    for row in range(SITES):
        nets = sorted({bit for (other, _), bit in core.items() if other == row}, key=PAIRS.index)
        if len(nets) > MAX_TRACKS:
            raise SystemExit(f"trim_dac.py: row {row} needs {len(nets)} tracks, more than {MAX_TRACKS}")
        for index, bit in enumerate(nets):
            tracks[row, bit] = row * PITCH_Y + TRACK_FIRST + index * TRACK_PITCH

    # Stack the pairs down from the top tap, each link at a height that no track passes
    pairs, links, top = {}, {}, NTAP_TOP + 0.03 - 0.3
    for bit in PAIRS:
        link = top - 0.55 - 0.25
        while any(abs(link - level) < LINK_CLEARANCE for level in tracks.values()):
            link -= 0.005
        links[bit] = round(link, 3)
        pairs[bit] = links[bit] - FINGER[bit] + 0.25
        top = pairs[bit] - PAIR_GAP + 0.55
    return tracks, pairs, links


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)


def vertical(cell, layer, x, y1, y2, width=0.2):
    """A vertical wire with its ends over the vias at y1 and y2, at least 0.5 um long for the minimum area."""
    low, high = min(y1, y2) - 0.1, max(y1, y2) + 0.1
    short = max(0.0, 0.5 - (high - low)) / 2
    box(cell, layer, x - width / 2, low - short, x + width / 2, high + short)


def horizontal(cell, layer, y, x1, x2):
    box(cell, layer, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def unit(cell, row, column, bit):
    """One source at its site: gate pad above the Activ, source down to the AVDD bar, a dummy fully on AVDD."""
    x, y = site_origin(row, column)
    half = bit == "h"
    activ = y + HALF_LIFT if half else y

    # Give every unit an Activ of its own, so each sees the same diffusion edges
    place(cell, "pmosHV", x, activ, w="0.8u" if half else "1.7u", l="4u", ng=1)

    # Contact the gate above the Activ
    box(cell, "GatPoly", x + 0.34, activ + (0.8 if half else 1.7), x + 4.34, y + GATE_CONTACT + 0.15)
    for index in range(5):
        contact = x + 0.74 + 0.8 * index
        box(cell, "Cont", contact - 0.08, y + GATE_CONTACT - 0.08, contact + 0.08, y + GATE_CONTACT + 0.08)

    # Tie the source to the bar
    box(cell, "Metal1", x + SOURCE - 0.08, y + AVDD_BAR[0], x + SOURCE + 0.08, activ + 0.1)

    # Short a dummy's drain to the bar and to its own gate bar
    if bit is None:
        box(cell, "Metal1", x + DRAIN - 0.08, y + AVDD_BAR[0], x + DRAIN + 0.08, y + GATE_BAR[1])
        box(cell, "Metal1", x + 0.3, y + GATE_BAR[0], x + DRAIN + 0.08, y + GATE_BAR[1])


def array(cell, core, tracks):
    """Units, bars and the Metal3 drain tracks of every row, each ending on its net's riser."""
    for row in range(SITES):
        y = row * PITCH_Y
        box(cell, "Metal1", STRAP_LEFT[0], y + AVDD_BAR[0], STRAP_RIGHT[1], y + AVDD_BAR[1])
        bits = [core.get((row, column)) for column in range(SITES)]
        for column, bit in enumerate(bits):
            unit(cell, row, column, bit)
        if not any(bits):
            continue

        # Join the core gates of the row and lift them to the VBT spine
        box(cell, "Metal1", PITCH_X + 0.3, y + GATE_BAR[0], (SITES - 2) * PITCH_X + 4.4, y + GATE_BAR[1])
        via(cell, VBT_SPINE, y + (GATE_BAR[0] + GATE_BAR[1]) / 2)

        # Drop every drain to its net's track
        for (other, bit), level in tracks.items():
            if other != row:
                continue
            drains = [column * PITCH_X + DRAIN for column, unit_bit in enumerate(bits) if unit_bit == bit]
            for x in drains:
                via(cell, x, y + DRAIN_VIA)
                vertical(cell, "Metal2", x, y + DRAIN_VIA, level, width=0.29)
                via(cell, x, level, "Metal2", "Metal3")
            horizontal(cell, "Metal3", level, drains[0], riser_x(bit))
            via(cell, riser_x(bit), level, "Metal2", "Metal3")


def supplies(cell):
    """VBT spine, AVDD straps between the two well-tap rows, the NWell and thick oxide over everything."""
    vertical(cell, "Metal2", VBT_SPINE, PITCH_Y + (GATE_BAR[0] + GATE_BAR[1]) / 2, LABEL_Y)

    # Keep every PMOS within a few um of a well tap, with a tap row under and over the array
    for y in (NTAP_BOTTOM, NTAP_TOP):
        place(cell, "ntap1", STRAP_LEFT[0], y, w=f"{GATE_END - STRAP_LEFT[0]:.3f}u", l="1u")
    for left, right in (STRAP_LEFT, STRAP_RIGHT):
        box(cell, "Metal1", left, NTAP_BOTTOM + 0.03, right, NTAP_TOP + 0.97)
    box(cell, "NWell", *WELL)
    box(cell, "ThickGateOx", *WELL)


def switches(cell, tracks, pairs, links):
    """The pairs, each fed from its riser by a Metal4 link, FOLDN and FOLDP up to the top edge on Metal3."""
    for bit in PAIRS:
        y0, height, link = pairs[bit], FINGER[bit], links[bit]
        place(cell, "pmosHV", SWITCH_X, y0, w=f"{2 * height:g}u", l="0.4u", ng=2)

        # Riser over all of the net's tracks and its link, which lands on the S strip
        levels = [level for (_, other), level in tracks.items() if other == bit] + [link]
        vertical(cell, "Metal2", riser_x(bit), min(levels), max(levels))
        via(cell, riser_x(bit), link, "Metal2", "Metal4")
        box(cell, "Metal3", riser_x(bit) - 0.32, link - 0.12, riser_x(bit) + 0.32, link + 0.12)
        horizontal(cell, "Metal4", link, riser_x(bit), strip_x(1))
        via(cell, strip_x(1), link, "Metal1", "Metal4")
        for layer in ("Metal2", "Metal3"):
            box(cell, layer, strip_x(1) - 0.145, link - 0.25, strip_x(1) + 0.145, link + 0.25)

        # Lift FOLDN and FOLDP to Metal3
        for index in (0, 2):
            via(cell, strip_x(index), y0 + 0.25, top="Metal3")
            box(cell, "Metal2", strip_x(index) - 0.145, y0, strip_x(index) + 0.145, y0 + 0.5)

        # Contact the FOLDN gate below the Activ and the FOLDP gate above it, both led right on Metal1
        low, high = GATES[bit]
        gate = SWITCH_X + 0.54
        box(cell, "GatPoly", gate - 0.2, y0 - 0.55, gate + 0.2, y0 - 0.18)
        box(cell, "Cont", gate - 0.08, y0 - 0.48, gate + 0.08, y0 - 0.32)
        box(cell, "Metal1", gate - 0.15, y0 - 0.55, GATE_END, y0 - 0.25)
        label(cell, low, "Metal1", GATE_END - 0.2, y0 - 0.4)
        gate += SWITCH_PITCH
        box(cell, "GatPoly", gate - 0.2, y0 + height + 0.18, gate + 0.2, y0 + height + 0.55)
        box(cell, "Cont", gate - 0.08, y0 + height + 0.32, gate + 0.08, y0 + height + 0.48)
        box(cell, "Metal1", gate - 0.15, y0 + height + 0.25, GATE_END, y0 + height + 0.55)
        label(cell, high, "Metal1", GATE_END - 0.2, y0 + height + 0.4)

    # Folding-node wires, from the lowest pair straight up to the top edge
    bottom = pairs[PAIRS[-1]] + 0.25
    for index, port in ((0, "FOLDN"), (2, "FOLDP")):
        vertical(cell, "Metal3", strip_x(index), bottom, LABEL_Y, width=0.29)
        label(cell, port, "Metal3", strip_x(index), LABEL_Y)


def figures(core):
    """Centroid offsets, and the worst step error between adjacent codes under three gradients."""
    sites = {bit: [centre(*site) for site, other in core.items() if other == bit] for bit in BITS}
    points = [point for group in sites.values() for point in group]
    middle_x = sum(x for x, _ in points) / len(points)
    middle_y = sum(y for _, y in points) / len(points)
    found = {}
    for bit, group in sites.items():
        name = "half" if bit == "h" else f"bit{bit}"
        found[f"{name}_units"] = len(group)
        found[f"{name}_dx_um"] = sum(x for x, _ in group) / len(group) - middle_x
        found[f"{name}_dy_um"] = sum(y for _, y in group) / len(group) - middle_y

    # Each gradient moves a unit's current by 1 % across the core, or by 1 % at its corners
    width, height = 8 * PITCH_X, 8 * PITCH_Y
    corner = (width / 2) ** 2 + (height / 2) ** 2
    gradients = {
        "x": lambda x, y: 0.01 * (x - middle_x) / width,
        "y": lambda x, y: 0.01 * (y - middle_y) / height,
        "bowl": lambda x, y: 0.01 * ((x - middle_x) ** 2 + (y - middle_y) ** 2) / corner,
    }
    for name, error in gradients.items():
        weights = [sum(1 + error(*point) for point in sites[str(bit)]) for bit in range(6)]
        current = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(64)]
        step = (current[63] - current[0]) / 63
        found[f"step_err_{name}_lsb"] = max(abs((current[code + 1] - current[code]) / step - 1) for code in range(63))
    return found


def main(output=DEFAULT_OUTPUT):
    core = read_core()
    counts = {bit: list(core.values()).count(bit) for bit in BITS}
    expected = {str(bit): 2 ** bit for bit in range(6)} | {"h": 1}
    if counts != expected:
        raise SystemExit(f"trim_dac.py: the core holds {counts} units, not {expected}")

    # Report the placement's figures
    print("trim_dac.py: centroid offsets from the array centre, and step errors between adjacent codes")
    for name, value in figures(core).items():
        print(f"{name} = {round(value, 6) + 0.0:g}")

    # Draw the array, its supplies, the switch column and the ring
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trim_dac")
    print("trim_dac.py: drawing 100 unit sites and 7 switch pairs from the kit's PCells")
    tracks, pairs, links = plan(core)
    array(top, core, tracks)
    supplies(top)
    switches(top, tracks, pairs, links)
    tap_ring(top, RING, RING_WIDTH)

    # Label the supplies and the bias
    label(top, "AVDD", "Metal1", sum(STRAP_LEFT) / 2, PITCH_Y * SITES / 2)
    label(top, "VBT", "Metal2", VBT_SPINE, LABEL_Y)
    label(top, "VSS", "Metal1", RING[0] + RING_WIDTH / 2, (RING[1] + RING[3]) / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = top.dbbox()
    print(f"trim_dac.py: wrote {output}, {size.width():.2f} x {size.height():.2f} um, "
          f"{size.width() * size.height():.0f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", type=Path, default=DEFAULT_OUTPUT, help="GDS file to write")
    main(parser.parse_args().output)
