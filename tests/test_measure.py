"""Tests of the measurement code"""

import math

import numpy as np
import pytest

from model.measure import (MeasurementError, chord_gain, crossings, device_stress, even_bin_floor_dbc, harmonic_dbc,
                           hold_figures, hold_timing, hold_windows, read_raw, read_wrdata, sfdr_db, signal_power,
                           spectrum, value_at, worst_device)


def tone(points, signal_bin, harmonics=()):
    phase = 2 * np.pi * signal_bin * np.arange(points) / points
    wave = np.sin(phase)
    for order, amplitude in harmonics:
        wave += amplitude * np.sin(order * phase + 0.3)
    return wave


# spectra

def test_sine_power_is_half_the_square_of_its_amplitude():
    assert signal_power(2 * tone(64, 31), 31) == pytest.approx(2.0, rel=1e-9)


def test_third_harmonic_read_where_it_aliases():
    samples = tone(64, 31, [(3, 1e-3)])
    assert harmonic_dbc(samples, 31, 3) == pytest.approx(-60.0, abs=1e-6)
    assert harmonic_dbc(samples, 31, 2) < -250


def test_sfdr_takes_the_largest_spur_in_either_order():
    first = tone(4096, 2047, [(3, 1e-3), (5, 1e-4)])
    second = tone(4096, 2047, [(3, 1e-4), (5, 1e-3)])
    assert sfdr_db(first, 2047) == pytest.approx(60.0, abs=1e-6)
    assert sfdr_db(second, 2047) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_sees_a_factor_of_two():
    assert sfdr_db(tone(4096, 2047, [(3, 2e-3)]), 2047) == pytest.approx(60 - 20 * math.log10(2), abs=1e-6)


def test_even_bin_floor_averages_the_even_bins_alone():
    # a second harmonic of 1e-3 puts -60 dBc into bin 2, one of the 16 even bins of 64 points
    assert even_bin_floor_dbc(tone(64, 31, [(2, 1e-3)]), 31) == pytest.approx(-60 - 10 * math.log10(16), abs=1e-6)
    assert even_bin_floor_dbc(tone(64, 31, [(3, 1e-3)]), 31) < -250


def test_even_bin_floor_needs_an_odd_bin():
    with pytest.raises(MeasurementError):
        even_bin_floor_dbc(tone(64, 31)[:63], 31)
    with pytest.raises(MeasurementError):
        even_bin_floor_dbc(tone(128, 30), 30)


def test_spectrum_refuses_incoherent_or_broken_records():
    with pytest.raises(MeasurementError):
        spectrum(tone(64, 32), 32)
    broken = tone(64, 31)
    broken[5] = math.nan
    with pytest.raises(MeasurementError):
        spectrum(broken, 31)
    with pytest.raises(MeasurementError):
        spectrum([1.0, 2.0], 1)


# waveform helpers

def test_crossings_tell_falling_from_rising_edges():
    time = np.linspace(0, 200e-9, 2001)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 10e6 * time + 1e-3))
    falling = crossings(time, clock, 0.6, falling=True)
    rising = crossings(time, clock, 0.6, falling=False)
    assert falling[0] == pytest.approx(50e-9, abs=0.2e-9)
    assert rising[0] == pytest.approx(100e-9, abs=0.2e-9)


def test_value_outside_the_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        value_at(time, time, 1.5)


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    record = read_wrdata(path, ["a", "b"])
    assert list(record["b"]) == [2.0, 4.0]


@pytest.mark.parametrize("text", ["", " 0 1 0\n", " 0 1 0 x\n", " 0 1 0 2\n 0 3 0 4\n", " 0 1 0 2\n 1 3 2 4\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat", ["a"])


def raw_file(path, names, table, flags="real", points=None):
    """Write a binary raw file as ngspice's write command does."""
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())
    return path


def test_raw_reads_vectors_by_node_name(tmp_path):
    table = [[0.0, 1.0, -2.0], [1e-9, 3.0, -4.0], [2e-9, 5.0, -6.0]]
    record = read_raw(raw_file(tmp_path / "a.raw", ["time", "v(xdut.calb)", "i(vavdd)"], table))
    assert list(record["time"]) == [0.0, 1e-9, 2e-9]
    assert list(record["xdut.calb"]) == [1.0, 3.0, 5.0]
    assert list(record["i(vavdd)"]) == [-2.0, -4.0, -6.0]


@pytest.mark.parametrize("case", ["complex", "truncated", "long", "names", "time", "nan"])
def test_raw_refuses_garbled_files(tmp_path, case):
    names, table = ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    flags, points = "real", None
    if case == "complex":
        flags = "complex"
    elif case == "truncated":
        points = 4
    elif case == "long":
        points = 2
    elif case == "names":
        names = ["time", "v(a)", "v(b)"]
    elif case == "time":
        table[2][0] = 1e-9
    elif case == "nan":
        table[1][1] = float("nan")
    path = raw_file(tmp_path / "a.raw", names, table, flags, points)
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_raw_refuses_a_missing_or_text_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0\n")
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "text.raw")


