"""Write benches/hold_stress.sp, the nodes of every MOS device that the hold bench saves"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.netlist import device_nodes, mos_devices  # noqa: E402

DECK = ROOT / "benches" / "hold.sp"
TARGET = ROOT / "benches" / "hold_stress.sp"


def saves():
    nodes = [f"v({node})" for node in device_nodes(mos_devices(DECK))]
    lines = ["* Nodes of the device stress in the hold bench",
             "* Written by tools/make_stress_saves.py from cells/ and benches/hold.sp. Run it again after a",
             "* cell changes, because the bench fails on a device node that it did not save."]
    for start in range(0, len(nodes), 6):
        lines.append(".save " + " ".join(nodes[start:start + 6]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed file differs, write nothing")
    arguments = parser.parse_args()
    text = saves()
    if arguments.check:
        if not TARGET.exists() or TARGET.read_text() != text:
            sys.exit("make_stress_saves: benches/hold_stress.sp is out of date; run tools/make_stress_saves.py")
        print("make_stress_saves: benches/hold_stress.sp is up to date")
        return
    TARGET.write_text(text)
    print(f"make_stress_saves: wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
