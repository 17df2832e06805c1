"""Bootstrap gate driver layout"""

import argparse
from pathlib import Path

import klayout.db as db

from kit import box, label, place, tap_ring

ROOT = Path(__file__).resolve().parent.parent

# Side of the bootstrap capacitor of each cell, in um
CELLS = {"boot_drv": 16.3, "boot_drv_dummy": 12.5}


# NMOS row: N1 (four 2 um fingers), xmfollow, xmbottom (two 2 um fingers), tops aligned
N_TOP = 3.8
N_PITCH = 0.83
N_FOLLOW = 4.22
N_BOTTOM = 5.95

# PMOS row: P1 (four 2 um fingers), xmrelease, bottoms aligned
P_BOTTOM = 8.2
P_PITCH = 0.78
P_ORIGIN = -0.1
P_RELEASE = P_ORIGIN + 4.2

# Ring and outline
RING = (-1.6, 0.0, 9.51, N_TOP + 2.3)
RING_WIDTH = 1.0
WELL = (-1.0, P_BOTTOM - 1.1, 6.0, P_BOTTOM + 4.6)
MIM_RIGHT = RING[0] - 1.6
WIRE = 0.28

# Gate nets of both rows, on Metal2 risers and Metal3 tracks in between
X_GATE = 0.15
X_AVDD = 0.83
X_PH = 2.75
X_PMOS_SWITCH = P_ORIGIN + 3.05
X_RELEASE_GATE = P_RELEASE + 0.14
TRACKS = {"PHB": P_BOTTOM - 3.4, "PH": P_BOTTOM - 2.8, "AVDD": P_BOTTOM - 2.2,
          "SWITCH": P_BOTTOM - 1.6, "GATE": P_BOTTOM - 1.0}
TOP_VIA = (2.4, P_BOTTOM + 3.1)


def via(cell, x, y, bottom="Metal1", top="Metal2", rows=1):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=rows)


