"""Held error, settling and pedestal of the hold staircase"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import (HOLD_COLUMNS, MeasurementError, device_stress, hold_figures, hold_timing,  # noqa: E402
                           hold_windows, read_wrdata, value_at)

# The input pair carries 200 uA a side at 1.9 mS, about 0.21 V of overdrive, so its whole tail
# moves to one side at sqrt(2) times that.
PAIR_STEERING_V = 0.3

# Nodes of stress.dat in the deck's order, and the top level's pins as the bench names them
DRIVERS = ("xbootsp", "xbootdp", "xbootmp", "xbootsn", "xbootdn", "xbootmn")
STRESS_COLUMNS = (["avdd", "inp", "inn"]
                  + [f"xdut.{net}" for net in ("ap", "an", "gp", "gn", "gdp", "gdn", "p1", "p1b")]
                  + [f"xdut.{driver}.{net}" for driver in DRIVERS for net in ("top", "bottom", "switch", "middle")])
BENCH_PINS = {"avdd": "avdd", "vss": "0", "inp": "inp", "inn": "inn"}
STRESSED_CELLS = ("sampler", "boot_drv", "boot_drv_dummy")

# Junction breakdown that the kit's model card gives sg13_hv_nmos and sg13_hv_pmos (vbrbot,
# vbrsti, vbrgat); the card states no gate-oxide limit.
JUNCTION_BREAKDOWN_V = 10.0


def cards(path):
    """Cards of a SPICE file, lower case, with + continuations joined."""
    joined = []
    for line in Path(path).read_text().lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line.split(";")[0])
    return joined


def subcircuit(path):
    """Ports and MOS devices (drain, gate, source, bulk) of a one-cell file."""
    ports, devices = None, {}
    for card in cards(path):
        words = card.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
        elif words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_hv_"):
            devices[words[0]] = words[1:5]
    if ports is None or not devices:
        raise MeasurementError(f"{path} holds no subcircuit with MOS devices")
    return ports, devices


def stressed_devices():
    """Every MOS device of the sampler and its drivers, by its nodes in stress.dat."""
    cells = {name: subcircuit(ROOT / "cells" / f"{name}.sp") for name in STRESSED_CELLS}
    top_ports = next(card.split()[2:] for card in cards(ROOT / "cells" / "sh_top.sp") if card.startswith(".subckt"))
    devices = {}
    for card in cards(ROOT / "cells" / "sh_top.sp"):
        words = card.split()
        cell = next((word for word in reversed(words) if "=" not in word), "")
        if not words[0].startswith("x") or cell not in cells:
            continue
        ports, members = cells[cell]
        nets = dict(zip(ports, words[1:1 + len(ports)]))
        for device, terminals in members.items():
            nodes = []
            for terminal in terminals:
                if terminal in nets:
                    net = nets[terminal]
                    nodes.append(BENCH_PINS[net] if net in top_ports else f"xdut.{net}")
                else:
                    nodes.append(f"xdut.{words[0]}.{terminal}")
            devices[f"{words[0]}.{device}"] = nodes
    if len(devices) != 4 + 9 * len(DRIVERS):
        raise MeasurementError(f"found {len(devices)} switch and driver devices in sh_top, not {4 + 9 * len(DRIVERS)}")
    return devices


def stress(folder):
    """Print the stress of every device and return the largest VGS, VGD, VDS, VGB and junction voltage."""
    record = read_wrdata(folder / "stress.dat", STRESS_COLUMNS)
    result = device_stress(record, stressed_devices())
    print(f"{'device':<20} {'vgs_v':>6} {'vgd_v':>6} {'vds_v':>6} {'vgb_v':>6} {'junction_v':>10}")
    for name, row in result.items():
        print(f"{name:<20} {row['vgs']:6.3f} {row['vgd']:6.3f} {row['vds']:6.3f} {row['vgb']:6.3f} {row['junction']:10.3f}")
    return {key: max(row[key] for row in result.values()) for key in ("vgs", "vgd", "vds", "vgb", "junction")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic_supply = float(os.environ["SIGNOFF_VDDL"])

    # read the record and find every hold that it contains whole
    record = read_wrdata(folder / "hold.dat", HOLD_COLUMNS)
    time = record["time"]
    holds = hold_windows(time, record["clk"], logic_supply / 2)
    if len(holds) < 12:
        raise MeasurementError(f"the record holds {len(holds)} holds, the staircase needs 12 or more")
    levels = [value_at(time, record["vin"], edge) for edge, _ in holds]

    # judge the staircase
    result = hold_figures(record, holds, levels)
    print(f"{'edge_ns':>9} {'level_v':>8} {'held_mv':>8} {'settle_mv':>9} {'pedestal_mv':>11} {'beta':>6}")
    for row in result["rows"]:
        print(f"{row['edge'] * 1e9:9.1f} {row['level']:8.4f} {row['held_err'] * 1e3:8.3f} "
              f"{row['settle_err'] * 1e3:9.4f} {row['pedestal'] * 1e3:11.4f} {row['beta']:6.4f}")
    # flip delay and slewing, with P2 recorded as a fraction of AVDD
    timing = hold_timing(record, holds, 0.5, PAIR_STEERING_V)
    print(f"{'edge_ns':>9} {'p2_delay_ns':>11} {'slewing_ns':>10}")
    for row in timing["rows"]:
        print(f"{row['edge'] * 1e9:9.1f} {row['p2_delay'] * 1e9:11.3f} {row['slewing'] * 1e9:10.3f}")

    # voltage across the input switches and their drivers
    worst = stress(folder)

    print(f"held_err_mv = {result['held_err'] * 1e3:.4f}")
    print(f"settle_err_mv = {result['settle_err'] * 1e3:.4f}")
    print(f"ped_var_mv = {result['ped_var'] * 1e3:.4f}")
    print(f"offset_mv = {result['offset'] * 1e3:.4f}")
    print(f"ped_fixed_mv = {result['ped_mean'] * 1e3:.4f}")
    print(f"beta = {result['beta']:.4f}")
    print(f"a_low_db = {20 * math.log10(abs(result['gain_low'])):.2f}")
    print(f"a_high_db = {20 * math.log10(abs(result['gain_high'])):.2f}")
    print(f"p2_delay_ns = {timing['p2_delay'] * 1e9:.3f}")
    print(f"slew_ns = {timing['slewing'] * 1e9:.3f}")
    print(f"stress_vgs_v = {worst['vgs']:.3f}")
    print(f"stress_vgd_v = {worst['vgd']:.3f}")
    print(f"stress_vds_v = {worst['vds']:.3f}")
    print(f"stress_max_v = {max(worst['vgs'], worst['vgd'], worst['vds']):.3f}")
    print(f"stress_vgb_v = {worst['vgb']:.3f}")
    print(f"stress_junction_v = {worst['junction']:.3f}")
    print(f"kit model card: junction breakdown {JUNCTION_BREAKDOWN_V:.1f} V, no gate-oxide limit stated")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__ + ", from hold.dat in $SIGNOFF_DIR").parse_args()
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"hold_measure: {error}", file=sys.stderr)
        sys.exit(1)