# held samples

def staircase(levels, gain=2000.0, cp_over_cs=0.25, charge=lambda level: 0.0, settle=lambda level: 0.0,
              hold=50e-9):
    """A synthetic hold record that obeys charge conservation on the summing nodes.

    CLK falls through 0.6 V at each edge and rises through it hold later, with 1 ns
    ramps. Outside the holds the output is reset to zero. Returns the record, the
    (edge, end) pair of every hold, with the end 1 ns before CLK rises, and beta.
    """
    beta = 1 / (1 + cp_over_cs)
    period = 100e-9
    time = np.arange(0, period * len(levels) + period, 0.5e-9)
    out = np.zeros_like(time)
    x = np.zeros_like(time)
    ap = np.zeros_like(time)
    clock = np.full_like(time, 1.2)
    holds = []
    for index, level in enumerate(levels):
        edge = index * period + 50e-9
        holds.append((edge, edge + hold - 1e-9))
        outside = np.maximum(edge - time, time - edge - hold)
        clock = np.minimum(clock, np.clip(0.6 + 1.2 * outside / 1e-9, 0.0, 1.2))

        # reset output, flip at 3 ns, then Vout (1 + 1/(A beta)) = Vin + ped
        # and Vx = beta (Vap - Vin - ped) by charge conservation
        final = (level + charge(level)) / (1 + 1 / (gain * beta))
        window = (time >= edge) & (time < edge + hold)
        elapsed = time[window] - edge
        flipped = elapsed >= 3e-9
        approach = final + settle(level) * np.exp(-(elapsed - 40e-9) / 5e-9) * (elapsed > 20e-9)
        moving = np.where(flipped, approach * np.minimum(1, (elapsed - 3e-9) / 5e-9), 0.0)
        out[window] = moving
        ap[window] = np.where(flipped, moving, level)
        x[window] = beta * (ap[window] - level - charge(level))
    return {"time": time, "out": out, "x": x, "ap": ap, "clk": clock}, holds, beta


LEVELS = [-1.0, 1.0, -0.818, 0.818, -0.636, 0.636, -0.455, 0.455, -0.273, 0.273, -0.091, 0.091]


def test_finite_gain_alone_leaves_no_pedestal():
    record, holds, _ = staircase(LEVELS)
    result = hold_figures(record, holds, LEVELS)
    assert result["ped_var"] < 0.01e-3


def test_pedestal_variation_is_the_spread_of_the_charge_error():
    record, holds, _ = staircase(LEVELS, charge=lambda level: 0.4e-3 * level ** 3 - 0.2e-3)
    result = hold_figures(record, holds, LEVELS)
    assert result["ped_var"] == pytest.approx(0.8e-3, rel=0.02)
    assert result["ped_mean"] == pytest.approx(-0.2e-3, abs=0.01e-3)


def test_held_error_and_settling_pick_the_worst_level_in_either_order():
    settle = {0.455: 0.7e-3, -0.273: -0.3e-3}
    for order in (LEVELS, LEVELS[::-1]):
        record, holds, _ = staircase(order, settle=lambda level: settle.get(level, 0.0))
        result = hold_figures(record, holds, order)
        assert result["settle_err"] == pytest.approx(0.7e-3 * (1 - math.exp(-9 / 5)), rel=0.02)
        assert result["held_err"] == pytest.approx(1 / 1601, rel=0.02)


def test_beta_comes_out_of_charge_conservation():
    record, holds, beta = staircase(LEVELS, cp_over_cs=0.5)
    assert hold_figures(record, holds, LEVELS)["beta"] == pytest.approx(beta, rel=1e-3)


def test_gain_at_the_ends_of_the_swing():
    levels = [1.0] + LEVELS
    record, holds, _ = staircase(levels, gain=3000.0)
    result = hold_figures(record, holds, levels)
    assert result["gain_low"] == pytest.approx(3000.0, rel=0.01)
    assert result["gain_high"] == pytest.approx(3000.0, rel=0.01)


def test_hold_figures_refuse_a_short_record():
    record, holds, _ = staircase(LEVELS)
    with pytest.raises(MeasurementError):
        hold_figures(record, holds + [(holds[-1][0] + 100e-9, holds[-1][1] + 100e-9)], LEVELS + [0.5])
    with pytest.raises(MeasurementError):
        hold_figures(record, holds[:-1], LEVELS)


