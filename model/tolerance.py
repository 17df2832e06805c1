"""Coherent transient against the tolerance of its record"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import SIGNAL_BIN, SimulationError, environment, held_record, simulate  # noqa: E402
from model.measure import MeasurementError, aliased_bin, even_bin_floor_dbc, harmonic_dbc, spectrum  # noqa: E402

# record tolerances, the tightest one that completes the reference; vntol, abstol and chgtol scale with reltol
RELTOLS = [1e-4, 1e-5, 1e-6]


def options(reltol):
    return f"reltol={reltol:g} vntol={reltol * 1e-2:g} abstol={reltol * 1e-8:g} chgtol={reltol * 1e-10:g}"


def error_dbc(samples, reference, signal_bin=SIGNAL_BIN, harmonic=3):
    """Power of samples - reference in the harmonic's bin, against the reference's signal."""
    difference = spectrum(np.asarray(samples) - np.asarray(reference), signal_bin)
    power = spectrum(reference, signal_bin)
    found = difference[aliased_bin(harmonic, signal_bin, len(reference))]
    return 10 * math.log10(found / power[signal_bin]) if found > 0 else -math.inf


def main():
    env = environment()

    # run every tolerance side by side, one thread each, and keep the runs that complete
    def one(reltol):
        try:
            folder, _, cpu = simulate("tran64", env, {"signal_bin": SIGNAL_BIN}, record_options=options(reltol),
                                      folder_name=f"tran64_{reltol:g}")
            return held_record(folder, env), cpu
        except (SimulationError, MeasurementError) as error:
            print(f"tolerance: {error}", flush=True)
            return None

    with ThreadPoolExecutor(max_workers=len(RELTOLS)) as pool:
        runs = {reltol: run for reltol, run in zip(RELTOLS, pool.map(one, RELTOLS)) if run}
    if len(runs) < 2:
        raise SimulationError("fewer than two tolerances completed, so there is nothing to compare")

    # compare each with the tightest that completed
    tightest = min(runs)
    print(f"reference_reltol = {tightest:g}")
    for reltol, (samples, cpu) in runs.items():
        tag = f"{reltol:.0e}".replace("-0", "_")
        print(f"hd3_{tag}_dbc = {harmonic_dbc(samples, SIGNAL_BIN, 3):.2f}")
        print(f"floor_{tag}_dbc = {even_bin_floor_dbc(samples, SIGNAL_BIN):.2f}")
        if reltol != tightest:
            print(f"error_{tag}_dbc = {error_dbc(samples, runs[tightest][0]):.2f}")
        print(f"cpu_{tag}_s = {cpu:.0f}")
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "samples.txt", np.array([runs[reltol][0] for reltol in sorted(runs)]).T,
               header=" ".join(f"{reltol:g}" for reltol in sorted(runs)))
    if len(runs) < len(RELTOLS):
        raise SimulationError(f"{len(RELTOLS) - len(runs)} of {len(RELTOLS)} tolerances did not complete")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__ + ", in the sign-off environment").parse_args()
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"tolerance: {error}", file=sys.stderr)
        sys.exit(1)
