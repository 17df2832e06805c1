"""Write benches/hold_loop.sp, the analog part of the top level for small-signal benches"""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells" / "sh_top.sp"
TARGET = ROOT / "benches" / "hold_loop.sp"

# The benches drive the phases, mode and trim as DC levels, because an operating point of the
# level shifters and the phase generator does not converge. The OTA outputs get pins of their
# own so that a bench can break the loop there.
DROPPED = {"ls_up", "ls_down", "clkgen"}
PORTS = ("AVDD VSS IBIAS INP INN OUTP OUTN OAP OAN p1 p1b p1e p2 p2b pr prb cm1 cm1b cm2 cm2b "
         "t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b cal calb latch")


def joined(text):
    """Cards of a netlist with + continuations joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def hold_loop(text):
    cards = joined(text)
    body = []
    amplifiers = 0
    for card in cards:
        words = card.split()
        if not words or words[0].startswith("*"):
            body.append(card)
        elif words[0].lower() == ".subckt":
            body.append(f".subckt hold_loop {PORTS}")
        elif words[0].lower() == ".ends":
            body.append(".ends hold_loop")
        elif words[-1] in DROPPED:
            continue
        elif words[-1] == "ota_fc":
            if words[5:7] != ["OUTP", "OUTN"]:
                raise SystemExit(f"make_hold_loop: the OTA drives {words[5:7]}, not OUTP OUTN")
            words[5:7] = ["OAP", "OAN"]
            body.append(" ".join(words))
            amplifiers += 1
        else:
            body.append(card)
    if amplifiers != 1:
        raise SystemExit(f"make_hold_loop: sh_top.sp holds {amplifiers} OTAs, not one")

    # drop the wire loads of nets that only the dropped blocks joined
    kept = {word.lower() for card in body if card[:1].lower() == "x" and "cparasitic" not in card.split()
            for word in card.split()[1:-1] if "=" not in word} | {port.lower() for port in PORTS.split()}
    body = [card for card in body
            if not (card[:1].lower() == "x" and "cparasitic" in card.split() and card.split()[1].lower() not in kept)]

    # every port must reach a device, or the operating point is singular
    nets = {word.lower() for card in body if card[:1].lower() == "x" for word in card.split()[1:-1]
            if "=" not in word}
    floating = [port for port in PORTS.split() if port.lower() not in nets]
    if floating:
        raise SystemExit(f"make_hold_loop: ports {floating} reach no device")

    # drop comment labels whose group went away
    lines = []
    for index, card in enumerate(body):
        following = body[index + 1] if index + 1 < len(body) else ""
        if card.startswith("*") and (following.startswith("*") or not following.strip()):
            continue
        lines.append(card)
    title = ["* Analog part of the top level, phases and trim as pins",
             "* Written by tools/make_hold_loop.py from cells/sh_top.sp. Do not edit."]
    text = "\n".join(title + lines[1:])
    return re.sub(r"\n{3,}", "\n\n", text) + "\n"


def main(check=False):
    text = hold_loop(SOURCE.read_text())
    if check:
        if not TARGET.exists() or TARGET.read_text() != text:
            raise SystemExit("benches/hold_loop.sp is out of date: run python3 tools/make_hold_loop.py")
        print("benches/hold_loop.sp matches cells/sh_top.sp")
        return
    TARGET.write_text(text)
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare with benches/hold_loop.sp and write nothing")
    main(parser.parse_args().check)