def test_hold_windows_follow_the_clock():
    record, holds, _ = staircase(LEVELS[:3])
    found = hold_windows(record["time"], record["clk"], 0.6)
    assert found == pytest.approx(holds, abs=0.01e-9)


def test_a_45_ns_hold_ends_before_its_own_rising_edge():
    record, holds, _ = staircase(LEVELS, hold=45e-9)
    found = hold_windows(record["time"], record["clk"], 0.6)
    assert [end - edge for edge, end in found] == pytest.approx([44e-9] * len(LEVELS), abs=0.01e-9)
    result = hold_figures(record, found, LEVELS)
    assert result["held_err"] == pytest.approx(1 / 1601, rel=0.02)

    # a fixed 49 ns falls in the reset that follows
    late = [(edge, edge + 49e-9) for edge, _ in found]
    with pytest.raises(MeasurementError):
        hold_figures(record, late, LEVELS)


def test_an_unfinished_hold_is_left_out():
    record, holds, _ = staircase(LEVELS[:4])
    cut = record["time"] <= holds[-1][0] + 20e-9
    found = hold_windows(record["time"][cut], record["clk"][cut], 0.6)
    assert found == pytest.approx(holds[:-1], abs=0.01e-9)


def test_an_inverted_clock_gives_other_windows():
    record, holds, _ = staircase(LEVELS[:3])
    found = hold_windows(record["time"], 1.2 - record["clk"], 0.6)
    assert [end - edge for edge, end in found] == pytest.approx([49e-9] * (len(found)), abs=0.01e-9)
    assert found[0][0] == pytest.approx(holds[0][0] + 50e-9, abs=0.01e-9)


def test_a_flat_clock_has_no_hold():
    record, _, _ = staircase(LEVELS[:3])
    assert hold_windows(record["time"], np.full_like(record["time"], 1.2), 0.6) == []


# gain of a DC transfer

def test_chord_gain_of_a_cubic_transfer():
    # vod = A0 u - k u^3 about the offset, so the chord at u is A0 - k u^2 while the slope is A0 - 3 k u^2
    offset, a0, k = 0.4e-3, 8000.0, 4e10
    vid = np.linspace(offset - 0.2e-3, offset + 0.2e-3, 401)
    u = vid - offset
    vod = a0 * u - k * u ** 3
    outputs = np.array([-1.0, 0.0, 0.5])
    inputs = np.interp(outputs, vod, vid) - offset
    expected = a0 - k * inputs ** 2
    assert chord_gain(vid, vod, outputs) == pytest.approx(expected, rel=1e-4)


def test_chord_gain_refuses_a_transfer_that_misses_the_levels():
    vid = np.linspace(-1e-4, 1e-4, 11)
    with pytest.raises(MeasurementError):
        chord_gain(vid, 1000 * vid, [0.5])
    with pytest.raises(MeasurementError):
        chord_gain(vid, -8000 * vid, [0.5])


def test_offset_is_the_mean_held_error_of_distinct_levels():
    # a symmetric staircase cancels the gain error, and the repeated lead-in level counts once
    levels = [1.0] + LEVELS
    record, holds, _ = staircase(levels, charge=lambda level: 0.3e-3)
    result = hold_figures(record, holds, levels)
    assert result["offset"] == pytest.approx(0.3e-3 / (1 + 1 / 1600), rel=1e-3)


# flip delay and slewing

def flipping(holds):
    """A synthetic record of P2 and the summing nodes, one hold per (delay, swing, slope).

    P2 rises from 0 to 3.3 V in 1 ns, so it crosses 1.65 V at delay + 0.5 ns after its
    edge. The summing nodes jump to swing at that instant and fall linearly at slope
    V/s to zero, so |x| falls through 0.3 V at (|swing| - 0.3)/slope later.
    """
    period = 100e-9
    time = np.arange(0, period * len(holds) + period, 0.05e-9)
    p2 = np.zeros_like(time)
    x = np.zeros_like(time)
    windows = []
    for index, (delay, swing, slope) in enumerate(holds):
        edge = index * period + 50e-9
        windows.append((edge, edge + 49e-9))
        start = edge + delay
        window = (time >= edge) & (time < edge + 50e-9)
        p2[window] = np.clip((time[window] - start) * 3.3e9, 0.0, 3.3)
        closed = time[window] >= start + 0.5e-9
        left = np.maximum(abs(swing) - slope * (time[window] - start - 0.5e-9), 0.0)
        x[window] = np.where(closed, np.sign(swing) * left, 0.0)
    return {"time": time, "p2": p2, "x": x}, windows


def test_flip_delay_and_slewing_of_a_known_hold():
    record, windows = flipping([(2.0e-9, 1.5, 0.2e9)])
    result = hold_timing(record, windows, 1.65, 0.3)
    assert result["p2_delay"] == pytest.approx(2.5e-9, abs=0.02e-9)
    assert result["slewing"] == pytest.approx(6.0e-9, abs=0.05e-9)


