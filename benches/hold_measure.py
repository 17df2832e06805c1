"""Held error, settling and pedestal of the hold staircase"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import (HOLD_COLUMNS, MeasurementError, device_stress, hold_figures, hold_timing,  # noqa: E402
                           hold_windows, read_raw, read_wrdata, value_at, worst_device)
from model.netlist import mos_devices  # noqa: E402

# The input pair carries 200 uA a side at 1.9 mS, about 0.21 V of overdrive, so its whole tail
# moves to one side at sqrt(2) times that.
PAIR_STEERING_V = 0.3

STRESSED_CELLS = ("sampler", "boot_drv", "boot_drv_dummy")
SWITCH_DEVICES = 4 + 9 * 6

# Junction breakdown that the kit's model card gives sg13_hv_nmos and sg13_hv_pmos (vbrbot,
# vbrsti, vbrgat); the card states no gate-oxide limit.
JUNCTION_BREAKDOWN_V = 10.0


def stress(folder):
    """Print the stress of every MOS device and return it for the switches and for the rest."""
    record = read_raw(folder / "stress.raw")
    devices = mos_devices(ROOT / "benches" / "hold.sp")
    result = device_stress(record, {name: terminals for name, (_, terminals, _) in devices.items()},
                           pmos={name for name, (model, _, _) in devices.items() if model.endswith("pmos")})
    switches = {name: row for name, row in result.items() if set(devices[name][2]) & set(STRESSED_CELLS)}
    if len(switches) != SWITCH_DEVICES:
        raise MeasurementError(f"found {len(switches)} switch and driver devices in sh_top, not {SWITCH_DEVICES}")
    others = {name: row for name, row in result.items() if name not in switches}
    thin = {name: row for name, row in others.items() if devices[name][0].startswith("sg13_lv_")}

    print(f"{'device':<28} {'vgs_v':>6} {'vgd_v':>6} {'vds_v':>6} {'vgb_v':>6} {'junction_v':>10} {'forward_v':>9}")
    for group in (switches, others):
        for name, row in group.items():
            print(f"{name:<28} {row['vgs']:6.3f} {row['vgd']:6.3f} {row['vds']:6.3f} {row['vgb']:6.3f} "
                  f"{row['junction']:10.3f} {row['forward']:9.3f}")
        print()
    return switches, others, thin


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

    # voltage across every device, the input switches and their drivers apart
    switches, others, thin = stress(folder)
    worst = {key: max(row[key] for row in switches.values()) for key in ("vgs", "vgd", "vds", "vgb", "junction")}
    device, device_max = worst_device(others)
    forward_device, forward = worst_device(others, ("forward",))
    _, thin_max = worst_device(thin)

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
    print(f"device_stress_max_v = {device_max:.3f}")
    print(f"device_forward_v = {forward:.3f}")
    print(f"device_thin_oxide_v = {thin_max:.3f}")
    print(f"largest stress outside the switches and drivers: {device}; largest forward bias: {forward_device}")
    print(f"kit model card: junction breakdown {JUNCTION_BREAKDOWN_V:.1f} V, no gate-oxide limit stated")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__ + ", from hold.dat and stress.raw in $SIGNOFF_DIR").parse_args()
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"hold_measure: {error}", file=sys.stderr)
        sys.exit(1)
