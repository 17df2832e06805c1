"""Tests of the error model and the model bench's readers against cases with a known answer"""

import math

import numpy as np
import pytest

from model import bench, tolerance
from model.measure import MeasurementError
from model.sh_model import Blocks, figures, held_samples

OMEGA_SHORT = 2 * math.pi * 10e6 * 31 / 64
OMEGA_LONG = 2 * math.pi * 10e6 * 2047 / 4096
EPSILON = 1e-3
CUBIC = 5e-4


def blocks(ron=lambda v: 100 + 0 * v, c_input=lambda v: 1.4e-12 + 0 * v, c_sampling=lambda v: 1e-12 + 0 * v,
           pedestal=lambda v: 0 * v, settle=lambda v: 0 * v, loop_error=lambda v: 1.25e-6 + 0 * v,
           noise=(1e-9, 1e-9), gain_points=13):
    """Blocks with the loop error 1/(A beta) given against the held output, at beta = 0.8."""
    input_axis = np.linspace(0.9, 2.4, 31)
    level_in = np.linspace(-1.2, 1.2, 13)
    gain_out = np.linspace(-1.2, 1.2, gain_points)
    return Blocks(ron_input=input_axis, ron_ohm=ron(input_axis), track_input=input_axis,
                  c_input=c_input(input_axis), c_sampling=c_sampling(input_axis), gain_out=gain_out,
                  gain=1 / (0.8 * loop_error(gain_out)), pedestal_in=level_in, pedestal=pedestal(level_in),
                  settle_in=level_in, settle=settle(level_in), beta=0.8,
                  noise_sampling=noise[0], noise_hold=noise[1])


# distortion

def test_linear_blocks_give_no_spur():
    assert figures(blocks())["sfdr_db"] > 150


