"""Floorplan of the macro and the wire load of every net between blocks"""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "sh_top.sp"
DOC = ROOT / "doc" / "floorplan.md"
PICTURE = ROOT / "doc" / "floorplan.png"

# Wire capacitance of a 0.4 um Metal2 or Metal3 line, w CPERSQDIST + 2 EDGECAPACITANCE from the
# kit's tech LEF (sg13g2_tech.lef): 0.4 x 0.0181 + 2 x 0.0447 fF/um on Metal2.
FF_PER_UM = 0.4 * 0.0181 + 2 * 0.0447

# Block outlines in um (x, y of the lower left corner, width, height), mirror-symmetric about
# x = 0. Drawn blocks have their layout's size; the others are twice the area of their devices.
BLOCKS = {
    "sampler": (-36.4, 0.0, 72.8, 29.4),
    "xbootsp": (-88.64, 31.9, 29.64, 17.53),
    "xbootdp": (-58.0, 31.9, 29.64, 17.53),
    "xbootmp": (-27.34, 31.9, 25.84, 13.73),
    "xbootmn": (1.5, 31.9, 25.84, 13.73),
    "xbootdn": (28.36, 31.9, 29.64, 17.53),
    "xbootsn": (59.0, 31.9, 29.64, 17.53),
    "sc_switches": (-30.0, -14.0, 60.0, 10.0),
    "ota_fc": (-60.0, -90.0, 120.0, 72.0),
    "trim_dac": (-20.0, -124.0, 40.0, 30.0),
    "cmfb_sc": (-20.0, -146.0, 40.0, 18.0),
    "sa_latch": (25.0, -146.0, 16.0, 12.0),
    "ls_down": (45.0, -146.0, 8.0, 5.0),
    "clkgen": (-80.0, -14.0, 42.0, 33.0),
    "bias_gen": (62.0, -64.0, 33.0, 46.0),
    "vcm_gen": (62.0, -148.0, 33.0, 82.0),
}

# Level shifters, 12 x 11 um each, in a column at the left edge: the control bits beside the
# phase generator, the trim bits below them
CONTROL = ("xlsclk", "xlscal", "xlspre", "xlslatch")
TRIM = tuple(f"xlstrim{bit}" for bit in range(6))
BLOCKS.update({name: (-95.0, -14.0 + 11.0 * index, 12.0, 11.0) for index, name in enumerate(CONTROL)})
BLOCKS.update({name: (-95.0, -25.0 - 11.0 * index, 12.0, 11.0) for index, name in enumerate(TRIM)})

# Pins on the macro's edge, and the P and N halves of the differential blocks
POINTS = {
    "INP": (-45.0, 50.0), "INN": (45.0, 50.0), "OUTP": (-10.0, -150.0), "OUTN": (10.0, -150.0),
    "sampler.p": (-18.2, 14.7), "sampler.n": (18.2, 14.7),
    "sc_switches.p": (-15.0, -9.0), "sc_switches.n": (15.0, -9.0),
    "ota_fc.p": (-30.0, -54.0), "ota_fc.n": (30.0, -54.0),
    "cmfb_sc.p": (-10.0, -137.0), "cmfb_sc.n": (10.0, -137.0),
    "sa_latch.p": (29.0, -140.0), "sa_latch.n": (37.0, -140.0),
}

# Nets between blocks, by the places that they join
DRIVERS = ("xbootsp", "xbootdp", "xbootmp", "xbootmn", "xbootdn", "xbootsn")
NETS = {
    "gp": ("xbootsp", "xbootdp", "sampler.p"),
    "gn": ("xbootsn", "xbootdn", "sampler.n"),
    "gdp": ("xbootmp", "sampler.p"),
    "gdn": ("xbootmn", "sampler.n"),
    "INP": ("INP", "sampler.p", "xbootsp"),
    "INN": ("INN", "sampler.n", "xbootsn"),
    "ap": ("sampler.p", "xbootdp", "xbootmp", "sc_switches.p"),
    "an": ("sampler.n", "xbootdn", "xbootmn", "sc_switches.n"),
    "xp": ("sampler.p", "sc_switches.p", "ota_fc.p"),
    "xn": ("sampler.n", "sc_switches.n", "ota_fc.n"),
    "OUTP": ("sc_switches.p", "ota_fc.p", "cmfb_sc.p", "sa_latch.p", "OUTP"),
    "OUTN": ("sc_switches.n", "ota_fc.n", "cmfb_sc.n", "sa_latch.n", "OUTN"),
    "foldp": ("ota_fc.p", "trim_dac"),
    "foldn": ("ota_fc.n", "trim_dac"),
    "cmc": ("ota_fc", "cmfb_sc"),
    "vcm": ("vcm_gen", "sc_switches", "cmfb_sc"),
    "vcmb": ("bias_gen", "cmfb_sc"),
    "vbn": ("bias_gen", "ota_fc"),
    "vbcn": ("bias_gen", "ota_fc"),
    "vbcp": ("bias_gen", "ota_fc"),
    "vbp": ("bias_gen", "ota_fc"),
    "vbt": ("bias_gen", "trim_dac"),
    "p1": ("clkgen",) + DRIVERS,
    "p1b": ("clkgen",) + DRIVERS,
    "p1e": ("clkgen", "sc_switches"),
    "p2": ("clkgen", "sc_switches"),
    "p2b": ("clkgen", "sc_switches"),
    "pr": ("clkgen", "sc_switches"),
    "prb": ("clkgen", "sc_switches"),
    "cm1": ("clkgen", "cmfb_sc"),
    "cm1b": ("clkgen", "cmfb_sc"),
    "cm2": ("clkgen", "cmfb_sc"),
    "cm2b": ("clkgen", "cmfb_sc"),
    "clock": ("xlsclk", "clkgen"),
    "cal": ("xlscal", "clkgen", "trim_dac"),
    "calb": ("xlscal", "trim_dac"),
    "pre": ("xlspre", "clkgen"),
    "latch": ("xlslatch", "sa_latch"),
    "qp": ("sa_latch.p", "ls_down"),
}
NETS.update({f"t{bit}": (f"xlstrim{bit}", "trim_dac") for bit in range(6)})
NETS.update({f"t{bit}b": (f"xlstrim{bit}", "trim_dac") for bit in range(6)})


