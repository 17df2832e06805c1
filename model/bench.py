"""Model bench: block simulations at one corner, the error model, and the coherent transient"""

import argparse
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

from model.measure import (HOLD_COLUMNS, MeasurementError, chord_gain, crossings,  # noqa: E402
                           even_bin_floor_dbc, harmonic_dbc, hold_figures, hold_windows, read_wrdata, value_at)
from model.sh_model import (JITTER_S, MECHANISMS, PHASE_LEAD_S, SOURCE_OHM, Blocks, figures,  # noqa: E402
                            vcm_poles)

DECKS = {
    "ron": ROOT / "model/decks/ron.sp",
    "gain": ROOT / "model/decks/gain.sp",
    "tracking": ROOT / "model/decks/tracking.sp",
    "hold": ROOT / "model/decks/hold.sp",
    "noise_sampling": ROOT / "model/decks/noise_sampling.sp",
    "noise_hold": ROOT / "model/decks/noise_hold.sp",
    "tran64": ROOT / "model/decks/tran64.sp",
}
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error"
                   r"|unable to open|no such vector|undefined parameter", re.I | re.M)
RECORD_OPTIONS = re.compile(r"^option\s+reltol=", re.I)
LEAF_INCLUDE = re.compile(r"^\.include\s+cells/(?!sh_top\.sp)\S+\.sp\s*$", re.I)
PROJECT_INCLUDE = re.compile(r"^\.include\s+((?:cells|benches)/\S+\.sp)\s*$", re.I)

# The coherent transient's input bin of 64, and its HD3 must stand this far above the even-bin
# floor of its own record to count.
SIGNAL_BIN = 31
FLOOR_MARGIN_DB = 20.0

# The gain deck and the held levels must agree on the OTA gain at both ends of the swing within
# this, because 1 dB of gain error moves the gain's share of HD3 by 1 dB.
GAIN_TOLERANCE_DB = 1.0

# The model's hold run holds the staircase before this instant and the sampling sequence after it.
STAIRCASE_END_S = 2.5e-6

# The isolated samples lie between the staircase and the sine, which starts at 3.7 us; a zero
# level is one within 1 mV of zero.
SEQUENCE_SINE_S = 3.65e-6
ZERO_LEVEL = 1e-3

# The summing nodes are read this long before P1E falls through half of AVDD, once its switches
# carry no more than the sampling current, and the slope and curvature of the input over this
# half-width.
FREEZE_LEAD_S = 0.3e-9
SLOPE_HALF_WIDTH_S = 2e-9

# The sampling sequence must hold this many periods, and its sine this many with a slope.
SAMPLING_PERIODS = 24
SLOPED_PERIODS = 12

# Largest pole of the VCM recursion that the model accepts, and the largest slope counted as none
VCM_POLE_MAX = 0.95
FLAT_SLOPE = 1e5


class SimulationError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"the sign-off environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_deck(name, source, folder, env, params=None, record_options=None):
    """The deck with the corner's header, the cells' netlist and the bench's parameters in place of its own
    cell includes, and record_options in place of the options of its record, where it switches them."""
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if LEAF_INCLUDE.match(line):
            continue
        match = PROJECT_INCLUDE.match(line)
        if match:
            line = f'.include "{ROOT / match[1]}"'
        elif record_options and RECORD_OPTIONS.match(line):
            line = f"option {record_options}"
        body.append(line.replace("$ROOT", str(ROOT)))
    if record_options and not any(RECORD_OPTIONS.match(line) for line in lines):
        raise SimulationError(f"{source.name} switches no options for its record")
    settings = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{env["SIGNOFF_HEADER"]}"',
                               f'.include "{env["SIGNOFF_NETLIST"]}"', *settings, *body]) + "\n")
    return deck


