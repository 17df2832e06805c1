"""Model bench: block simulations at one corner, the error model, and the coherent transient"""

import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import (MeasurementError, chord_gain, crossings, harmonic_dbc,  # noqa: E402
                           hold_figures, read_wrdata, value_at)
from model.sh_model import Blocks, figures  # noqa: E402

DECKS = {
    "ron": ROOT / "model/decks/ron.sp",
    "gain": ROOT / "model/decks/gain.sp",
    "capacitance": ROOT / "model/decks/capacitance.sp",
    "hold": ROOT / "benches/hold.sp",
    "noise_sampling": ROOT / "model/decks/noise_sampling.sp",
    "noise_hold": ROOT / "model/decks/noise_hold.sp",
    "tran64": ROOT / "model/decks/tran64.sp",
}
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error"
                   r"|unable to open|no such vector|undefined parameter", re.I | re.M)
LEAF_INCLUDE = re.compile(r"^\.include\s+cells/(?!sh_top\.sp)\S+\.sp\s*$", re.I)
PROJECT_INCLUDE = re.compile(r"^\.include\s+((?:cells|benches)/\S+\.sp)\s*$", re.I)


class SimulationError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"the sign-off environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_deck(name, source, folder, env):
    """The deck with the corner's header and the netlist of the cells in place of its own cell includes."""
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if LEAF_INCLUDE.match(line):
            continue
        match = PROJECT_INCLUDE.match(line)
        body.append(f'.include "{ROOT / match[1]}"' if match else line.replace("$ROOT", str(ROOT)))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{env["SIGNOFF_HEADER"]}"',
                               f'.include "{env["SIGNOFF_NETLIST"]}"', *body]) + "\n")
    return deck


def simulate(name, env):
    """Run one deck in its own folder, and return the folder and the log's text."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(name, DECKS[name], folder, env)
    print(f"model: simulate {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name} failed ({reason}); see {folder / 'run.log'}")
    return folder, log


def printed(log, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    return float(found[-1])


# block simulations

def on_resistance(folder):
    record = read_wrdata(folder / "ron.dat", ["vin", "ron", "vgs"])
    ramp = (record["time"] > 620e-9) & (record["vin"] > 1.0) & (record["vin"] < 2.4)
    if np.count_nonzero(ramp) < 20 or np.any(np.diff(record["vin"][ramp]) <= 0):
        raise MeasurementError("the on-resistance ramp is missing or not rising")
    axis = np.linspace(1.05, 2.35, 53)
    return axis, np.interp(axis, record["vin"][ramp], record["ron"][ramp])


def gain(folder):
    record = read_wrdata(folder / "gain.dat", ["vod"])
    axis = np.linspace(-1.1, 1.1, 45)
    return axis, chord_gain(record["time"], record["vod"], axis)


def sampling_capacitance(log):
    return printed(log, "cs_farad")


def pedestal(folder, env):
    record = read_wrdata(folder / "hold.dat", ["clk", "vin", "out", "x", "ap", "p2"])
    time = record["time"]
    threshold = float(env["SIGNOFF_VDDL"]) / 2
    edges = [edge for edge in crossings(time, record["clk"], threshold, falling=True) if edge + 49e-9 <= time[-1]]
    levels = [value_at(time, record["vin"], edge) for edge in edges]
    result = hold_figures(record, edges, levels)
    table = {}
    for row in result["rows"]:
        table.setdefault(round(row["level"], 4), row["pedestal"])
    axis = np.array(sorted(table))
    return axis, np.array([table[level] for level in axis]), result["beta"]


def noise(name, log):
    return printed(log, f"{name}_v2")


def transient_hd3(folder, env):
    record = read_wrdata(folder / "tran64.dat", ["clk", "out"])
    time = record["time"]
    threshold = float(env["SIGNOFF_VDDL"]) / 2
    edges = [edge for edge in crossings(time, record["clk"], threshold, falling=True) if edge + 49e-9 <= time[-1]]
    if len(edges) < 64:
        raise MeasurementError(f"the coherent transient holds {len(edges)} samples, not 64")
    samples = [value_at(time, record["out"], edge + 49e-9) for edge in edges[:64]]
    return harmonic_dbc(samples, 31, 3)


def main():
    env = environment()

    # run the block simulations, the longest first, a few at a time on one thread each
    order = ["tran64", "hold", "noise_hold", "noise_sampling", "ron", "gain", "capacitance"]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MODEL_JOBS", "3"))) as pool:
        runs = dict(zip(order, pool.map(lambda name: simulate(name, env), order)))

    ron_axis, ron = on_resistance(runs["ron"][0])
    gain_axis, gain_table = gain(runs["gain"][0])
    pedestal_axis, pedestal_table, beta = pedestal(runs["hold"][0], env)
    blocks = Blocks(ron_input=ron_axis, ron_ohm=ron, gain_out=gain_axis, gain=gain_table,
                    pedestal_in=pedestal_axis, pedestal=pedestal_table, beta=beta,
                    cs=sampling_capacitance(runs["capacitance"][1]),
                    noise_sampling=noise("noise_sampling", runs["noise_sampling"][1]),
                    noise_hold=noise("noise_hold", runs["noise_hold"][1]))
    result = figures(blocks)
    hd3_tran = transient_hd3(runs["tran64"][0], env)

    print(f"ron_min_ohm = {ron.min():.2f}")
    print(f"ron_max_ohm = {ron.max():.2f}")
    print(f"a_min_db = {20 * math.log10(gain_table.min()):.2f}")
    print(f"beta = {beta:.4f}")
    print(f"cs_pf = {blocks.cs * 1e12:.4f}")
    print(f"noise_sampling_v2 = {blocks.noise_sampling:.4g}")
    print(f"noise_hold_v2 = {blocks.noise_hold:.4g}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"snr_db = {result['snr_db']:.2f}")
    print(f"hd3_model_dbc = {result['hd3_model_dbc']:.2f}")
    print(f"hd3_tran_dbc = {hd3_tran:.2f}")
    print(f"hd3_agree_db = {abs(result['hd3_model_dbc'] - hd3_tran):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
