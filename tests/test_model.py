"""Tests of the error model and the model bench's readers against cases with a known answer"""

import dataclasses
import math

import numpy as np
import pytest

from model import bench, tolerance
from model.measure import MeasurementError, harmonic_dbc
from model.sh_model import PHASE_LEAD_S, Blocks, alone, figures, held_samples, vcm_ripple

OMEGA_SHORT = 2 * math.pi * 10e6 * 31 / 64
OMEGA_LONG = 2 * math.pi * 10e6 * 2047 / 4096
EPSILON = 1e-3
CUBIC = 5e-4


def blocks(ron=lambda v: 100 + 0 * v, c_input=lambda v: 1.4e-12 + 0 * v, c_sampling=lambda v: 1e-12 + 0 * v,
           pedestal=lambda v: 0 * v, settle=lambda v: 0 * v, loop_error=lambda v: 1.25e-6 + 0 * v,
           noise=(1e-9, 1e-9), gain_points=13, vcm_feedback=(0.0, 0.0), vcm_drive=np.zeros((3, 2)), summing_gain=0.0):
    """Blocks with the loop error 1/(A beta) given against the held output, at beta = 0.8."""
    input_axis = np.linspace(0.9, 2.4, 31)
    level_in = np.linspace(-1.2, 1.2, 13)
    gain_out = np.linspace(-1.2, 1.2, gain_points)
    return Blocks(ron_input=input_axis, ron_ohm=ron(input_axis), track_input=input_axis,
                  c_input=c_input(input_axis), c_sampling=c_sampling(input_axis), gain_out=gain_out,
                  gain=1 / (0.8 * loop_error(gain_out)), pedestal_in=level_in, pedestal=pedestal(level_in),
                  settle_in=level_in, settle=settle(level_in), beta=0.8,
                  noise_sampling=noise[0], noise_hold=noise[1], vcm_feedback=vcm_feedback,
                  vcm_drive=np.asarray(vcm_drive, dtype=float), summing_gain=summing_gain)


def previous_squared(size):
    """A VCM drive of size volts per V2 of the previous held output, in the period that it starts."""
    drive = np.zeros((3, 2))
    drive[1, 0] = size
    return drive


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


def test_vcm_ripple_times_the_slope_gives_its_third_harmonic():
    # k S D (p^2 - 1/2) with S = w cos, p a delayed unit sine leaves k D w / 4 at 3f, over beta
    for signal_bin, omega in ((31, OMEGA_SHORT), (15, OMEGA_SHORT * 15 / 31)):
        result = held_samples(blocks(vcm_drive=previous_squared(1e-2), summing_gain=1e-9), 64, signal_bin)
        expected = 20 * math.log10(1e-9 * 1e-2 * omega / (4 * 0.8))
        assert harmonic_dbc(result, signal_bin, 3) == pytest.approx(expected, abs=0.1)


def test_feedthrough_adds_the_input_moved_until_the_end_of_the_hold():
    quiet = held_samples(blocks(), 64, 7)
    coupled = held_samples(dataclasses.replace(blocks(), feedthrough=-2e-5), 64, 7)
    instant = np.arange(64) / 10e6
    omega = 2 * math.pi * 10e6 * 7 / 64
    moved = np.sin(omega * (instant + 49e-9)) - np.sin(omega * instant)
    assert coupled - quiet == pytest.approx(-2e-5 * moved, abs=1e-12)

    # linear: it leaves a third harmonic as it finds it
    cubic = blocks(pedestal=lambda v: CUBIC * v ** 3)
    plain = harmonic_dbc(held_samples(cubic, 64, 7), 7, 3)
    assert harmonic_dbc(held_samples(dataclasses.replace(cubic, feedthrough=-2e-5), 64, 7), 7, 3) == \
        pytest.approx(plain, abs=0.01)


def test_feedthrough_belongs_to_the_pedestal_mechanism():
    coupled = dataclasses.replace(blocks(), feedthrough=-2e-5)
    assert alone(coupled, "pedestal").feedthrough == -2e-5
    assert alone(coupled, "gain").feedthrough == 0.0


def test_summing_node_voltage_leaves_the_output_with_the_sign_of_a_charge_taken_from_the_sample():
    # each held sample moves by -k S dV / beta, with S the differential slope at the sampling instant
    drive = previous_squared(1e-2)
    reference = held_samples(blocks(), 64, 27)
    held = held_samples(blocks(vcm_drive=drive, summing_gain=1e-9), 64, 27)
    instant = np.arange(64) / 10e6
    omega = 2 * math.pi * 10e6 * 27 / 64
    ripple = vcm_ripple(blocks(vcm_drive=drive), np.sin(omega * (instant - PHASE_LEAD_S)), np.roll(reference, 1))
    expected = -1e-9 * omega * np.cos(omega * instant) * ripple / 0.8
    assert held - reference == pytest.approx(expected, abs=5e-8)


