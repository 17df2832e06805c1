"""Run every block bench at the crossings of the specification's ranges and record the figures"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
STDCELL = MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RECORD = ROOT / "doc" / "crossings.md"

# process, supply, temperature, passives, logic supply, bias
CROSSINGS = {
    "ss_cold_bcs": ("ss", 3.0, -40, "bcs", 1.08, 18e-6),
    "ff_hot_3v0": ("ff", 3.0, 85, "bcs", 1.32, 22e-6),
    "ff_hot_wcs": ("ff", 3.6, 85, "wcs", 1.32, 22e-6),
}
FIGURE = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?:\s|$)", re.I | re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open", re.I | re.M)


def header(process, vdd, temp, passives, vddl, ibias):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{passives}", f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}", f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".include {STDCELL}", ".option seed=1", f".temp {temp}", f".param vdd={vdd}",
             f".param vddl={vddl}", f".param ibias={ibias}"]
    return "\n".join(lines) + "\n"


def run(bench, crossing):
    folder = ROOT / "build" / "crossings" / crossing / bench.stem
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    init.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    lines = bench.read_text().splitlines()
    (folder / "run.sp").write_text(lines[0] + "\n" + header(*CROSSINGS[crossing]) + "\n".join(lines[1:]) + "\n")
    print(f"crossings: {bench.stem} at {crossing}", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = ERROR.search(log)
    status = "ran" if done.returncode == 0 and not failed else f"failed ({failed[0].strip() if failed else done.returncode})"
    figures = {}
    for name, value in FIGURE.findall(log):
        figures[name] = f"{float(value):.4g}"
    return bench.stem, crossing, status, figures


def main():
    benches = sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("CROSSING_JOBS", "4"))) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    # record the figures, failures too
    lines = ["# Block benches at the crossings", "",
             "Written by tools/crossings.py (`make crossings`). Schematic simulations of each block bench in",
             "benches/blocks/ at the crossings of the specification's ranges, outside CI. Process, supply,",
             "temperature and passives of each crossing:", "",
             "| Crossing | Transistors | AVDD | Temperature | Passives | DVDD | IBIAS |", "|---|---|---|---|---|---|---|"]
    for name, (process, vdd, temp, passives, vddl, ibias) in CROSSINGS.items():
        lines.append(f"| {name} | {process} | {vdd} V | {temp} C | {passives} | {vddl} V | {ibias * 1e6:.0f} uA |")
    for bench in benches:
        lines += ["", f"## {bench.stem}", "", "| Figure | " + " | ".join(CROSSINGS) + " |",
                  "|---|" + "---|" * len(CROSSINGS)]
        rows = {crossing: (status, figures) for stem, crossing, status, figures in results if stem == bench.stem}
        lines.append("| run | " + " | ".join(rows[crossing][0] for crossing in CROSSINGS) + " |")
        names = sorted({name for status, figures in rows.values() for name in figures})
        for name in names:
            lines.append(f"| {name} | " + " | ".join(rows[crossing][1].get(name, "") for crossing in CROSSINGS) + " |")
    RECORD.write_text("\n".join(lines) + "\n")
    failed = [(stem, crossing, status) for stem, crossing, status, _ in results if status != "ran"]
    print(f"crossings: wrote {RECORD.relative_to(ROOT)}, {len(results) - len(failed)} of {len(results)} runs ran")
    for stem, crossing, status in failed:
        print(f"crossings: {stem} at {crossing} {status}")
    return 1 if failed else 0


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__ + ", in build/crossings and doc/crossings.md").parse_args()
    sys.exit(main())