def test_cubic_pedestal_gives_its_third_harmonic():
    # k v^3 on a unit sine leaves k/4 at 3f
    result = figures(blocks(pedestal=lambda v: 4e-3 * v ** 3))
    assert result["hd3_model_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.2)
    assert result["hd3_pedestal_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result["hd3_gain_dbc"] < -150 and result["hd3_settle_dbc"] < -150


def test_settling_left_counts_like_a_charge_error():
    result = figures(blocks(settle=lambda v: -2e-3 * v ** 3))
    assert result["hd3_settle_dbc"] == pytest.approx(-20 * math.log10(2e3), abs=0.1)
    assert result["hd3_pedestal_dbc"] < -150


def test_gain_that_cancels_the_pedestal_leaves_a_linear_output():
    # (v + k v^3) / (1 + eps + (1 + eps)^3 k h^2) is exactly v / (1 + eps) at h = v / (1 + eps)
    loop_error = lambda h: EPSILON + (1 + EPSILON) ** 3 * CUBIC * h ** 2  # noqa: E731
    result = figures(blocks(pedestal=lambda v: CUBIC * v ** 3, loop_error=loop_error, gain_points=24001))
    assert result["hd3_model_dbc"] < -200
    assert result["hd3_gain_dbc"] == pytest.approx(-78.1, abs=0.1)
    assert result["hd3_pedestal_dbc"] == pytest.approx(-78.1, abs=0.1)


def test_gain_and_a_flipped_pedestal_add():
    loop_error = lambda h: EPSILON + (1 + EPSILON) ** 3 * CUBIC * h ** 2  # noqa: E731
    result = figures(blocks(pedestal=lambda v: -CUBIC * v ** 3, loop_error=loop_error, gain_points=24001))
    assert result["hd3_model_dbc"] == pytest.approx(-72.1, abs=0.1)


def test_flipped_pedestal_alone():
    result = figures(blocks(pedestal=lambda v: -CUBIC * v ** 3))
    assert result["hd3_model_dbc"] == pytest.approx(-78.1, abs=0.1)


def test_loop_error_that_grows_with_the_swing():
    # 1/(A beta) = 1.25e-3 (1 + 0.5 h^2) takes 1.25e-3 x 0.5 / 4 off the third harmonic
    result = figures(blocks(loop_error=lambda h: 1.25e-3 * (1 + 0.5 * h ** 2), gain_points=24001))
    assert result["hd3_model_dbc"] == pytest.approx(-76.2, abs=0.1)
    assert result["hd3_gain_dbc"] == pytest.approx(-76.2, abs=0.1)


def test_quadratic_on_resistance_gives_its_third_harmonic():
    # R2 u^2 on each side of amplitude a leaves a^2 omega R2 Cs / 4 of the fundamental
    r2 = 4e-3 / (0.25 * OMEGA_SHORT * 1e-12)
    result = figures(blocks(ron=lambda v: 100 + r2 * (v - 1.65) ** 2))
    assert result["hd3_model_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert result["hd3_ron_dbc"] == pytest.approx(-60.0 + 20 * math.log10(OMEGA_LONG / OMEGA_SHORT), abs=0.2)
    assert result["hd3_source_dbc"] < -150


def test_quadratic_input_capacitance_acts_through_the_source():
    # C2 u^2 behind the 50 ohm source leaves a^2 omega Rs C2 / 4
    c2 = 4e-3 / (0.25 * OMEGA_SHORT * 50)
    result = figures(blocks(c_input=lambda v: 1.4e-12 + c2 * (v - 1.65) ** 2))
    assert result["hd3_model_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert result["hd3_source_dbc"] == pytest.approx(-60.0 + 20 * math.log10(OMEGA_LONG / OMEGA_SHORT), abs=0.2)
    assert result["hd3_ron_dbc"] < -150


def test_sampling_capacitance_acts_through_the_switch():
    # the same C2 u^2 on the sampling side counts with the 100 ohm switch, twice the source's
    c2 = 4e-3 / (0.25 * OMEGA_SHORT * 100)
    result = figures(blocks(c_sampling=lambda v: 1e-12 + c2 * (v - 1.65) ** 2))
    assert result["hd3_model_dbc"] == pytest.approx(-60.0, abs=0.2)


def test_linear_tracking_terms_cancel_between_sides():
    result = figures(blocks(ron=lambda v: 100 + 80 * (v - 1.65), c_input=lambda v: 1.4e-12 + 2e-13 * (v - 1.65)))
    assert result["sfdr_db"] > 120


def test_finite_gain_scales_the_output_once():
    held = held_samples(blocks(loop_error=lambda h: 1 / 800 + 0 * h), 64, 31)
    reference = held_samples(blocks(), 64, 31)
    ratio = np.max(np.abs(held)) / np.max(np.abs(reference))
    assert ratio == pytest.approx((1 + 1.25e-6) / (1 + 1 / 800), rel=1e-6)


# noise

@pytest.mark.parametrize("noise", [(1e-8, 3e-8), (3e-8, 1e-8)])
def test_snr_counts_both_noise_powers_in_either_order(noise):
    # 0.5 V2 of signal against 4e-8 V2 of noise, no jitter
    assert figures(blocks(noise=noise))["snr_jitter_db"][0.0] == pytest.approx(70.97, abs=0.01)


def test_jitter_alone_sets_its_own_snr():
    result = figures(blocks(noise=(1e-20, 1e-20)))
    assert result["snr_jitter_db"][5e-12] == pytest.approx(-20 * math.log10(OMEGA_LONG * 5e-12), abs=0.01)
    assert result["snr_jitter_db"][1e-12] - result["snr_jitter_db"][2e-12] == pytest.approx(6.02, abs=0.01)


def test_snr_assumes_two_picoseconds():
    result = figures(blocks(noise=(1e-8, 3e-8)))
    assert result["snr_db"] == pytest.approx(result["snr_jitter_db"][2e-12], abs=1e-9)
    assert result["snr_db"] == pytest.approx(10 * math.log10(0.5 / (4e-8 + 0.5 * (OMEGA_LONG * 2e-12) ** 2)), abs=0.01)


def test_jitter_that_uses_up_the_margin():
    # 4e-8 V2 of noise leaves 0.5/10^6.8 - 4e-8 = 3.92e-8 V2 for jitter
    result = figures(blocks(noise=(1e-8, 3e-8)))
    expected = math.sqrt((10 ** -6.8 - 8e-8)) / OMEGA_LONG
    assert result["jitter_max_s"] == pytest.approx(expected, rel=1e-3)


# broken tables

def test_tables_that_miss_the_signal_fail():
    narrow = blocks()
    narrow.ron_input = np.linspace(1.3, 2.0, 8)
    narrow.ron_ohm = np.full(8, 100.0)
    with pytest.raises(MeasurementError):
        figures(narrow)
    short = blocks()
    short.track_input = np.linspace(1.3, 2.0, 31)
    with pytest.raises(MeasurementError):
        figures(short)
    negative = blocks()
    negative.noise_hold = 0.0
    with pytest.raises(MeasurementError):
        figures(negative)
    empty = blocks()
    empty.c_sampling = np.zeros(31)
    with pytest.raises(MeasurementError):
        figures(empty)


# readers of the model bench

def write_record(path, time, columns):
    """An ngspice wrdata file: a time column before each vector."""
    rows = [" ".join(f"{value:.12e}" for pair in zip([t] * len(columns), values) for value in pair)
            for t, values in zip(time, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def clock(time, periods):
    """The bench clock, high for the first half of each 100 ns period, then held low."""
    high = (time % 100e-9) < 50e-9
    return np.where(high & (time < periods * 100e-9), 1.2, 0.0)


def test_transient_hd3_and_floor_of_a_known_record(tmp_path):
    time = np.arange(0, 6500e-9, 0.5e-9)
    index = np.floor((time - 50e-9) / 100e-9)
    phase = 2 * np.pi * 31 * index / 64
    out = np.sin(phase) + 1e-3 * np.sin(3 * phase) + 1e-4 * np.sin(2 * phase)
    write_record(tmp_path / "tran64.dat", time, [clock(time, 65), out])
    hd3, floor = bench.transient_hd3(tmp_path, {"SIGNOFF_VDDL": "1.2"})
    assert hd3 == pytest.approx(-60.0, abs=1e-3)
    assert floor == pytest.approx(-80.0 - 10 * math.log10(16), abs=1e-3)


def test_transient_hd3_refuses_a_short_record(tmp_path):
    time = np.arange(0, 3000e-9, 0.5e-9)
    write_record(tmp_path / "tran64.dat", time, [clock(time, 30), np.zeros_like(time)])
    with pytest.raises(MeasurementError):
        bench.transient_hd3(tmp_path, {"SIGNOFF_VDDL": "1.2"})


def test_hold_reader_refuses_a_short_staircase(tmp_path):
    time = np.arange(0, 600e-9, 0.5e-9)
    zeros = np.zeros_like(time)
    write_record(tmp_path / "hold.dat", time, [clock(time, 5)] + [zeros] * 6)
    with pytest.raises(MeasurementError):
        bench.held_levels(tmp_path, {"SIGNOFF_VDDL": "1.2"})


def test_on_resistance_reader_refuses_a_falling_ramp(tmp_path):
    time = np.arange(0, 5000e-9, 1e-9)
    vin = np.interp(time, [0, 600e-9, 5000e-9], [1.0, 2.4, 1.0])
    write_record(tmp_path / "ron.dat", time, [vin, np.full_like(time, 90.0), np.full_like(time, 3.0)])
    with pytest.raises(MeasurementError):
        bench.on_resistance(tmp_path)


def tracking_record(path, c_input=1.4e-12, c_sampling=1.1e-12, ron=90.0, offset=3e-6, rising=True):
    """Fast ramps through 50 ohm and a switch of ron, each lag settled, with a static offset on both."""
    time = np.arange(0, 1000e-9, 0.1e-9)
    slope = 15e6
    up = np.clip(0.95 + slope * (time - 600e-9), 0.95, 2.4)
    down = np.clip(2.4 - slope * (time - 800e-9), 0.95, 2.4)
    source = np.where(time < 800e-9, up if rising else down, down if rising else up)
    sign = np.where(np.gradient(source) >= 0, 1.0, -1.0)
    moving = (np.abs(np.gradient(source, time)) > 1e6)
    vin = source - moving * sign * 50 * c_input * slope - offset
    ap = vin - moving * sign * ron * c_sampling * slope - offset
    write_record(path, time, [source, vin, ap])


def test_tracking_gives_both_capacitances_free_of_an_offset(tmp_path):
    tracking_record(tmp_path / "tracking.dat")
    axis, c_input, c_sampling = bench.tracking(tmp_path, np.linspace(0.9, 2.5, 17), np.full(17, 90.0))
    assert c_input == pytest.approx(np.full_like(axis, 1.4e-12), rel=1e-3)
    assert c_sampling == pytest.approx(np.full_like(axis, 1.1e-12), rel=1e-3)


def test_tracking_refuses_ramps_in_the_wrong_order(tmp_path):
    tracking_record(tmp_path / "tracking.dat", rising=False)
    with pytest.raises(MeasurementError):
        bench.tracking(tmp_path, np.linspace(0.9, 2.5, 17), np.full(17, 90.0))


@pytest.mark.parametrize("reader, name, width", [
    (lambda folder: bench.on_resistance(folder), "ron.dat", 3),
    (lambda folder: bench.transfer(folder), "gain.dat", 1),
    (lambda folder: bench.tracking(folder, np.linspace(0.9, 2.5, 17), np.full(17, 90.0)), "tracking.dat", 3),
    (lambda folder: bench.held_levels(folder, {"SIGNOFF_VDDL": "1.2"}), "hold.dat", 7),
    (lambda folder: bench.transient_hd3(folder, {"SIGNOFF_VDDL": "1.2"}), "tran64.dat", 2),
])
def test_readers_refuse_garbled_and_missing_files(tmp_path, reader, name, width):
    with pytest.raises(MeasurementError):
        reader(tmp_path)
    (tmp_path / name).write_text(" ".join(["0"] * (2 * width - 1)) + " volts\n")
    with pytest.raises(MeasurementError):
        reader(tmp_path)
    (tmp_path / name).write_text(" ".join(["0"] * (2 * width + 1)) + "\n")
    with pytest.raises(MeasurementError):
        reader(tmp_path)


def cubic_transfer(offset=0.4e-3, a0=8000.0, k=4e10):
    vid = np.linspace(offset - 0.2e-3, offset + 0.2e-3, 4001)
    return vid, a0 * (vid - offset) - k * (vid - offset) ** 3


def test_gain_between_two_levels_of_a_known_transfer():
    # the chord between outputs -1 and -0.8 of vod = a0 u - k u^3
    vid, vod = cubic_transfer()
    inputs = np.interp([-1.0, -0.8], vod, vid)
    assert bench.gain_between(vid, vod, [-1.0, -0.8]) == pytest.approx(0.2 / (inputs[1] - inputs[0]), rel=1e-9)
    assert bench.gain_between(vid, vod, [-0.8, -1.0]) == bench.gain_between(vid, vod, [-1.0, -0.8])


def hold_ends(low_db, high_db):
    rows = lambda out: ({"out": out}, {"out": out * 0.818})  # noqa: E731
    return {"gain_low": -10 ** (low_db / 20), "gain_high": 10 ** (high_db / 20),
            "gain_rows": {"low": rows(-1.0), "high": rows(1.0)}}


def test_gain_check_fails_a_deck_off_at_either_end():
    vid, vod = cubic_transfer(a0=8000.0, k=0.0)
    assert bench.check_gain(hold_ends(78.06, 78.06), vid, vod)["low"][1] == pytest.approx(78.06, abs=0.01)
    for low, high in ((76.5, 78.06), (78.06, 79.5)):
        with pytest.raises(MeasurementError):
            bench.check_gain(hold_ends(low, high), vid, vod)


def test_settling_left_is_what_the_static_loop_does_not_explain():
    # with A = 8000 and beta = 0.8, Vx = -Vout/A leaves nothing, and 2 uV more leaves 2.5 uV
    vid, vod = cubic_transfer(offset=0.0, k=0.0)
    out = np.array([-1.0, 0.5, 1.0])
    levels = {"out": out, "x": -out / 8000 + np.array([0.0, 2e-6, 0.0])}
    assert bench.settling_left(levels, 0.8, vid, vod) == pytest.approx([0.0, 2.5e-6, 0.0], abs=1e-12)


@pytest.mark.parametrize("log", ["", "noise_hold_v2 = nan\n", "noise_hold_v2 = nan(ind) V^2\n", "noise_hold_v2 =\n", "noise_hold = 1e-9\n"])
def test_printed_figures_must_be_there_and_numbers(log):
    with pytest.raises(bench.SimulationError):
        bench.noise("noise_hold", log)


def test_printed_figure_takes_the_last_value():
    assert bench.noise("noise_hold", "noise_hold_v2 = 1e-9\nconst.noise_hold_v2 = 2.5e-9\n") == 2.5e-9


# the tolerance curve

def test_error_against_the_reference_reads_the_third_harmonic_bin():
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    reference = np.sin(phase)
    assert tolerance.error_dbc(reference + 1e-4 * np.sin(3 * phase), reference) == pytest.approx(-80.0, abs=1e-6)
    assert tolerance.error_dbc(reference + 1e-4 * np.sin(5 * phase), reference) < -250


def test_record_options_scale_from_the_defaults():
    assert tolerance.options(1e-4) == "reltol=0.0001 vntol=1e-06 abstol=1e-12 chgtol=1e-14"
    assert tolerance.options(1e-6) == "reltol=1e-06 vntol=1e-08 abstol=1e-14 chgtol=1e-16"
