"""Measurements on simulated records"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# ngspice records

# columns of the hold staircase record, each a differential wave but P2 and the summing nodes' common mode
HOLD_COLUMNS = ["clk", "vin", "out", "x", "ap", "p2", "x_common"]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array}, with 'time' first.

    wrdata writes a time column before every vector. Each of those must agree
    with the first, and every line must hold the same count of numbers.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    width = 2 * len(names)
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        table = np.array([[float(word) for word in row] for row in rows if len(row) == width])
    except ValueError:
        raise MeasurementError(f"{path} holds a line that is not numbers") from None
    if len(table) != len(rows):
        raise MeasurementError(f"{path} has lines with other than {width} columns")
    times = table[:, 0::2]
    if not np.allclose(times, times[:, :1], rtol=0, atol=1e-15):
        raise MeasurementError(f"{path} has columns on different time points")
    if np.any(np.diff(times[:, 0]) <= 0):
        raise MeasurementError(f"{path} has time that does not increase")
    record = {"time": times[:, 0]}
    record.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    return record


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, as {name: array}.

    Node voltages are named without v( ), and the scale comes first as 'time', which
    must increase. The header must give as many names as variables, and the data must
    hold exactly its points, all finite.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is no binary raw file")
    fields, names = {}, []
    for line in data[:marker].decode("ascii", "replace").splitlines():
        if line.startswith("\t"):
            words = line.split("\t")
            if len(words) < 4:
                raise MeasurementError(f"{path} has a garbled variable line: {line.strip()}")
            names.append(words[2].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasurementError(f"{path} holds flags {fields.get('Flags')!r}, not one real analysis")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} gives no count of variables and points") from None
    if count != len(names) or count < 2 or points < 2:
        raise MeasurementError(f"{path} names {len(names)} of {count} variables over {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasurementError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    table = np.frombuffer(body, "<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if names[0] != "time" or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path} has no increasing time as its scale")
    record = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        record[name] = table[:, index].copy()
    return record


def value_at(time, wave, instant):
    """Linear interpolation of wave at instant, which must lie inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(instant, time, wave))


def crossings(time, wave, level, falling):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# spectra

def aliased_bin(harmonic, signal_bin, points):
    folded = (harmonic * signal_bin) % points
    return min(folded, points - folded)


def spectrum(samples, signal_bin):
    """Power in each bin of a coherent record (no window), one-sided, in V2 of sine power.

    The record must hold a whole number of input periods, with signal_bin and the
    record length coprime, so that every harmonic falls in a bin of its own.
    """
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 8 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a spectrum needs at least 8 finite samples")
    if math.gcd(signal_bin, points) != 1 or not 0 < signal_bin < points / 2:
        raise MeasurementError(f"bin {signal_bin} is not coherent in {points} points")
    amplitude = np.abs(np.fft.rfft(samples)) / points
    power = 2 * amplitude ** 2
    power[0] = amplitude[0] ** 2
    if points % 2 == 0:
        power[-1] = amplitude[-1] ** 2
    return power


def harmonic_dbc(samples, signal_bin, harmonic):
    power = spectrum(samples, signal_bin)
    points = len(samples)
    found = power[aliased_bin(harmonic, signal_bin, points)]
    return 10 * math.log10(found / power[signal_bin]) if found > 0 else -math.inf


