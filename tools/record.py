"""Record the runs that CI leaves out in doc/, from the folders of their make targets"""

import argparse
import csv
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)
TOLERANCES = ["1e_4", "1e_5", "1e_6"]


class RecordError(Exception):
    pass


def today():
    return datetime.date.today().isoformat()


def supply_offsets(rows):
    """Held offset of the nominal devices at 3.0 and 3.6 V, as {vdd: mV}."""
    found = {}
    for where, value in rows:
        match = re.search(r"vdd\W*([0-9.]+)", where)
        if not match:
            raise RecordError(f"offset_supply names no supply in {where!r}")
        found[round(float(match.group(1)), 3)] = value
    if sorted(found) != [3.0, 3.6]:
        raise RecordError(f"offset_supply holds the supplies {sorted(found)}, not 3.0 and 3.6 V")
    return found


def offsets(folder):
    """Offset before calibration of every mismatch seed, and of the nominal devices at both supply ends."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path) as stream:
            rows = list(csv.DictReader(stream))
        found = [(row["where"], float(row["value"])) for row in rows if row["row"] == "offset_uncalibrated"]
        supply = supply_offsets([(row["where"], float(row["value"])) for row in rows if row["row"] == "offset_supply"])
    except (OSError, KeyError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if len(found) < 8:
        raise RecordError(f"{path} holds {len(found)} seeds of offset_uncalibrated, not 8")
    lines = [
        "# Offset before calibration",
        "",
        f"Written by tools/record.py from `make offsets` on {today()}. The hold bench ran at typical with",
        "the trim at mid-code (100000) and the calibration logic idle, on every mismatch seed of",
        "tools/records.toml, with the sampler, the bootstrap drivers, the OTA and the trim DAC extracted",
        "from their layouts and every other block a schematic with the wire loads of doc/floorplan.md.",
        "The offset is the mean held error of the distinct levels of the staircase.",
        "",
        "| Run | Offset (mV) |",
        "|---|---|",
        *[f"| {where} | {value:.3f} |" for where, value in found],
        "",
        f"The offsets lie between {min(value for _, value in found):.3f} and {max(value for _, value in found):.3f} mV.",
        "",
        "## Offset against the supply",
        "",
        "The same bench ran with the nominal devices at 3.0 V and at 3.6 V, at 27 C on the tt models, with",
        "the trim fixed at mid-code. In hold the summing nodes sit some 0.12 V from VCM at both ends, where",
        "an imbalance of the OTA's input capacitance adds an offset that the calibration never sees.",
        "",
        "| AVDD (V) | Offset (mV) |",
        "|---|---|",
        *[f"| {vdd:.1f} | {value:.4f} |" for vdd, value in sorted(supply.items())],
        "",
        f"The offset at 3.0 V minus that at 3.6 V is {supply[3.0] - supply[3.6]:.4f} mV.",
    ]
    (ROOT / "doc" / "offset_before_calibration.md").write_text("\n".join(lines) + "\n")
    print("record: wrote doc/offset_before_calibration.md")


def printed(log):
    values = {}
    for name, text in VALUE.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            raise RecordError(f"{name} is printed as {text!r}") from None
    return values


def tolerance(folder):
    """HD3, floor, error against the reference and CPU time of each record tolerance, at each corner run."""
    rows = []
    for log in sorted((folder / "spec" / "tolerance").glob("*/command.log")):
        text = log.read_text(errors="replace")
        values = printed(text)
        corner = log.parent.name
        reference = values.get("reference_reltol")
        for tag in TOLERANCES:
            names = [f"hd3_{tag}_dbc", f"floor_{tag}_dbc", f"cpu_{tag}_s"]
            if all(name not in values for name in names):
                failed = re.search(rf"tolerance: (tran64_{tag.replace('_', '-0')}\S* failed.*?);", text)
                reason = failed[1] if failed else "no figure was printed"
                rows.append(f"| {corner} | {tag.replace('_', '-')} | {reason} | | | |")
                continue
            if any(name not in values for name in names):
                raise RecordError(f"{log} lacks one of {', '.join(names)}")
            error = values.get(f"error_{tag}_dbc")
            rows.append(f"| {corner} | {tag.replace('_', '-')} | {values[names[0]]:.2f} | {values[names[1]]:.2f} | "
                        f"{'reference' if error is None else f'{error:.2f}'} | {values[names[2]]:.0f} |")
        if reference is None:
            raise RecordError(f"{log} names no reference tolerance")
    if not rows:
        raise RecordError(f"no corner of the tolerance bench ran in {folder}")
    lines = [
        "# Coherent transient against its record tolerance",
        "",
        f"Written by tools/record.py from `make hd3-tolerance` on {today()}. The coherent transient of the",
        "model bench (64 samples at 31/64 of the clock, 2 Vpp, record from 2.8 us) ran with the record",
        "at reltol 1e-4 (the CI deck), 1e-5 and 1e-6, vntol, abstol and chgtol scaled with reltol, on",
        "the schematic blocks with the sampler extracted. The error is the third-harmonic bin of the",
        "difference between a record and the tightest one that completed at the same corner, against",
        "the signal. The CPU time is that of one thread.",
        "",
        "| Corner | reltol | HD3 (dBc) | Even-bin floor (dBc) | Error against the reference (dBc) | CPU (s) |",
        "|---|---|---|---|---|---|",
        *rows,
    ]
    (ROOT / "doc" / "attempts" / "hd3_tolerance.md").write_text("\n".join(lines) + "\n")
    print("record: wrote doc/attempts/hd3_tolerance.md")


def frequencies(folder):
    """Model and transient HD3 at each input bin, at each corner run."""
    rows = []
    bins = (7, 15, 23, 27, 31)
    for log in sorted((folder / "spec" / "frequencies").glob("*/command.log")):
        text = log.read_text(errors="replace")
        values = printed(text)
        corner = log.parent.name
        failed = re.search(r"^frequencies: (.*)$", text, re.M)
        for signal_bin in bins:
            names = [f"hd3_model_bin{signal_bin}_dbc", f"hd3_sampling_bin{signal_bin}_dbc",
                     f"hd3_tran_bin{signal_bin}_dbc", f"hd3_floor_bin{signal_bin}_dbc"]
            if any(name not in values for name in names):
                reason = failed[1] if failed else "no figure was printed"
                rows.append(f"| {corner} | {signal_bin} | {reason} | | | | |")
                continue
            agree = values.get(f"hd3_agree_bin{signal_bin}_db")
            rows.append(f"| {corner} | {signal_bin} | {values[names[0]]:.2f} | {values[names[1]]:.2f} | "
                        f"{values[names[2]]:.2f} | {values[names[3]]:.2f} | "
                        f"{'not compared, floor' if agree is None else f'{agree:.2f}'} |")
    if not rows:
        raise RecordError(f"no corner of the frequencies bench ran in {folder}")
    lines = [
        "# HD3 agreement against the input frequency",
        "",
        f"Written by tools/record.py from `make hd3-frequencies` on {today()}. At each corner the model's",
        "block simulations ran once, and the coherent transient of the model bench (64 samples, 2 Vpp,",
        "record from 2.8 us at reltol 1e-4) ran at 7, 15, 23, 27 and 31 of 64 of the clock, on the",
        "schematic blocks with the sampler and its drivers extracted. The sampling column is the",
        "model's HD3 from the summing nodes' voltage at the sampling instant alone. A bin is compared",
        "only where the transient's HD3 stands 20 dB or more over its even-bin floor.",
        "",
        "| Corner | Bin of 64 | Model HD3 (dBc) | Sampling term alone (dBc) | Transient HD3 (dBc) | Floor (dBc) | Difference (dB) |",
        "|---|---|---|---|---|---|---|",
        *rows,
    ]
    (ROOT / "doc" / "attempts" / "hd3_frequencies.md").write_text("\n".join(lines) + "\n")
    print("record: wrote doc/attempts/hd3_frequencies.md")


if __name__ == "__main__":
    targets = {"offsets": offsets, "tolerance": tolerance, "frequencies": frequencies}
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=sorted(targets), help="the make target whose run to record")
    parser.add_argument("folder", type=Path, help="the target's signoff output folder")
    arguments = parser.parse_args()
    try:
        targets[arguments.target](arguments.folder)
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
