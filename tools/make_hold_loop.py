"""Write benches/hold_loop.sp, the top level with its OTA outputs on their own pins"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "cells" / "sh_top.sp"
TARGET = ROOT / "benches" / "hold_loop.sp"


def hold_loop(text):
    """sh_top with the OTA's VOP and VON on new pins OAP and OAN, so a bench can break the loop there."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt sh_top")]
    amplifier = [index for index, line in enumerate(lines) if re.match(r"^xota\s", line, re.I)]
    if len(header) != 1 or len(amplifier) != 1:
        raise SystemExit("make_hold_loop: sh_top.sp must hold one .subckt sh_top and one xota")
    words = lines[amplifier[0]].split()
    if words[5:7] != ["OUTP", "OUTN"]:
        raise SystemExit(f"make_hold_loop: xota drives {words[5:7]}, not OUTP OUTN")
    words[5:7] = ["OAP", "OAN"]
    lines[amplifier[0]] = " ".join(words)

    # find the end of the port list, which may continue on + lines
    last = header[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[header[0]] = lines[header[0]].replace("sh_top", "hold_loop", 1)
    lines[last] += " OAP OAN"
    lines = [line.replace(".ends sh_top", ".ends hold_loop") for line in lines]
    title = ["* Top level with the OTA outputs on pins OAP and OAN",
             "* Written by tools/make_hold_loop.py from cells/sh_top.sp. Do not edit."]
    return "\n".join(title + lines[1:]) + "\n"


def main():
    text = hold_loop(SOURCE.read_text())
    if sys.argv[1:] == ["--check"]:
        if TARGET.read_text() != text:
            raise SystemExit("benches/hold_loop.sp is out of date: run python3 tools/make_hold_loop.py")
        print("benches/hold_loop.sp matches cells/sh_top.sp")
        return
    TARGET.write_text(text)
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