def simulate(name, env, params=None, record_options=None, folder_name=None):
    """Run one deck in its own folder, and return the folder, the log's text and the CPU time in seconds."""
    folder = Path(env["SIGNOFF_DIR"]) / (folder_name or name)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(name, DECKS[name], folder, env, params, record_options)
    print(f"model: simulate {folder.name}", flush=True)
    with open(folder / "run.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    print(f"model: {folder.name} took {usage.ru_utime:.0f} s of CPU", flush=True)
    found = ERROR.search(log)
    if code != 0 or found:
        reason = found[0].strip() if found else f"exit code {code}"
        raise SimulationError(f"{folder.name} failed ({reason}); see {folder / 'run.log'}")
    return folder, log, usage.ru_utime


def printed(log, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*(?:\w+\.)?{name}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SimulationError(f"the deck printed {name} as {found[-1]!r}, not a finite number")
    return value


def holds_in(time, clock, env):
    """The (edge, end) pair of every whole hold in a record, from its clock."""
    return hold_windows(time, clock, float(env["SIGNOFF_VDDL"]) / 2)


# block simulations

def on_resistance(folder):
    record = read_wrdata(folder / "ron.dat", ["vin", "ron", "vgs"])
    ramp = (record["time"] > 620e-9) & (record["vin"] > 1.0) & (record["vin"] < 2.4)
    if np.count_nonzero(ramp) < 20 or np.any(np.diff(record["vin"][ramp]) <= 0):
        raise MeasurementError("the on-resistance ramp is missing or not rising")
    axis = np.linspace(1.05, 2.35, 53)
    return axis, np.interp(axis, record["vin"][ramp], record["ron"][ramp])


def tracking(folder, ron_axis, ron):
    """The capacitances that the source and the switch charge, against the input, from the fast ramps.

    Each ramp of each side gives Cin = (Vsource - Vin)/(Rs S) and Cs = (Vin - Vap)/(Ron S) at every
    level, with S its signed slope. The P side rises while the N side falls, and then the other way
    round. The four ramps are averaged, which cancels any static offset.
    """
    record = read_wrdata(folder / "tracking.dat", ["source_p", "vin_p", "ap", "source_n", "vin_n", "an"])
    axis = np.linspace(1.05, 2.35, 53)
    found = []
    for side, plate, rises_first in (("p", "ap", True), ("n", "an", False)):
        source_wave, vin_wave = record[f"source_{side}"], record[f"vin_{side}"]
        for (start, stop), rising in (((600e-9, 700e-9), rises_first), ((800e-9, 900e-9), not rises_first)):
            ramp = (record["time"] > start) & (record["time"] < stop) & (source_wave > 1.0) & (source_wave < 2.38)
            vin = vin_wave[ramp]
            name = f"the tracking ramp of the {side.upper()} side from {start * 1e9:.0f} ns"
            if np.count_nonzero(ramp) < 20 or not (np.all(np.diff(vin) > 0) or np.all(np.diff(vin) < 0)):
                raise MeasurementError(f"{name} is missing or not monotonic")
            slope = np.polyfit(record["time"][ramp], source_wave[ramp], 1)[0]
            if (slope > 0) != rising:
                raise MeasurementError(f"{name} does not {'rise' if rising else 'fall'}")
            order = np.argsort(vin)
            source_lag = np.interp(axis, vin[order], (source_wave[ramp] - vin)[order])
            switch_lag = np.interp(axis, vin[order], (vin - record[plate][ramp])[order])
            found.append((source_lag / (SOURCE_OHM * slope), switch_lag / (np.interp(axis, ron_axis, ron) * slope)))
    return axis, np.mean([lag[0] for lag in found], axis=0), np.mean([lag[1] for lag in found], axis=0)


def transfer(folder):
    """The OTA's DC transfer: differential input (the sweep) and output."""
    record = read_wrdata(folder / "gain.dat", ["vod"])
    return record["time"], record["vod"]


def gain_table(vid, vod):
    axis = np.linspace(-1.1, 1.1, 45)
    return axis, chord_gain(vid, vod, axis)


def feedthrough(record, holds):
    """The held output's change per volt of input change after the sampling instant.

    From the holds at a zero level after the staircase: out = c + f (Vin(end) - Vin(edge)), where
    the input steps to the next isolated sample within some of them. Returns f in V/V.
    """
    time = record["time"]
    rows = []
    for edge, end in holds:
        if STAIRCASE_END_S < edge < SEQUENCE_SINE_S and abs(value_at(time, record["vin"], edge)) < ZERO_LEVEL:
            rows.append((value_at(time, record["vin"], end) - value_at(time, record["vin"], edge),
                         value_at(time, record["out"], end)))
    steps = np.array([row[0] for row in rows])
    if np.count_nonzero(np.abs(steps) > 0.5) < 2 or np.count_nonzero(np.abs(steps) < ZERO_LEVEL) < 2:
        raise MeasurementError("the hold record needs two zero-level holds with an input step of 0.5 V or more "
                               "and two without one")
    design = np.column_stack([np.ones(len(steps)), steps])
    found, *_ = np.linalg.lstsq(design, np.array([row[1] for row in rows]), rcond=None)
    return float(found[1])


def held_levels(folder, env):
    """The hold staircase, with every figure of a repeated level averaged over its holds.

    Each level of the staircase is set within the hold before its own sample, so the held output
    there carries the feedthrough of the step, which the pedestal gives back.
    """
    record = read_wrdata(folder / "hold.dat", HOLD_COLUMNS)
    time = record["time"]
    every = holds_in(time, record["clk"], env)
    holds = [hold for hold in every if hold[0] < STAIRCASE_END_S]
    if len(holds) < 12:
        raise MeasurementError(f"the hold record holds {len(holds)} holds, the staircase needs 12 or more")
    result = hold_figures(record, holds, [value_at(time, record["vin"], edge) for edge, _ in holds])
    result["feedthrough"] = feedthrough(record, every)
    for row, (_, end) in zip(result["rows"], holds):
        row["pedestal"] -= result["feedthrough"] * (value_at(time, record["vin"], end) - row["level"])
    groups = {}
    for row in result["rows"]:
        groups.setdefault(round(row["level"], 4), []).append(row)
    levels = sorted(groups)
    result["levels"] = {name: np.array([np.mean([row[name] for row in groups[level]]) for level in levels])
                        for name in ("level", "out", "x", "pedestal")}
    result["x_common"] = float(np.mean([value_at(time, record["x_common"], end) for _, end in holds]))
    return result


def settling_left(levels, beta, vid, vod):
    """Vx/beta + Vout/(A beta) of each level, with A the chord gain of the DC transfer at its output."""
    return (levels["x"] + levels["out"] / chord_gain(vid, vod, levels["out"])) / beta


def gain_between(vid, vod, outputs):
    """Incremental gain of the DC transfer between two output levels."""
    inputs = np.interp(outputs, vod, vid)
    return abs((outputs[0] - outputs[1]) / (inputs[0] - inputs[1]))


def check_gain(hold, vid, vod):
    """Both ends of the swing: the gain deck against the held levels, in dB."""
    found = {}
    for end in ("low", "high"):
        rows = hold["gain_rows"][end]
        held = 20 * math.log10(abs(hold[f"gain_{end}"]))
        deck = 20 * math.log10(gain_between(vid, vod, [row["out"] for row in rows]))
        found[end] = (held, deck)
        if abs(held - deck) > GAIN_TOLERANCE_DB:
            raise MeasurementError(f"the gain deck gives {deck:.2f} dB at the {end} end of the swing and the held "
                                   f"levels {held:.2f} dB, more than {GAIN_TOLERANCE_DB} dB apart")
    return found


def sampling_periods(folder, env):
    """Each hold of the sampling sequence, with the quantities of its sampling phase.

    start is the differential input when the phase starts, previous the held output before it,
    slope and curvature the input's first and second derivatives, and vcm and x the VCM and
    summing-node voltages, all at the instant where the summing-node switches open.
    """
    record = read_wrdata(folder / "sampling.dat", ["clk", "vin", "out", "x", "p1e", "vcm"])
    time = record["time"]
    holds = holds_in(time, record["clk"], env)
    opens = crossings(time, record["p1e"], 0.5, falling=True)
    rows = []
    for (_, previous_end), (edge, _) in zip(holds, holds[1:]):
        if edge < STAIRCASE_END_S:
            continue
        after = opens[(opens > edge - 5e-9) & (opens < edge + 10e-9)]
        if len(after) == 0:
            raise MeasurementError(f"the summing-node switches do not open near the hold edge at {edge:.4g} s")
        freeze = float(after[0]) - FREEZE_LEAD_S
        early, now, late = (value_at(time, record["vin"], freeze + offset * SLOPE_HALF_WIDTH_S) for offset in (-1, 0, 1))
        rows.append({
            "start": value_at(time, record["vin"], edge - PHASE_LEAD_S),
            "previous": value_at(time, record["out"], previous_end),
            "slope": (late - early) / (2 * SLOPE_HALF_WIDTH_S),
            "curvature": (late - 2 * now + early) / SLOPE_HALF_WIDTH_S ** 2,
            "vcm": value_at(time, record["vcm"], freeze),
            "x": value_at(time, record["x"], freeze),
        })
    if len(rows) < SAMPLING_PERIODS:
        raise MeasurementError(f"the sampling sequence holds {len(rows)} periods, the fit needs {SAMPLING_PERIODS}")
    return {name: np.array([row[name] for row in rows]) for name in rows[0]}


def vcm_fit(periods):
    """VCM recursion from one sampling instant to the next, by least squares.

    vcm[n] = c + a1 vcm[n-1] + a2 vcm[n-2] + sum over L^2, p^2, L p of (b0 f[n] + b1 f[n-1]).
    Returns (a1, a2), the 3 x 2 drive and the rms residual.
    """
    vcm, start, previous = periods["vcm"], periods["start"], periods["previous"]
    products = [start * start, previous * previous, start * previous]
    columns = [np.ones(len(vcm) - 2), vcm[1:-1], vcm[:-2]]
    for product in products:
        columns += [product[2:], product[1:-1]]
    design = np.column_stack(columns)
    found, _, rank, _ = np.linalg.lstsq(design, vcm[2:], rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the sampling sequence does not tell the VCM drive terms apart")
    feedback = (float(found[1]), float(found[2]))
    if np.max(np.abs(vcm_poles(feedback))) > VCM_POLE_MAX:
        raise MeasurementError(f"the VCM recursion has a pole at {np.max(np.abs(vcm_poles(feedback))):.3f}, "
                               f"over {VCM_POLE_MAX}")
    residual = float(np.sqrt(np.mean((vcm[2:] - design @ found) ** 2)))
    return feedback, found[3:].reshape(3, 2), residual


def summing_fit(periods):
    """Summing-node voltage at the sampling instant against slope and VCM shift.

    x = c + a S + d S' + k S dVcm over the periods with a slope, dVcm taken from their mean. The
    curvature term S' is the lag of the summing nodes behind the current, which a sine turns
    through every phase. Returns k (s/V), a (s) and the rms residual.
    """
    sloped = np.abs(periods["slope"]) > FLAT_SLOPE
    if np.count_nonzero(sloped) < SLOPED_PERIODS:
        raise MeasurementError(f"the sampling sequence holds {np.count_nonzero(sloped)} periods with a slope, "
                               f"the fit needs {SLOPED_PERIODS}")
    slope = periods["slope"][sloped]
    shift = periods["vcm"][sloped] - periods["vcm"][sloped].mean()
    design = np.column_stack([np.ones(len(slope)), slope, periods["curvature"][sloped], slope * shift])

    # scale the columns alike, because they span fourteen decades
    scale = np.sqrt(np.mean(design ** 2, axis=0))
    if np.any(scale == 0):
        raise MeasurementError("a column of the summing-node fit is zero throughout")
    found, _, rank, _ = np.linalg.lstsq(design / scale, periods["x"][sloped], rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the sampling sequence does not tell slope, curvature and VCM shift apart")
    found = found / scale
    residual = float(np.sqrt(np.mean((periods["x"][sloped] - design @ found) ** 2)))
    return float(found[3]), float(found[1]), residual


def noise(name, log):
    return printed(log, f"{name}_v2")


def held_record(folder, env):
    """The 64 held samples of the coherent transient."""
    record = read_wrdata(folder / "tran64.dat", ["clk", "out"])
    time = record["time"]
    holds = holds_in(time, record["clk"], env)
    if len(holds) < 64:
        raise MeasurementError(f"the coherent transient holds {len(holds)} samples, not 64")
    return np.array([value_at(time, record["out"], end) for _, end in holds[:64]])


def transient_hd3(folder, env, signal_bin=SIGNAL_BIN):
    """HD3 of the coherent transient, and the even-bin floor of the same record."""
    samples = held_record(folder, env)
    return harmonic_dbc(samples, signal_bin, 3), even_bin_floor_dbc(samples, signal_bin)


def fit_residual(axis, values, degree=3):
    fit = np.polynomial.Polynomial.fit(axis, values, degree)
    return float(np.sqrt(np.mean((values - fit(axis)) ** 2)))


def assemble(hold, sampling, folders, logs):
    """The model's blocks at one corner, from the read hold run and sampling fits and the other runs' folders
    and logs."""
    levels = hold["levels"]
    vid, vod = transfer(folders["gain"])
    ron_axis, ron = on_resistance(folders["ron"])
    track_axis, c_input, c_sampling = tracking(folders["tracking"], ron_axis, ron)
    gain_axis, gain = gain_table(vid, vod)
    return Blocks(ron_input=ron_axis, ron_ohm=ron, track_input=track_axis, c_input=c_input, c_sampling=c_sampling,
                  gain_out=gain_axis, gain=gain, pedestal_in=levels["level"], pedestal=levels["pedestal"],
                  settle_in=levels["level"], settle=settling_left(levels, hold["beta"], vid, vod), beta=hold["beta"],
                  noise_sampling=noise("noise_sampling", logs["noise_sampling"]),
                  noise_hold=noise("noise_hold", logs["noise_hold"]), feedthrough=hold["feedthrough"],
                  vcm_feedback=sampling["feedback"], vcm_drive=sampling["drive"], summing_gain=sampling["summing_gain"])


def sampling_blocks(folder, env):
    """The VCM recursion and the summing-node gain from the sampling sequence of the hold run."""
    periods = sampling_periods(folder, env)
    feedback, drive, vcm_residual = vcm_fit(periods)
    summing_gain, summing_delay, x_residual = summing_fit(periods)
    return {"feedback": feedback, "drive": drive, "vcm_residual": vcm_residual, "summing_gain": summing_gain,
            "summing_delay": summing_delay, "x_residual": x_residual}


def run_blocks(env, transients=None, jobs=2):
    """Every block simulation of the model at one corner, and the named transients beside them.

    transients maps a folder name to the input bin of a coherent transient. Returns the read hold
    run, the sampling fits, the blocks and the finished runs by name.
    """
    # run the block simulations, the longest first, a few at a time on one thread each
    # The gain deck takes the summing nodes' common mode from the hold run, and the sampling
    # noise its beta, so both start once the hold run is read.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(simulate, "tran64", env, {"signal_bin": signal_bin}, folder_name=name)
                for name, signal_bin in (transients or {}).items()}
        runs.update({name: pool.submit(simulate, name, env) for name in ("hold", "noise_hold", "ron", "tracking")})
        hold = held_levels(runs["hold"].result()[0], env)
        runs["gain"] = pool.submit(simulate, "gain", env, {"input_cm": hold["x_common"]})
        runs["noise_sampling"] = pool.submit(simulate, "noise_sampling", env, {"hold_beta": hold["beta"]})
        runs = {name: future.result() for name, future in runs.items()}
    sampling = sampling_blocks(runs["hold"][0], env)
    blocks = assemble(hold, sampling, {name: run[0] for name, run in runs.items()},
                      {name: run[1] for name, run in runs.items()})
    return hold, sampling, blocks, runs


def main(transient=True):
    env = environment()
    jobs = int(os.environ.get("MODEL_JOBS", "2"))
    hold, sampling, blocks, runs = run_blocks(env, {"tran64": SIGNAL_BIN} if transient else None, jobs)

    # the model
    ends = check_gain(hold, *transfer(runs["gain"][0]))
    result = figures(blocks)
    levels = hold["levels"]

    # blocks
    print(f"ron_min_ohm = {blocks.ron_ohm.min():.2f}")
    print(f"ron_max_ohm = {blocks.ron_ohm.max():.2f}")
    print(f"a_min_db = {20 * math.log10(blocks.gain.min()):.2f}")
    print(f"x_common_v = {hold['x_common']:.4f}")
    for end, (held, deck) in ends.items():
        print(f"a_{end}_held_db = {held:.2f}")
        print(f"a_{end}_deck_db = {deck:.2f}")
    print(f"beta = {blocks.beta:.4f}")
    print(f"c_input_pf = {np.mean(blocks.c_input) * 1e12:.4f}")
    print(f"c_input_spread_ff = {np.ptp(blocks.c_input) * 1e15:.3f}")
    print(f"c_sampling_pf = {np.mean(blocks.c_sampling) * 1e12:.4f}")
    print(f"c_sampling_spread_ff = {np.ptp(blocks.c_sampling) * 1e15:.3f}")
    print(f"feedthrough_uv_per_v = {blocks.feedthrough * 1e6:.3f}")
    print(f"pedestal_fit_rms_uv = {fit_residual(levels['level'], levels['pedestal']) * 1e6:.3f}")
    print(f"settle_spread_uv = {np.ptp(blocks.settle) * 1e6:.3f}")
    print(f"settle_fit_rms_uv = {fit_residual(levels['level'], blocks.settle) * 1e6:.3f}")
    print(f"noise_sampling_v2 = {blocks.noise_sampling:.4g}")
    print(f"noise_hold_v2 = {blocks.noise_hold:.4g}")
    print(f"summing_gain_ns_per_v = {blocks.summing_gain * 1e9:.4f}")
    print(f"summing_delay_ps = {sampling['summing_delay'] * 1e12:.2f}")
    print(f"summing_fit_rms_uv = {sampling['x_residual'] * 1e6:.3f}")
    print(f"vcm_pole = {np.max(np.abs(vcm_poles(blocks.vcm_feedback))):.3f}")
    print(f"vcm_fit_rms_uv = {sampling['vcm_residual'] * 1e6:.3f}")

    # model
    for mechanism in MECHANISMS:
        print(f"hd3_{mechanism}_dbc = {result[f'hd3_{mechanism}_dbc']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    for jitter, value in result["snr_jitter_db"].items():
        print(f"snr_jitter_{jitter * 1e12:.0f}ps_db = {value:.2f}")
    print(f"snr_jitter_assumed_ps = {JITTER_S * 1e12:.1f}")
    print(f"jitter_max_ps = {result['jitter_max_s'] * 1e12:.2f}")
    print(f"snr_db = {result['snr_db']:.2f}")
    print(f"hd3_model_dbc = {result['hd3_model_dbc']:.2f}")

    # transient
    if not transient:
        return
    hd3_tran, floor = transient_hd3(runs["tran64"][0], env)
    print(f"hd3_tran_dbc = {hd3_tran:.2f}")
    print(f"hd3_tran_floor_dbc = {floor:.2f}")
    above = hd3_tran - floor
    if above >= FLOOR_MARGIN_DB:
        print(f"hd3_agree_db = {abs(result['hd3_model_dbc'] - hd3_tran):.2f}")
    else:
        print(f"model: the agreement is not measured, because the transient's HD3 stands {above:.1f} dB over "
              f"its floor and needs {FLOOR_MARGIN_DB:.0f} dB")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__ + ", in the sign-off environment")
    parser.add_argument("--no-transient", action="store_true", help="leave out the coherent transient")
    arguments = parser.parse_args()
    try:
        main(transient=not arguments.no_transient)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
