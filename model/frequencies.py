"""Model against the coherent transient at several input frequencies"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import FLOOR_MARGIN_DB, SimulationError, environment, run_blocks, transient_hd3  # noqa: E402
from model.measure import MeasurementError, harmonic_dbc  # noqa: E402
from model.sh_model import alone, held_samples  # noqa: E402

# input bins of 64, from low frequency to the sign-off point near Nyquist
BINS = (7, 15, 23, 27, 31)


def main():
    env = environment()
    jobs = int(os.environ.get("MODEL_JOBS", "3"))
    _, _, blocks, runs = run_blocks(env, {f"tran64_bin{signal_bin}": signal_bin for signal_bin in BINS}, jobs)

    # compare each bin, where the transient stands clear of its floor
    missing = []
    for signal_bin in BINS:
        model = harmonic_dbc(held_samples(blocks, 64, signal_bin), signal_bin, 3)
        sampling = harmonic_dbc(held_samples(alone(blocks, "sampling"), 64, signal_bin), signal_bin, 3)
        tran, floor = transient_hd3(runs[f"tran64_bin{signal_bin}"][0], env, signal_bin)
        print(f"hd3_model_bin{signal_bin}_dbc = {model:.2f}")
        print(f"hd3_sampling_bin{signal_bin}_dbc = {sampling:.2f}")
        print(f"hd3_tran_bin{signal_bin}_dbc = {tran:.2f}")
        print(f"hd3_floor_bin{signal_bin}_dbc = {floor:.2f}")
        print(f"cpu_bin{signal_bin}_s = {runs[f'tran64_bin{signal_bin}'][2]:.0f}")
        if tran - floor >= FLOOR_MARGIN_DB:
            print(f"hd3_agree_bin{signal_bin}_db = {abs(model - tran):.2f}")
        else:
            missing.append(signal_bin)
            print(f"frequencies: bin {signal_bin} is not compared, because the transient's HD3 stands "
                  f"{tran - floor:.1f} dB over its floor and needs {FLOOR_MARGIN_DB:.0f} dB")
    if missing:
        raise MeasurementError(f"{len(missing)} of {len(BINS)} bins stand too close to their floor")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__ + ", in the sign-off environment").parse_args()
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"frequencies: {error}", file=sys.stderr)
        sys.exit(1)