def test_slewing_counts_either_sign_of_the_summing_nodes():
    record, windows = flipping([(2.0e-9, -1.5, 0.2e9)])
    assert hold_timing(record, windows, 1.65, 0.3)["slewing"] == pytest.approx(6.0e-9, abs=0.05e-9)


def test_a_small_step_does_not_slew():
    record, windows = flipping([(2.0e-9, 0.2, 0.2e9)])
    assert hold_timing(record, windows, 1.65, 0.3)["slewing"] == 0.0


@pytest.mark.parametrize("holds", [
    [(2.0e-9, 1.5, 0.2e9), (4.0e-9, 0.9, 0.2e9)],
    [(4.0e-9, 0.9, 0.2e9), (2.0e-9, 1.5, 0.2e9)],
])
def test_timing_picks_the_worst_hold_in_either_order(holds):
    record, windows = flipping(holds)
    result = hold_timing(record, windows, 1.65, 0.3)
    assert result["p2_delay"] == pytest.approx(4.5e-9, abs=0.02e-9)
    assert result["slewing"] == pytest.approx(6.0e-9, abs=0.05e-9)


def test_a_falling_flip_phase_is_no_closing_edge():
    record, windows = flipping([(2.0e-9, 1.5, 0.2e9)])
    record["p2"] = 3.3 - record["p2"]
    with pytest.raises(MeasurementError):
        hold_timing(record, windows, 1.65, 0.3)


def test_a_hold_that_never_leaves_slewing_fails():
    record, windows = flipping([(2.0e-9, 1.5, 0.01e9)])
    with pytest.raises(MeasurementError):
        hold_timing(record, windows, 1.65, 0.3)


# device stress

def stress_record():
    time = np.linspace(0, 100e-9, 201)
    ramp = time / 100e-9
    return {"time": time, "d": 1.0 + ramp, "g": 5.0 * ramp, "s": np.full_like(time, 1.0), "b": np.zeros_like(time)}


def test_stress_of_a_known_device():
    stress = device_stress(stress_record(), {"m1": ("d", "g", "s", "b")})["m1"]
    assert stress["vgs"] == pytest.approx(4.0)
    assert stress["vgd"] == pytest.approx(3.0)
    assert stress["vds"] == pytest.approx(1.0)
    assert stress["vgb"] == pytest.approx(5.0)
    assert stress["junction"] == pytest.approx(2.0)


def test_stress_takes_ground_and_swapped_terminals():
    record = stress_record()
    stress = device_stress(record, {"m1": ("s", "g", "d", "0")})["m1"]
    assert stress["vgs"] == pytest.approx(3.0)
    assert stress["vgd"] == pytest.approx(4.0)
    assert stress["junction"] == pytest.approx(2.0)


def test_stress_of_a_missing_node_fails():
    with pytest.raises(MeasurementError):
        device_stress(stress_record(), {"m1": ("d", "g", "absent", "b")})
    with pytest.raises(MeasurementError):
        device_stress(stress_record(), {})


def test_forward_bias_follows_the_channel_type():
    time = np.linspace(0, 1e-9, 11)
    record = {"time": time, "d": np.full_like(time, -0.4), "s": np.zeros_like(time), "g": np.zeros_like(time),
              "w": np.full_like(time, 3.0), "x": np.full_like(time, 3.5)}
    stress = device_stress(record, {"mn": ("d", "g", "s", "0"), "mp": ("x", "g", "w", "w")}, pmos={"mp"})
    assert stress["mn"]["forward"] == pytest.approx(0.4)
    assert stress["mp"]["forward"] == pytest.approx(0.5)
    swapped = device_stress(record, {"mn": ("d", "g", "s", "0"), "mp": ("x", "g", "w", "w")}, pmos={"mn"})
    assert swapped["mn"]["forward"] == pytest.approx(0.0)
    assert swapped["mp"]["forward"] == pytest.approx(0.0)


def test_forward_bias_of_an_unknown_pmos_fails():
    with pytest.raises(MeasurementError):
        device_stress(stress_record(), {"m1": ("d", "g", "s", "b")}, pmos={"m2"})


def test_worst_device_in_either_order():
    low = {"vgs": 3.0, "vgd": 3.5, "vds": 1.0, "forward": 0.2}
    high = {"vgs": 3.7, "vgd": 1.0, "vds": 1.0, "forward": 0.1}
    assert worst_device({"a": low, "b": high}) == ("b", 3.7)
    assert worst_device({"b": high, "a": low}) == ("b", 3.7)
    assert worst_device({"a": low, "b": high}, ("forward",)) == ("a", 0.2)
    with pytest.raises(MeasurementError):
        worst_device({})