def test_vcm_feedback_raises_the_ripple_near_nyquist_and_lowers_it_at_half_nyquist():
    # the 2f ripple is divided by |1 - 0.5 exp(-j 2 w T)|: 0.519 at 31/64, 1.493 at 15/64
    for signal_bin, gain_db in ((31, -20 * math.log10(0.5187)), (15, -20 * math.log10(1.4932))):
        plain = held_samples(blocks(vcm_drive=previous_squared(1e-2), summing_gain=1e-9), 64, signal_bin)
        fed = held_samples(blocks(vcm_drive=previous_squared(1e-2), summing_gain=1e-9, vcm_feedback=(0.5, 0.0)),
                           64, signal_bin)
        change = harmonic_dbc(fed, signal_bin, 3) - harmonic_dbc(plain, signal_bin, 3)
        assert change == pytest.approx(gain_db, abs=0.05)


def test_vcm_ripple_is_the_periodic_state_of_its_recursion():
    # unequal coefficients on every term and lag, against the recursion run to its periodic state
    points = 64
    phase = 2 * np.pi * 23 * np.arange(points) / points
    start, previous = np.sin(phase - 0.7), 0.8 * np.sin(phase - 2.9) + 0.1
    drive = np.array([[3e-4, -1e-4], [5e-4, 2e-4], [-2e-4, 0.5e-4]])
    feedback = (0.6, -0.2)
    products = [start * start, previous * previous, start * previous]
    shift = np.zeros(points)
    for _ in range(200):
        for n in range(points):
            shift[n] = (feedback[0] * shift[n - 1] + feedback[1] * shift[n - 2]
                        + sum(now * product[n] + later * product[n - 1] for (now, later), product in zip(drive, products)))
    found = vcm_ripple(blocks(vcm_drive=drive, vcm_feedback=feedback), start, previous)
    assert found == pytest.approx(shift - shift.mean(), abs=1e-12)
    swapped = vcm_ripple(blocks(vcm_drive=drive[:, ::-1], vcm_feedback=feedback), start, previous)
    assert np.max(np.abs(swapped - found)) > 1e-5


def test_unstable_vcm_recursion_fails():
    with pytest.raises(MeasurementError):
        figures(blocks(vcm_feedback=(1.2, 0.0)))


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


STAIRCASE = [1.0, -1.0, 1.0, -0.818, 0.818, -0.636, 0.636, -0.455, 0.455, -0.273, 0.273, -0.091, 0.091]


def hold_run(path, feedthrough=-1.5e-5, pedestal=lambda level: 2e-5 * level ** 3, beta=0.8, steps=(1.0, -1.0)):
    """A model hold run: zeros, the staircase from 1250 ns, zeros with isolated samples of steps[0] and
    steps[1] at 2850 ns and 3350 ns. Each level is set 20 ns before the end of the hold before its own
    sample, and the held output follows the input by feedthrough from the sampling instant on."""
    levels = [0.0] * 12 + STAIRCASE + [0.0] * 3 + [steps[0]] + [0.0] * 4 + [steps[1]] + [0.0] * 3
    time = np.arange(0, 100e-9 * len(levels), 0.5e-9)
    period = np.floor(time / 100e-9).astype(int)
    # the input of the next sample from 80 ns into each period
    upcoming = np.array(levels[1:] + [0.0])
    vin = np.where(time % 100e-9 >= 80e-9, upcoming[period], np.array(levels)[period])
    out = np.full_like(time, -0.3)
    ap = out.copy()
    for index, level in enumerate(levels):
        edge = index * 100e-9 + 50e-9
        window = (time >= edge) & (time < edge + 50e-9)
        elapsed = time[window] - edge
        flipped = elapsed >= 3e-9
        # the output leaves its reset level over 5 ns after the flip at 3 ns
        share = np.clip((elapsed - 3e-9) / 5e-9, 0.0, 1.0)
        final = level + pedestal(level) + feedthrough * (vin[window] - level)
        out[window] = np.where(flipped, share * final - 0.3 * (1 - share), -0.3)
        ap[window] = np.where(flipped, out[window], level)
    charge = np.array([pedestal(level) for level in levels])[period] + feedthrough * (vin - np.array(levels)[period])
    x = beta * (ap - np.array(levels)[period] - charge)
    x_common = np.full_like(time, 1.64)
    write_record(path / "hold.dat", time, [clock(time, len(levels)), vin, out, x, ap, np.zeros_like(time), x_common])


def test_hold_run_gives_its_feedthrough_and_a_pedestal_free_of_it(tmp_path):
    hold_run(tmp_path)
    hold = bench.held_levels(tmp_path, {"SIGNOFF_VDDL": "1.2"})
    assert hold["feedthrough"] == pytest.approx(-1.5e-5, rel=1e-6)
    levels = hold["levels"]
    assert levels["pedestal"] == pytest.approx(2e-5 * levels["level"] ** 3, abs=1e-9)


