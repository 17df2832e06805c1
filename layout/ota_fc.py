"""Folded-cascode OTA layout"""

import argparse
from pathlib import Path

import klayout.db as db

from kit import box, label, place, tap_ring

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = ROOT / "build/gds/ota_fc.gds"

# The cell is mirror-symmetric about x = 0: P side (FOLDP, VOP, SINKP) at x < 0, N side at x > 0.
# Each array is one kit PCell whose fingers the wiring assigns; strip j lies at x0 + 0.15 + j * (l + 0.38).
WIRE = 0.4        # Metal2 buses, Metal3 risers
JOG = 1.0         # where the crossing drain bus changes layer, either side of the axis

# Input pair: dummy, A B B A A B B, dummy, A A B B A A B, dummy (A xminp, B xminn), 10 um fingers
PAIR_A = (1, 4, 5, 9, 10, 13, 14)
PAIR_B = tuple(16 - k for k in PAIR_A)
PAIR_RING = (-11.6, -8.5, 11.6, 8.5)
PAIR_BUS = 1.2    # FOLDN bus above the TAIL bus at y = 0, FOLDP below
PAIR_EXIT = 12.3  # where the FOLD buses leave the ring and step to y = 0, either side

# Cascodes, inner Activ edges, and the risers of each side
PCAS_X, NCAS_X = 13.5, 13.45
VO_X, SINK_X = 19.55, 20.5
VBCP_Y, VBCN_Y = -9.0, -9.8

# Bands: sources above their n-tap row, NMOS cascodes and tail in one ring, sinks in another. The two
# drain buses of an interdigitated array lie 2 um apart, half the FOLDP-FOLDN coupling of 1 um.
NTAP_Y, TOP_Y = 9.3, 11.3
TOP_BUSES = (12.3, 14.3)
MID_TOP, MID_RING = -13.0, (-29.6, -39.0, 29.6, -10.5)
SINK_TOP, SINK_RING = -42.5, (-26.0, -57.5, 26.0, -40.0)
SINK_BUSES = (-43.5, -45.5)


def device(cell, kind, x0, y0, finger, l, ng):
    """One PCell of ng fingers, Activ from (x0, y0); returns its strip and finger centres."""
    place(cell, kind, x0, y0, w=f"{finger * ng:g}u", l=f"{l:g}u", ng=ng)
    pitch = l + 0.38
    return [x0 + 0.15 + j * pitch for j in range(ng + 1)], [x0 + 0.34 + l / 2 + k * pitch for k in range(ng)]


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)


def hwire(cell, layer, x1, x2, y, width=WIRE):
    box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def riser(cell, x, y1, y2):
    """Metal3 between two Metal2 buses."""
    via(cell, x, y1, "Metal2", "Metal3")
    via(cell, x, y2, "Metal2", "Metal3")
    vwire(cell, "Metal3", x, y1, y2)


def bias_line(cell, row, x, y):
    """From the gate bar's inner end down or up to the side's half of a bias line, which meets its mirror at x = 0."""
    via(cell, x, row)
    vwire(cell, "Metal2", x, row, y)
    hwire(cell, "Metal2", x, 0.0, y)


def gate_bar(cell, centres, l, edge, up=True):
    """Poly over the gate ends beyond the Activ edge, a contact on each finger, Metal1 along; returns the row."""
    row = edge + (0.4 if up else -0.4)
    box(cell, "GatPoly", min(centres) - l / 2, row - 0.22, max(centres) + l / 2, row + 0.22)
    for x in centres:
        box(cell, "Cont", x - 0.08, row - 0.08, x + 0.08, row + 0.08)
    box(cell, "Metal1", min(centres) - 0.15, row - 0.15, max(centres) + 0.15, row + 0.15)
    return row


def crossed_drains(cell, strips, near, far):
    """Drains of two interdigitated devices, A on strips 4m+1 and B on 4m+3, on Metal2. Each half takes its own
    device (A left, B right) on the near bus and the other on the far one, so FOLDP and FOLDN (SINKP and SINKN)
    are mirror images; at the axis B crosses on Metal2 and A on Metal3."""
    for j in range(1, len(strips), 2):
        via(cell, strips[j], near if (j % 4 == 1) == (strips[j] < 0) else far)
    hwire(cell, "Metal2", strips[1], -JOG, near)
    hwire(cell, "Metal2", strips[3], 0, far)
    hwire(cell, "Metal2", 0, strips[-2], near)
    hwire(cell, "Metal2", JOG, strips[-4], far)
    vwire(cell, "Metal2", 0, near, far)
    via(cell, -JOG, near, "Metal2", "Metal3")
    via(cell, JOG, far, "Metal2", "Metal3")
    vwire(cell, "Metal3", -JOG, near, far)
    hwire(cell, "Metal3", -JOG, JOG, far)


