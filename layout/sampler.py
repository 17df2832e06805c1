"""Sampler layout"""

import argparse
from pathlib import Path

import klayout.db as db

from kit import box, label, place, tap_ring

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "build/gds/sampler.gds"


# Device pitch of the PCells, in um
FINGER = 0.83          # gate pitch of nmosHV at l = 0.45 um
STRIP = 0.15           # first source/drain strip centre from the Activ edge
FINGER_HEIGHT = 5.0    # w / ng for both switches
DUMMY_X = 4 * FINGER   # MD starts on the last strip of MS, so AP is one diffusion
GATE_ROW = 5.4         # poly contacts, 0.4 um above the Activ

# Half-cell outline: the switch block with its ring, and Cs to its left
RING = (-1.6, -1.95, 6.9, 7.3)
RING_WIDTH = 1.0
AXIS = RING[2] + 0.5
MIM_ORIGIN = (-28.4, -19.1)
MIM_SIDE = 25.8

# Port labels of the P half, in half-cell coordinates
PORTS = {
    "IN": ("Metal2", STRIP + 2 * FINGER, 7.7),
    "G": ("Metal2", 0.1, 7.7),
    "GD": ("Metal2", DUMMY_X + FINGER + STRIP, 7.7),
    "A": ("Metal5", -1.8, -0.5),
    "X": ("TopMetal1", MIM_ORIGIN[0] + MIM_SIDE / 2, MIM_ORIGIN[1] - 2.0),
}


def strip(index):
    return STRIP + index * FINGER


def switches(half):
    """MS (4 fingers) and MD (2 fingers) on one Activ, gates on top, AP below, INP above on Metal2."""
    place(half, "nmosHV", 0, 0, w="20u", l="0.45u", ng=4)
    place(half, "nmosHV", DUMMY_X, 0, w="10u", l="0.45u", ng=2)

    # Cover the gate bars with thick oxide too
    box(half, "ThickGateOx", -0.27, -0.52, DUMMY_X + 2 * FINGER + 0.3 + 0.27, 5.92)

    # Join each switch's gates by a poly bar with a contact over every finger
    for first, count, via in ((0, 4, PORTS["G"][1]), (4, 2, PORTS["GD"][1])):
        box(half, "GatPoly", strip(first) + 0.19, FINGER_HEIGHT + 0.18, strip(first + count) - 0.19, FINGER_HEIGHT + 0.62)
        centres = [strip(finger) + FINGER / 2 for finger in range(first, first + count)]
        for centre in centres:
            box(half, "Cont", centre - 0.08, GATE_ROW - 0.08, centre + 0.08, GATE_ROW + 0.08)
        box(half, "Metal1", min(centres[0], via) - 0.145, GATE_ROW - 0.15, max(centres[-1], via) + 0.145, GATE_ROW + 0.15)

        # Bring the gate up to Metal2 and out over the ring
        place(half, "via_stack", via, GATE_ROW, vn_columns=1, vn_rows=1)
        box(half, "Metal2", via - 0.145, GATE_ROW - 0.1, via + 0.145, 7.9)

    # Tie the AP strips together on Metal1 below the Activ
    for index in (0, 2, 4, 5, 6):
        box(half, "Metal1", strip(index) - 0.08, -0.5, strip(index) + 0.08, 0.0)
    box(half, "Metal1", strip(0) - 0.08, -0.65, strip(6) + 0.08, -0.35)

    # Stack AP from Metal1 to Metal5 along that bar
    place(half, "via_stack", (strip(0) + strip(6)) / 2, -0.5, t_layer="Metal5", vn_columns=12, vn_rows=1)

    # Collect the INP strips on Metal2 above the gates
    for index in (1, 3):
        place(half, "via_stack", strip(index), FINGER_HEIGHT / 2, vn_columns=1, vn_rows=11)
        box(half, "Metal2", strip(index) - 0.14, 0.3, strip(index) + 0.14, 6.1)
    box(half, "Metal2", strip(1) - 0.14, 5.7, strip(3) + 0.14, 6.1)
    box(half, "Metal2", PORTS["IN"][1] - 0.145, 5.7, PORTS["IN"][1] + 0.145, 7.9)


def capacitor(half):
    """Cs to the left of the switches, MINUS joined to AP on Metal5, PLUS led down to X on TopMetal1."""
    x, y = MIM_ORIGIN
    place(half, "cmim", x, y, w=f"{MIM_SIDE}u", l=f"{MIM_SIDE}u")
    box(half, "Metal5", x + MIM_SIDE, -0.75, strip(6), -0.25)
    centre = x + MIM_SIDE / 2
    box(half, "TopMetal1", centre - 1.0, y - 2.4, centre + 1.0, y + 0.5)


def main(output=DEFAULT_OUTPUT):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sampler")
    half = layout.create_cell("sampler_half")

    # Draw the P half
    print("sampler.py: drawing the P half from the kit's PCells")
    switches(half)
    tap_ring(half, RING, RING_WIDTH)
    capacitor(half)

    # Place P left of the axis and its mirror image as N
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(-AXIS, 0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, AXIS, 0)))

    # Join the two rings across the axis
    box(top, "Metal1", -0.7, RING[1] + 0.03, 0.7, RING[3] - 0.03)

    # Label the ports, N at the mirror image of P
    for stem, (layer, x, y) in PORTS.items():
        label(top, stem + "P", layer, x - AXIS, y)
        label(top, stem + "N", layer, AXIS - x, y)
    label(top, "VSS", "Metal1", 0.0, (RING[1] + RING[3]) / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    area = top.dbbox().width() * top.dbbox().height()
    print(f"sampler.py: wrote {output}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {area:.0f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", type=Path, default=DEFAULT_OUTPUT, help="GDS file to write")
    main(parser.parse_args().output)
