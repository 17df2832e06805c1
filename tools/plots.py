"""Draw the datasheet's plots from the folders of the last sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench  # noqa: E402
from model.measure import HOLD_COLUMNS, hold_figures, hold_windows, read_wrdata, spectrum, value_at  # noqa: E402
from model.sh_model import held_samples  # noqa: E402

RUN = ROOT / "build" / "signoff" / "jewelholdfront" / "spec"
DOC = ROOT / "doc"
CORNERS = {"typical": 1.2, "slow_cold": 1.08, "slow_hot": 1.08, "fast_hot": 1.32}


def staircase():
    folder = RUN / "hold" / "typical"
    record = read_wrdata(folder / "hold.dat", HOLD_COLUMNS)
    time = record["time"]
    holds = hold_windows(time, record["clk"], 0.6)
    result = hold_figures(record, holds, [value_at(time, record["vin"], edge) for edge, _ in holds])
    rows = sorted(result["rows"], key=lambda row: row["level"])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot([row["level"] for row in rows], [row["held_err"] * 1e3 for row in rows], "o-", label="held error")
    axis.plot([row["level"] for row in rows], [row["pedestal"] * 1e3 for row in rows], "s-", label="pedestal")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("mV")
    axis.set_title("Hold staircase, typical")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "hold_staircase.png", dpi=90)
    print("plots: wrote doc/hold_staircase.png")


def model_blocks(folder, vddl):
    env = {"SIGNOFF_VDDL": str(vddl)}
    hold = bench.held_levels(folder / "hold", env)
    names = ["gain", "ron", "tracking", "noise_sampling", "noise_hold"]
    return bench.assemble(hold, bench.sampling_blocks(folder / "hold", env), {name: folder / name for name in names},
                          {name: (folder / name / "run.log").read_text() for name in names})


def model_spectrum():
    blocks = model_blocks(RUN / "model" / "typical", CORNERS["typical"])
    held = held_samples(blocks, 4096, 2047)
    power = spectrum(held, 2047)
    relative = 10 * np.log10(np.maximum(power / power[2047], 1e-20))
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(np.arange(len(power)) / 4096 * 10, relative, lw=0.6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title("Model output, 4.998 MHz, 2 Vpp, typical")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_spectrum.png", dpi=90)
    print("plots: wrote doc/model_spectrum.png")


def on_resistance():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        ron_axis, ron = bench.on_resistance(RUN / "model" / corner / "ron")
        axis.plot(ron_axis, ron, label=corner)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("on-resistance (ohm)")
    axis.set_title("Bootstrapped input switch")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "on_resistance.png", dpi=90)
    print("plots: wrote doc/on_resistance.png")


if __name__ == "__main__":
    argparse.ArgumentParser(description=__doc__).parse_args()
    staircase()
    model_spectrum()
    on_resistance()