def input_pair(cell):
    """Common centroid about the middle dummy: mirroring the row exchanges A and B, and turning it by 180 degrees
    does too, so VIP (A gates, contacted above) and VIN (B gates, below) are each other's half-turn image."""
    strips, centres = device(cell, "nmosHV", -9.33, -5.0, 10, 0.7, 17)
    box(cell, "ThickGateOx", -9.6, -6.96, 9.6, 6.96)
    for fingers, sign, name in ((PAIR_A, 1, "VIP"), (PAIR_B, -1, "VIN")):
        groups = [[k] for k in fingers if k - 1 not in fingers and k + 1 not in fingers]
        groups += [[k, k + 1] for k in fingers if k + 1 in fingers]
        for group in groups:
            row = gate_bar(cell, [centres[k] for k in group], 0.7, sign * 5.0, sign > 0)
        box(cell, "Metal1", min(centres[k] for k in fingers) - 0.15, row - 0.15,
            max(centres[k] for k in fingers) + 0.15, row + 0.15)
        label(cell, name, "Metal1", sign * -2.0, row)

    # Each dummy is shorted, gate on its strips: an end dummy on its neighbour's drain strip, the middle one,
    # between two TAIL strips, on the TAIL riser past the gate buses, above and below
    for k, sign in ((0, 1), (16, -1)):
        row = gate_bar(cell, [centres[k]], 0.7, sign * 5.0, sign > 0)
        outer = strips[0 if k == 0 else -1]
        box(cell, "Metal1", min(outer - 0.08, centres[k]), min(sign * 4.9, row), max(outer + 0.08, centres[k]),
            max(sign * 4.9, row))
    for sign in (1, -1):
        box(cell, "GatPoly", -0.35, sign * 5.0, 0.35, sign * 6.62)
        box(cell, "Cont", -0.08, sign * 6.4 - 0.08, 0.08, sign * 6.4 + 0.08)
        box(cell, "Metal1", -0.15, sign * 6.4 - 0.25, 0.15, sign * 6.4 + 0.25)
        box(cell, "Metal2", -0.15, sign * 6.4 - 0.25, 0.15, sign * 6.4 + 0.25)
        via(cell, 0.0, sign * 6.4, "Metal1", "Metal3")

    # FOLDN (A drains) above the TAIL bus, FOLDP (B drains) below, each out through its own side of the ring
    drains = {PAIR_BUS: (0, 1, 5, 10, 14), 0.0: (2, 4, 6, 8, 9, 11, 13, 15), -PAIR_BUS: (3, 7, 12, 16, 17)}
    for y, js in drains.items():
        for j in js:
            via(cell, strips[j], y)
    hwire(cell, "Metal2", strips[0], PAIR_EXIT, PAIR_BUS)
    hwire(cell, "Metal2", strips[2], strips[15], 0.0)
    hwire(cell, "Metal2", -PAIR_EXIT, strips[17], -PAIR_BUS)

    # Guard ring around the pair alone, so nothing else sits next to the gate buses
    tap_ring(cell, PAIR_RING, 1.0)

    # TAIL rises on the axis, down to the tail and, for the half-turn symmetry of the gate buses, up to the ring
    via(cell, 0.0, 0.0, "Metal2", "Metal3")
    vwire(cell, "Metal3", 0.0, PAIR_RING[3], 0.0)


def sources(cell):
    """xmtopp (A) and xmtopn (B) interdigitated in pairs of fingers, so a gradient along the row moves both
    alike; AVDD strips down to the n-tap row."""
    place(cell, "ntap1", -38.0, NTAP_Y, w="76u", l="1u")
    strips, centres = device(cell, "pmosHV", -37.75, TOP_Y, 15, 1.5, 40)
    box(cell, "NWell", -38.37, NTAP_Y - 0.24, 38.37, TOP_Y + 15.62)
    box(cell, "ThickGateOx", -38.37, TOP_Y - 0.62, 38.37, TOP_Y + 15.96)
    row = gate_bar(cell, centres, 1.5, TOP_Y + 15.0)
    label(cell, "VBP", "Metal1", 0.0, row)
    for x in strips[::2]:
        box(cell, "Metal1", x - 0.08, NTAP_Y + 0.9, x + 0.08, TOP_Y + 0.05)
    crossed_drains(cell, strips, *TOP_BUSES)
    label(cell, "AVDD", "Metal1", -30.0, NTAP_Y + 0.5)