def centre(place):
    if place in POINTS:
        return POINTS[place]
    x, y, width, height = BLOCKS[place]
    return x + width / 2, y + height / 2


def length(net):
    """Half-perimeter of the box around the places that a net joins."""
    xs, ys = zip(*(centre(place) for place in NETS[net]))
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def load_ff(net):
    return round(length(net) * FF_PER_UM, 1)


def drawn_loads():
    """Wire loads that sh_top.sp gives, as {net: fF}."""
    loads = {}
    for line in TOP.read_text().splitlines():
        match = re.match(r"^xw\S*\s+(\S+)\s+VSS\s+cparasitic\s+c=([0-9.]+)f\s*$", line)
        if match:
            loads[match.group(1)] = float(match.group(2))
    return loads


def table():
    lines = ["| Net | Joins | Length (um) | Load (fF) |", "|---|---|---|---|"]
    for net in NETS:
        lines.append(f"| {net} | {', '.join(NETS[net])} | {length(net):.0f} | {load_ff(net):.1f} |")
    return "\n".join(lines)


def outlines():
    lines = ["| Block | x (um) | y (um) | Width (um) | Height (um) |", "|---|---|---|---|---|"]
    for name, (x, y, width, height) in BLOCKS.items():
        lines.append(f"| {name} | {x:.1f} | {y:.1f} | {width:.2f} | {height:.2f} |")
    return "\n".join(lines)


def draw():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axis = plt.subplots(figsize=(5.2, 5.6))
    for name, (x, y, width, height) in BLOCKS.items():
        drawn = name == "sampler" or name.startswith("xboot")
        axis.add_patch(Rectangle((x, y), width, height, fill=drawn, alpha=0.35 if drawn else 1.0,
                                 edgecolor="black", facecolor="tab:blue", linewidth=0.8))
        if width >= 20:
            axis.text(x + width / 2, y + height / 2, name.removeprefix("x"), ha="center", va="center", fontsize=6)
    for pin in ("INP", "INN", "OUTP", "OUTN"):
        axis.plot(*POINTS[pin], "ks", markersize=3)
        axis.text(POINTS[pin][0], POINTS[pin][1] + (3 if POINTS[pin][1] > 0 else -8), pin, ha="center", fontsize=6)
    axis.axvline(0, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlim(-105, 105)
    axis.set_ylim(-160, 60)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title("Floorplan, drawn blocks shaded")
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=90)


def main(check=False):
    # compare the top level's wire loads with the floorplan
    loads = drawn_loads()
    wrong = [f"{net}: sh_top.sp {loads.get(net)} fF, floorplan {load_ff(net)} fF"
             for net in NETS if loads.get(net) != load_ff(net)]
    extra = sorted(set(loads) - set(NETS))
    if check:
        if wrong or extra:
            raise SystemExit("floorplan: wire loads differ\n  " + "\n  ".join(wrong + [f"{net}: not in the floorplan" for net in extra]))
        print(f"floorplan: the {len(NETS)} wire loads of sh_top.sp match the floorplan")
        return

    # write the tables into the document and draw the picture
    text = DOC.read_text()
    for marker, body in (("outlines", outlines()), ("nets", table())):
        text = re.sub(rf"(<!-- {marker} -->\n).*?(<!-- end {marker} -->)",
                      lambda match: match.group(1) + body + "\n" + match.group(2), text, flags=re.S)
    DOC.write_text(text)
    draw()
    print(f"floorplan: wrote {DOC.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)}")
    for line in wrong:
        print(f"  differs: {line}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare with the floorplan and write nothing")
    main(parser.parse_args().check)