def test_hold_run_feedthrough_has_the_sign_of_its_coupling(tmp_path):
    hold_run(tmp_path, feedthrough=3e-5, steps=(-1.0, 0.6))
    assert bench.held_levels(tmp_path, {"SIGNOFF_VDDL": "1.2"})["feedthrough"] == pytest.approx(3e-5, rel=1e-6)


def test_hold_run_without_isolated_samples_fails(tmp_path):
    hold_run(tmp_path, steps=(0.0, 0.0))
    with pytest.raises(MeasurementError):
        bench.held_levels(tmp_path, {"SIGNOFF_VDDL": "1.2"})


def test_on_resistance_reader_refuses_a_falling_ramp(tmp_path):
    time = np.arange(0, 5000e-9, 1e-9)
    vin = np.interp(time, [0, 600e-9, 5000e-9], [1.0, 2.4, 1.0])
    write_record(tmp_path / "ron.dat", time, [vin, np.full_like(time, 90.0), np.full_like(time, 3.0)])
    with pytest.raises(MeasurementError):
        bench.on_resistance(tmp_path)


def tracking_record(path, c_input=1.4e-12, c_sampling=1.1e-12, ron=90.0, offset=3e-6, rising=True, n_sampling=None):
    """Fast ramps through 50 ohm and a switch of ron on both sides, the N side the mirror image of the
    P side, each lag settled, with a static offset on both."""
    time = np.arange(0, 1000e-9, 0.1e-9)
    slope = 15e6
    up = np.clip(0.95 + slope * (time - 600e-9), 0.95, 2.4)
    down = np.clip(2.4 - slope * (time - 800e-9), 0.95, 2.4)
    first_up = np.clip(0.95 + slope * (time - 800e-9), 0.95, 2.4)
    first_down = np.clip(2.4 - slope * (time - 600e-9), 0.95, 2.4)
    columns = []
    for source, c_switch in ((np.where(time < 800e-9, up if rising else first_down, down if rising else first_up),
                              c_sampling),
                             (np.where(time < 800e-9, first_down if rising else up, first_up if rising else down),
                              c_sampling if n_sampling is None else n_sampling)):
        sign = np.where(np.gradient(source) >= 0, 1.0, -1.0)
        moving = (np.abs(np.gradient(source, time)) > 1e6)
        vin = source - moving * sign * 50 * c_input * slope - offset
        plate = vin - moving * sign * ron * c_switch * slope - offset
        columns += [source, vin, plate]
    write_record(path, time, columns)


def test_tracking_gives_both_capacitances_free_of_an_offset(tmp_path):
    tracking_record(tmp_path / "tracking.dat")
    axis, c_input, c_sampling = bench.tracking(tmp_path, np.linspace(0.9, 2.5, 17), np.full(17, 90.0))
    assert c_input == pytest.approx(np.full_like(axis, 1.4e-12), rel=1e-3)
    assert c_sampling == pytest.approx(np.full_like(axis, 1.1e-12), rel=1e-3)


def test_tracking_averages_the_two_sides(tmp_path):
    tracking_record(tmp_path / "tracking.dat", c_sampling=1.0e-12, n_sampling=1.2e-12)
    _, _, c_sampling = bench.tracking(tmp_path, np.linspace(0.9, 2.5, 17), np.full(17, 90.0))
    assert c_sampling == pytest.approx(np.full_like(c_sampling, 1.1e-12), rel=1e-3)


def test_tracking_refuses_ramps_in_the_wrong_order(tmp_path):
    tracking_record(tmp_path / "tracking.dat", rising=False)
    with pytest.raises(MeasurementError):
        bench.tracking(tmp_path, np.linspace(0.9, 2.5, 17), np.full(17, 90.0))


