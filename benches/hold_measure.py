"""Held error, settling and pedestal of the hold staircase"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import (HOLD_COLUMNS, MeasurementError, crossings, hold_figures, hold_timing,  # noqa: E402
                           read_wrdata, value_at)

# The input pair carries 200 uA a side at 1.9 mS, about 0.21 V of overdrive, so its whole tail
# moves to one side at sqrt(2) times that.
PAIR_STEERING_V = 0.3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic_supply = float(os.environ["SIGNOFF_VDDL"])

    # read the record and find every hold edge whose hold it contains
    record = read_wrdata(folder / "hold.dat", HOLD_COLUMNS)
    time = record["time"]
    edges = [edge for edge in crossings(time, record["clk"], logic_supply / 2, falling=True)
             if edge + 49e-9 <= time[-1]]
    if len(edges) < 12:
        raise MeasurementError(f"the record holds {len(edges)} holds, the staircase needs 12 or more")
    levels = [value_at(time, record["vin"], edge) for edge in edges]

    # judge the staircase
    result = hold_figures(record, edges, levels)
    print(f"{'edge_ns':>9} {'level_v':>8} {'held_mv':>8} {'settle_mv':>9} {'pedestal_mv':>11} {'beta':>6}")
    for row in result["rows"]:
        print(f"{row['edge'] * 1e9:9.1f} {row['level']:8.4f} {row['held_err'] * 1e3:8.3f} "
              f"{row['settle_err'] * 1e3:9.4f} {row['pedestal'] * 1e3:11.4f} {row['beta']:6.4f}")
    # flip delay and slewing, with P2 recorded as a fraction of AVDD
    timing = hold_timing(record, edges, 0.5, PAIR_STEERING_V)
    print(f"{'edge_ns':>9} {'p2_delay_ns':>11} {'slewing_ns':>10}")
    for row in timing["rows"]:
        print(f"{row['edge'] * 1e9:9.1f} {row['p2_delay'] * 1e9:11.3f} {row['slewing'] * 1e9:10.3f}")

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


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"hold_measure: {error}", file=sys.stderr)
        sys.exit(1)