def even_bin_floor_dbc(samples, signal_bin):
    """Mean power of the even bins 2 to N/2 against the signal.

    A differential circuit that is a mirror image of itself, sampled at an odd bin, gives
    x[n + N/2] = -x[n], which leaves every even bin empty. What lands there is numerical
    error or asymmetry, the floor of the record.
    """
    power = spectrum(samples, signal_bin)
    points = len(samples)
    if points % 2 or signal_bin % 2 == 0:
        raise MeasurementError(f"an even-bin floor needs an odd bin in an even count of points, not {signal_bin} of {points}")
    return 10 * math.log10(np.mean(power[2:points // 2 + 1:2]) / power[signal_bin])


def sfdr_db(samples, signal_bin):
    """Signal power over the largest other bin, DC excluded."""
    power = spectrum(samples, signal_bin)
    spurs = np.delete(power, [0, signal_bin])
    largest = spurs.max()
    if largest <= 0:
        raise MeasurementError("the record has no spur at all, so its SFDR is not defined")
    return 10 * math.log10(power[signal_bin] / largest)


def signal_power(samples, signal_bin):
    return float(spectrum(samples, signal_bin)[signal_bin])


# held samples

def hold_windows(time, clock, threshold, guard=1e-9):
    """Start and end of every hold in a clock record.

    A hold starts at a falling edge of CLK and ends guard before the next rising edge,
    so it follows the clock's own duty cycle. A falling edge with no rising edge after it
    in the record is an unfinished hold and is left out.
    """
    falls = crossings(time, clock, threshold, falling=True)
    rises = crossings(time, clock, threshold, falling=False)
    holds = []
    for edge in falls:
        later = rises[rises > edge]
        if len(later):
            end = float(later[0]) - guard
            if end <= edge:
                raise MeasurementError(f"the hold at {edge:.4g} s is shorter than its {guard:.3g} s guard")
            holds.append((float(edge), end))
    return holds


def hold_figures(record, holds, levels, settle_at=40e-9):
    """Held error, settling error and pedestal of a staircase, all differential.

    record holds time, out (Vout), x (summing nodes) and ap (flip-side plates),
    each as differential waves, and holds the (edge, end) pair of each hold, with
    the edge at falling CLK on the pin and levels[k] its sample.
    beta comes from charge conservation on the floating
    summing nodes within each hold, dVx = beta dVap, taken between the end of the
    hold and the instant where the plate lies farthest from its final value (just
    after the flip switch shares its charge with the reset output).
    """
    if len(holds) != len(levels):
        raise MeasurementError(f"{len(holds)} holds for {len(levels)} levels")
    time = record["time"]
    rows = []
    for (edge, end), level in zip(holds, levels):
        if not 0 < settle_at < end - edge:
            raise MeasurementError(f"the settling instant lies beyond the end of the hold at {edge:.4g} s")
        out_final = value_at(time, record["out"], end)
        out_settle = value_at(time, record["out"], edge + settle_at)
        x_final = value_at(time, record["x"], end)
        ap_final = value_at(time, record["ap"], end)
        window = np.nonzero((time >= edge) & (time <= end))[0]
        if len(window) < 10:
            raise MeasurementError(f"the hold at {edge:.4g} s has only {len(window)} points")
        farthest = window[np.argmax(np.abs(record["ap"][window] - ap_final))]
        moved_x = x_final - record["x"][farthest]
        moved_ap = ap_final - record["ap"][farthest]
        if abs(moved_ap) < 1e-3:
            raise MeasurementError(f"the flip plate moved only {moved_ap * 1e3:.3g} mV in the hold at {edge:.4g} s")
        beta = moved_x / moved_ap
        if not 0.3 < beta <= 1.0:
            raise MeasurementError(f"beta of {beta:.3g} in the hold at {edge:.4g} s is not physical")
        rows.append({
            "edge": edge, "level": level, "out": out_final, "x": x_final, "beta": beta,
            "held_err": out_final - level,
            "settle_err": out_settle - out_final,
        })
    beta = float(np.mean([row["beta"] for row in rows]))
    for row in rows:
        row["pedestal"] = row["out"] - row["level"] - row["x"] / beta
    pedestals = [row["pedestal"] for row in rows]
    ordered = sorted(rows, key=lambda row: row["level"])
    distinct = {round(row["level"], 6): row for row in reversed(rows)}.values()
    low = (ordered[0], next_level(ordered[0], ordered[1:]))
    high = (ordered[-1], next_level(ordered[-1], ordered[-2::-1]))
    return {
        "offset": float(np.mean([row["held_err"] for row in distinct])),
        "gain_low": incremental_gain(*low),
        "gain_high": incremental_gain(*high),
        "gain_rows": {"low": low, "high": high},
        "rows": rows,
        "beta": beta,
        "held_err": max(abs(row["held_err"]) for row in rows),
        "settle_err": max(abs(row["settle_err"]) for row in rows),
        "ped_var": max(pedestals) - min(pedestals),
        "ped_mean": float(np.mean(pedestals)),
    }


def hold_timing(record, holds, phase_level, steering):
    """Flip-switch delay and slewing time of each hold.

    record holds time, p2 (the flip phase, single-ended) and x (summing nodes,
    differential), and holds the (edge, end) pair of each hold. P2 closes where it first rises through phase_level after the hold
    edge. The OTA slews while its differential input is at or above steering, the
    input that steers its whole tail to one side, and slewing ends where |x| last
    falls through steering before the end of the hold.
    """
    time = record["time"]
    rises = crossings(time, record["p2"], phase_level, falling=False)
    rows = []
    for edge, end in holds:
        after = rises[(rises > edge) & (rises < end)]
        if len(after) == 0:
            raise MeasurementError(f"P2 never rises through {phase_level:.3g} V in the hold at {edge:.4g} s")
        closed = float(after[0])
        inside = (time >= closed) & (time <= end)
        drops = crossings(time[inside], np.abs(record["x"][inside]), steering, falling=True)
        slewing_end = float(drops[-1]) if len(drops) else closed
        if abs(record["x"][inside][-1]) >= steering:
            raise MeasurementError(f"the OTA still slews at the end of the hold at {edge:.4g} s")
        rows.append({"edge": edge, "p2_delay": closed - edge, "slewing": slewing_end - closed})
    return {
        "rows": rows,
        "p2_delay": max(row["p2_delay"] for row in rows),
        "slewing": max(row["slewing"] for row in rows),
    }


def next_level(end, others):
    """The first of others whose level differs from the end's by 10 mV or more."""
    for row in others:
        if abs(row["level"] - end["level"]) >= 10e-3:
            return row
    raise MeasurementError("the staircase has no second level near its end")


def incremental_gain(end, neighbour):
    """OTA gain between two held levels, A = -dVout/dVx, free of the offset."""
    moved_x = end["x"] - neighbour["x"]
    if moved_x == 0:
        raise MeasurementError("the summing nodes did not move between two levels")
    return -(end["out"] - neighbour["out"]) / moved_x


def chord_gain(vid, vod, outputs):
    """Large-signal gain Vod / (Vid - Vos) of a DC transfer at each requested output level.

    The closed loop settles where Vx = -Vout / A with A this chord gain, not the slope.
    Vos is the input where the output crosses zero. At zero output the chord is the slope.
    """
    vid, vod = np.asarray(vid, dtype=float), np.asarray(vod, dtype=float)
    if len(vid) < 5 or np.any(np.diff(vod) <= 0) or np.any(np.diff(vid) <= 0):
        raise MeasurementError("the transfer must rise with its input at five points or more")
    outputs = np.asarray(outputs, dtype=float)
    if outputs.min() < vod[0] or outputs.max() > vod[-1] or not vod[0] < 0 < vod[-1]:
        raise MeasurementError("the transfer does not cover the output levels and zero")
    offset = np.interp(0.0, vod, vid)
    inputs = np.interp(outputs, vod, vid)
    slope = np.interp(0.0, vod, np.gradient(vod, vid))
    moved = inputs - offset
    small = np.abs(outputs) < 1e-6
    return np.where(small, slope, outputs / np.where(small, 1.0, moved))


# device stress

def device_stress(record, devices, pmos=()):
    """Largest voltage between the terminals of each device over a record.

    devices maps a device name to the (drain, gate, source, bulk) names of its nodes in
    record, with "0" for ground, and pmos names the p-channel ones. Each device gets the
    largest |VGS|, |VGD|, |VDS|, |VGB|, junction voltage (the larger of |VDB| and |VSB|)
    and forward bias of its drain or source junction.
    """
    if not devices:
        raise MeasurementError("no device to judge")
    unknown = set(pmos) - set(devices)
    if unknown:
        raise MeasurementError(f"p-channel devices not in the list: {sorted(unknown)}")

    def wave(node):
        if node == "0":
            return np.zeros_like(record["time"])
        if node not in record:
            raise MeasurementError(f"the record has no node {node}")
        return record[node]

    result = {}
    for name, (drain, gate, source, bulk) in devices.items():
        d, g, s, b = (wave(node) for node in (drain, gate, source, bulk))
        sign = 1.0 if name in pmos else -1.0
        result[name] = {
            "vgs": float(np.max(np.abs(g - s))),
            "vgd": float(np.max(np.abs(g - d))),
            "vds": float(np.max(np.abs(d - s))),
            "vgb": float(np.max(np.abs(g - b))),
            "junction": float(max(np.max(np.abs(d - b)), np.max(np.abs(s - b)))),
            "forward": float(max(np.max(sign * (d - b)), np.max(sign * (s - b)))),
        }
    return result


def worst_device(stress, keys=("vgs", "vgd", "vds")):
    """Name and value of the largest of keys over every device of a device_stress result."""
    if not stress:
        raise MeasurementError("no device to judge")
    name = max(stress, key=lambda device: max(stress[device][key] for key in keys))
    return name, max(stress[name][key] for key in keys)