@pytest.mark.parametrize("reader, name, width", [
    (lambda folder: bench.on_resistance(folder), "ron.dat", 3),
    (lambda folder: bench.transfer(folder), "gain.dat", 1),
    (lambda folder: bench.tracking(folder, np.linspace(0.9, 2.5, 17), np.full(17, 90.0)), "tracking.dat", 6),
    (lambda folder: bench.held_levels(folder, {"SIGNOFF_VDDL": "1.2"}), "hold.dat", 7),
    (lambda folder: bench.transient_hd3(folder, {"SIGNOFF_VDDL": "1.2"}), "tran64.dat", 2),
    (lambda folder: bench.sampling_periods(folder, {"SIGNOFF_VDDL": "1.2"}), "sampling.dat", 6),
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


def sampling_truth(periods=28, feedback=(0.55, -0.08), seed=3):
    """Per-period values of a sampling sequence after the staircase, and VCM from a known recursion."""
    rng = np.random.default_rng(seed)
    level = rng.uniform(-0.9, 0.9, periods)
    slope = np.where(np.arange(periods) < 10, 0.0, rng.uniform(-3e7, 3e7, periods))
    curvature = np.where(slope != 0, rng.uniform(-5e14, 5e14, periods), 0.0)
    start = level - 48.7e-9 * slope + curvature * 48.7e-9 ** 2 / 2
    previous = np.concatenate([[0.05], level[:-1]])
    drive = np.array([[2e-4, -3e-5], [3.5e-4, 1e-4], [-3e-4, 2e-5]])
    products = [start * start, previous * previous, start * previous]
    vcm = np.full(periods, 1.5)
    for n in range(2, periods):
        vcm[n] = (1.5 * (1 - sum(feedback)) + feedback[0] * vcm[n - 1] + feedback[1] * vcm[n - 2]
                  + sum(now * product[n] + later * product[n - 1] for (now, later), product in zip(drive, products)))
    x = 4.4e-10 * slope - 1.5e-19 * curvature + 1.1e-9 * slope * (vcm - vcm[slope != 0].mean()) + 2e-6
    return {"level": level, "slope": slope, "curvature": curvature, "start": start, "previous": previous,
            "vcm": vcm, "x": x, "drive": drive, "feedback": feedback}


def write_sampling_record(path, truth, first_edge=2560.5e-9):
    """sampling.dat: clock, input, output, summing nodes, P1E and VCM around each period's values.

    The clock rises 50 ns before each hold edge, P1E falls 1 ns after it, and the input passes
    through the period's level with its slope and curvature at the instant where the summing nodes
    are read, which is 48.7 ns after the phase starts.
    """
    count = len(truth["level"])
    time = np.arange(2300e-9, first_edge + count * 100e-9 + 40e-9, 0.1e-9)
    phase = (time - first_edge + 50e-9) % 100e-9
    index = np.floor((time - first_edge + 50e-9) / 100e-9).astype(int)
    period = np.clip(index, 0, count - 1)
    edge = first_edge + period * 100e-9
    ramp = lambda at, rising: np.clip(0.5 + (phase - at) / 0.2e-9 * (1 if rising else -1), 0, 1)  # noqa: E731
    clock = 1.08 * np.minimum(ramp(0, True), ramp(50e-9, False))
    p1e = np.minimum(ramp(1e-9, True), ramp(51e-9, False))
    freeze = edge + 0.7e-9
    vin = (truth["level"][period] + truth["slope"][period] * (time - freeze)
           + truth["curvature"][period] * (time - freeze) ** 2 / 2)
    out = np.where(index >= 0, truth["level"][period], 0.05)
    vcm = truth["vcm"][period]
    x = truth["x"][period]
    write_record(path, time, [clock, vin, out, x, p1e, vcm])


def test_sampling_sequence_gives_back_its_vcm_recursion_and_summing_gain(tmp_path):
    truth = sampling_truth()
    write_sampling_record(tmp_path / "sampling.dat", truth)
    periods = bench.sampling_periods(tmp_path, {"SIGNOFF_VDDL": "1.08"})
    assert periods["start"] == pytest.approx(truth["start"], abs=1e-9)
    assert periods["previous"] == pytest.approx(truth["previous"], abs=1e-12)
    feedback, drive, residual = bench.vcm_fit(periods)
    assert feedback == pytest.approx(truth["feedback"], abs=1e-6)
    assert drive == pytest.approx(truth["drive"], rel=1e-4, abs=1e-9)
    assert residual < 1e-9
    gain, delay, _ = bench.summing_fit(periods)
    assert gain == pytest.approx(1.1e-9, rel=1e-4)
    assert delay == pytest.approx(4.4e-10, rel=1e-4)


def test_sampling_sequence_that_is_too_short_fails(tmp_path):
    truth = {name: value[:20] if np.ndim(value) == 1 and len(value) == 28 else value
             for name, value in sampling_truth().items()}
    write_sampling_record(tmp_path / "sampling.dat", truth)
    with pytest.raises(MeasurementError):
        bench.sampling_periods(tmp_path, {"SIGNOFF_VDDL": "1.08"})


def test_vcm_recursion_near_its_stability_limit_fails():
    periods = {name: sampling_truth(periods=40, feedback=(0.97, 0.0))[name] for name in ("start", "previous", "vcm")}
    with pytest.raises(MeasurementError):
        bench.vcm_fit(periods)


def test_summing_gain_needs_periods_with_a_slope():
    truth = sampling_truth()
    periods = {name: truth[name] for name in ("slope", "vcm", "x")}
    periods["slope"] = np.where(np.arange(28) < 20, 0.0, periods["slope"])
    with pytest.raises(MeasurementError):
        bench.summing_fit(periods)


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