def pad(cell, x, y, *layers):
    """Widen the middle pads of a via stack to the minimum metal area."""
    for layer in layers:
        box(cell, layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def wire(cell, layer, x, y1, y2):
    box(cell, layer, x - WIRE / 2, min(y1, y2) - 0.1, x + WIRE / 2, max(y1, y2) + 0.1)


def track(cell, name, x1, x2):
    box(cell, "Metal3", x1 - 0.145, TRACKS[name] - WIRE / 2, x2 + 0.145, TRACKS[name] + WIRE / 2)


def gate_pad(cell, row, x1, x2, contacts, via_x):
    """Poly pad over the gate ends at row, a contact on each finger, Metal1 out to a via at via_x."""
    box(cell, "GatPoly", x1, row - 0.22, x2, row + 0.22)
    for x in contacts:
        box(cell, "Cont", x - 0.08, row - 0.08, x + 0.08, row + 0.08)
    left = min(contacts[0] - 0.145, via_x - 0.145)
    right = max(contacts[-1] + 0.145, via_x + 0.145)
    box(cell, "Metal1", left, row - 0.15, right, row + 0.15)
    via(cell, via_x, row)


def n_strip(index, origin=0.0):
    return origin + 0.15 + index * N_PITCH


def p_strip(index, origin=P_ORIGIN):
    return origin + 0.15 + index * P_PITCH


def nmos_row(cell):
    """N1 strips GATE MIDDLE VSS BOTTOM SWITCH, xmfollow SWITCH BOTTOM, xmbottom BOTTOM REF BOTTOM."""
    bottom = N_TOP - 2.0
    place(cell, "nmosHV", 0, bottom, w="8u", l="0.45u", ng=4)
    place(cell, "nmosHV", N_FOLLOW, N_TOP - 1.0, w="1u", l="0.45u", ng=1)
    place(cell, "nmosHV", N_BOTTOM, bottom, w="4u", l="0.45u", ng=2)
    box(cell, "ThickGateOx", -0.27, bottom - 0.52, N_BOTTOM + 1.96 + 0.27, N_TOP + 0.96)

    # Contact the gates above the Activ: AVDD, PHB (two fingers), PH, then GATE on the last three
    row = N_TOP + 0.4
    gate = [n_strip(index) + N_PITCH / 2 for index in range(4)]
    gate_pad(cell, row, gate[0] - 0.225, gate[0] + 0.225, [gate[0]], X_AVDD)
    gate_pad(cell, row, gate[1] - 0.225, gate[2] + 0.225, gate[1:3], n_strip(2))
    gate_pad(cell, row, gate[3] - 0.225, gate[3] + 0.225, [gate[3]], X_PH)
    follow = n_strip(0, N_FOLLOW) + N_PITCH / 2
    bottom_gates = [n_strip(index, N_BOTTOM) + N_PITCH / 2 for index in range(2)]
    box(cell, "GatPoly", follow - 0.225, row - 0.22, follow + 0.225, row + 0.22)
    gate_pad(cell, row, bottom_gates[0] - 0.225, bottom_gates[1] + 0.225, [follow] + bottom_gates,
             n_strip(0, N_BOTTOM))

    # Tie VSS down into the ring
    box(cell, "Metal1", n_strip(2) - 0.08, RING[1] + 0.5, n_strip(2) + 0.08, bottom)

    # Join the SWITCH strips of N1 and xmfollow below the short device
    switch = n_strip(0, N_FOLLOW)
    box(cell, "Metal1", switch - 0.08, N_TOP - 1.65, switch + 0.08, N_TOP - 1.0)
    box(cell, "Metal1", n_strip(4) - 0.08, N_TOP - 1.65, switch + 0.08, N_TOP - 1.35)

    # Collect BOTTOM on Metal3 across the row and lift it to Metal5 for the capacitor
    bottoms = [n_strip(3), n_strip(1, N_FOLLOW), n_strip(0, N_BOTTOM), n_strip(2, N_BOTTOM)]
    for x in bottoms:
        via(cell, x, N_TOP - 0.5, top="Metal3")
        pad(cell, x, N_TOP - 0.5, "Metal2")
    box(cell, "Metal3", bottoms[0] - 0.145, N_TOP - 0.65, bottoms[-1] + 0.145, N_TOP - 0.35)
    via(cell, bottoms[0], N_TOP - 0.5, bottom="Metal3", top="Metal5")
    pad(cell, bottoms[0], N_TOP - 0.5, "Metal4")

    # Bring GATE, REF and SWITCH up from their strips
    for x in (n_strip(0), n_strip(4), n_strip(1, N_BOTTOM)):
        via(cell, x, N_TOP - 1.0, rows=4)
    wire(cell, "Metal2", X_GATE, RING[1] + 0.1, P_BOTTOM - 0.4)
    wire(cell, "Metal2", n_strip(1, N_BOTTOM), RING[1] + 0.1, N_TOP - 1.0)
    wire(cell, "Metal2", n_strip(4), N_TOP - 1.7, TRACKS["SWITCH"])

    # Risers from the gate pads to their tracks, AVDD straight to P1
    wire(cell, "Metal2", X_AVDD, row, P_BOTTOM + 1.0)
    wire(cell, "Metal2", n_strip(2), row, TRACKS["PHB"])
    wire(cell, "Metal2", X_PH, row, TRACKS["PH"])
    wire(cell, "Metal2", n_strip(0, N_BOTTOM), row, TRACKS["GATE"])


def pmos_row(cell):
    """P1 strips TOP AVDD TOP GATE TOP, gates GATE GATE SWITCH SWITCH; xmrelease TOP SWITCH."""
    place(cell, "pmosHV", P_ORIGIN, P_BOTTOM, w="8u", l="0.4u", ng=4)
    place(cell, "pmosHV", P_RELEASE, P_BOTTOM, w="0.5u", l="0.4u", ng=1)
    box(cell, "NWell", *WELL)
    box(cell, "ThickGateOx", *WELL)

    # Contact the gates below the Activ, each pad led clear of the strip risers
    row = P_BOTTOM - 0.4
    gate = [p_strip(index) + P_PITCH / 2 for index in range(4)]
    gate_pad(cell, row, gate[0] - 0.2, gate[1] + 0.2, gate[0:2], X_GATE)
    gate_pad(cell, row, gate[2] - 0.2, gate[3] + 0.2, gate[2:4], X_PMOS_SWITCH)
    release = p_strip(0, P_RELEASE) + P_PITCH / 2
    gate_pad(cell, row, release - 0.2, release + 0.2, [release], X_RELEASE_GATE)

    # Take AVDD and GATE down from P1, SWITCH from xmrelease
    via(cell, p_strip(1), P_BOTTOM + 1.0, rows=4)
    via(cell, p_strip(3), P_BOTTOM + 1.0, rows=4)
    via(cell, p_strip(1, P_RELEASE), P_BOTTOM + 0.25)
    wire(cell, "Metal2", p_strip(3), P_BOTTOM + 1.0, TRACKS["GATE"])
    wire(cell, "Metal2", X_PMOS_SWITCH, row, TRACKS["SWITCH"])
    wire(cell, "Metal2", X_RELEASE_GATE, row, TRACKS["GATE"])
    wire(cell, "Metal2", p_strip(1, P_RELEASE), P_BOTTOM + 0.25, TRACKS["SWITCH"])

    # Join the TOP strips above the Activ and to the well tap
    for x in (p_strip(0), p_strip(2), p_strip(4)):
        box(cell, "Metal1", x - 0.08, P_BOTTOM + 2.0, x + 0.08, P_BOTTOM + 2.5)
    release_top = p_strip(0, P_RELEASE)
    box(cell, "Metal1", release_top - 0.08, P_BOTTOM + 0.5, release_top + 0.08, P_BOTTOM + 2.5)
    box(cell, "Metal1", p_strip(0) - 0.08, P_BOTTOM + 2.3, release_top + 0.08, P_BOTTOM + 3.0)
    place(cell, "ntap1", P_ORIGIN, P_BOTTOM + 2.9, w="5.0u", l="1u")
    place(cell, "via_stack", *TOP_VIA, t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    pad(cell, *TOP_VIA, "Metal2", "Metal3", "Metal4")


def tracks(cell):
    """Metal3 tracks with a via at every riser, AVDD, PH and PHB out to the right edge."""
    risers = {
        "GATE": [X_GATE, p_strip(3), X_RELEASE_GATE, n_strip(0, N_BOTTOM)],
        "SWITCH": [X_PMOS_SWITCH, n_strip(4), p_strip(1, P_RELEASE)],
        "AVDD": [X_AVDD],
        "PH": [X_PH],
        "PHB": [n_strip(2)],
    }
    for name, points in risers.items():
        for x in points:
            via(cell, x, TRACKS[name], bottom="Metal2", top="Metal3")
        right = RING[2] - 0.145 if name in ("AVDD", "PH", "PHB") else max(points)
        track(cell, name, min(points), right)


def capacitor(cell, side):
    """Cb left of the devices, BOTTOM on its Metal5 plate, TOP on its TopMetal1 plate."""
    x, y = MIM_RIGHT - side, RING[1] + 0.6
    place(cell, "cmim", x, y, w=f"{side}u", l=f"{side}u")
    box(cell, "Metal5", MIM_RIGHT, N_TOP - 0.8, n_strip(3) + 0.3, N_TOP - 0.2)
    box(cell, "TopMetal1", MIM_RIGHT - 1.0, TOP_VIA[1] - 0.82, TOP_VIA[0] + 0.82, TOP_VIA[1] + 0.82)


def draw(output):
    name = output.stem
    if name not in CELLS:
        raise SystemExit(f"boot_drv.py: {output} must be named after one of {', '.join(CELLS)}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    # Draw the rows, the wiring between them, the ring and Cb
    print(f"boot_drv.py: drawing {name} from the kit's parametric cells")
    nmos_row(top)
    pmos_row(top)
    tracks(top)
    tap_ring(top, RING, RING_WIDTH)
    capacitor(top, CELLS[name])

    # Label the ports, GATE and REF on Metal2 at the bottom edge
    label(top, "GATE", "Metal2", X_GATE, RING[1] + 0.15)
    label(top, "REF", "Metal2", n_strip(1, N_BOTTOM), RING[1] + 0.15)
    label(top, "VSS", "Metal1", 4.0, RING[1] + 0.5)
    for port in ("AVDD", "PH", "PHB"):
        label(top, port, "Metal3", RING[2] - 0.2, TRACKS[port])

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = top.dbbox()
    print(f"boot_drv.py: wrote {output}, {size.width():.2f} x {size.height():.2f} um, "
          f"{size.width() * size.height():.0f} um2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outputs", nargs="*", type=Path, help="GDS files to write, each named after its cell")
    outputs = parser.parse_args().outputs
    for output in outputs or [ROOT / f"build/gds/{name}.gds" for name in CELLS]:
        draw(output)


if __name__ == "__main__":
    main()