def cascodes(cell, s):
    """One side's PMOS and NMOS cascodes, s = -1 for P and 1 for N: the two pairs are mirror images."""
    fold, out = ("FOLDP", "VOP") if s < 0 else ("FOLDN", "VON")

    # PMOS cascode beside the pair: sources on the FOLD bus at y = 0, drains on a bus below
    x0 = PCAS_X if s > 0 else -PCAS_X - 12.1
    strips, centres = device(cell, "pmosHV", x0, -7.5, 15, 0.8, 10)
    box(cell, "NWell", x0 - 0.62, -8.12, x0 + 12.72, NTAP_Y + 0.5)
    box(cell, "ThickGateOx", x0 - 0.62, -8.46, x0 + 12.72, 8.12)
    for j, x in enumerate(strips):
        via(cell, x, 0.0 if j % 2 == 0 else -3.0)
    hwire(cell, "Metal2", s * PAIR_EXIT, strips[0 if s < 0 else -1], 0.0)
    hwire(cell, "Metal2", strips[1], strips[-2], -3.0)
    vwire(cell, "Metal2", s * PAIR_EXIT, 0.0, s * PAIR_BUS)
    label(cell, fold, "Metal2", s * PAIR_EXIT, s * PAIR_BUS / 2)
    bias_line(cell, gate_bar(cell, centres, 0.8, -7.5, up=False), min(centres, key=abs), VBCP_Y)

    # Folding node up to the sources, output down to the NMOS cascode
    riser(cell, s * VO_X, 0.0, TOP_BUSES[0])
    riser(cell, s * VO_X, -3.0, MID_TOP - 1.0)
    label(cell, out, "Metal3", s * VO_X, -8.0)

    # NMOS cascode below it: drains on a bus near the top, sources near the bottom, down to the sinks
    x0 = NCAS_X if s > 0 else -NCAS_X - 14.1
    strips, centres = device(cell, "nmosHV", x0, MID_TOP - 15.0, 15, 1.0, 10)
    for j, x in enumerate(strips):
        via(cell, x, MID_TOP - 1.0 if j % 2 else MID_TOP - 14.0)
    hwire(cell, "Metal2", strips[1], strips[-2], MID_TOP - 1.0)
    hwire(cell, "Metal2", strips[0], strips[-1], MID_TOP - 14.0)
    bias_line(cell, gate_bar(cell, centres, 1.0, MID_TOP), min(centres, key=abs), VBCN_Y)
    riser(cell, s * SINK_X, MID_TOP - 14.0, SINK_BUSES[0])

    # Join the rings on Metal1
    box(cell, "Metal1", s * 4.7, MID_RING[3] - 0.1, s * 5.3, PAIR_RING[1] + 0.1)
    box(cell, "Metal1", s * 4.7, SINK_RING[3] - 0.1, s * 5.3, MID_RING[1] + 0.1)


def lower_bands(cell):
    """Tail between the NMOS cascodes, the sinks interdigitated below, the bias lines of both cascode pairs."""
    strips, centres = device(cell, "nmosHV", -12.05, MID_TOP - 24.0, 24, 2.0, 10)
    box(cell, "ThickGateOx", -27.82, MID_TOP - 24.52, 27.82, MID_TOP + 0.96)
    label(cell, "VBN", "Metal1", 0.0, gate_bar(cell, centres, 2.0, MID_TOP))
    for x in strips[1::2]:
        via(cell, x, MID_TOP - 1.0)
    hwire(cell, "Metal2", strips[1], strips[-2], MID_TOP - 1.0)
    via(cell, 0.0, MID_TOP - 1.0, "Metal2", "Metal3")
    vwire(cell, "Metal3", 0.0, 0.0, MID_TOP - 1.0)
    for x in strips[::2]:
        box(cell, "Metal1", x - 0.08, MID_RING[1] + 0.9, x + 0.08, MID_TOP - 23.95)
    tap_ring(cell, MID_RING, 1.0)

    label(cell, "VBCP", "Metal2", -3.0, VBCP_Y)
    label(cell, "VBCN", "Metal2", -3.0, VBCN_Y)

    # xmsinkp (A) and xmsinkn (B) interdigitated in pairs of fingers, as the sources above
    strips, centres = device(cell, "nmosHV", -23.95, SINK_TOP - 13.0, 13, 2.0, 20)
    box(cell, "ThickGateOx", -24.22, SINK_TOP - 13.52, 24.22, SINK_TOP + 0.96)
    label(cell, "CMC", "Metal1", 0.0, gate_bar(cell, centres, 2.0, SINK_TOP))
    crossed_drains(cell, strips, *SINK_BUSES)
    for x in strips[::2]:
        box(cell, "Metal1", x - 0.08, SINK_RING[1] + 0.9, x + 0.08, SINK_TOP - 12.95)
    tap_ring(cell, SINK_RING, 1.0)
    label(cell, "VSS", "Metal1", MID_RING[0] + 0.5, -25.0)


def main(output=DEFAULT_OUTPUT):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_fc")

    print("ota_fc.py: drawing the OTA from the kit's PCells")
    input_pair(top)
    sources(top)
    for s in (-1, 1):
        cascodes(top, s)
    lower_bands(top)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    size = top.dbbox()
    print(f"ota_fc.py: wrote {output}, {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", type=Path, default=DEFAULT_OUTPUT, help="GDS file to write")
    main(parser.parse_args().output)
