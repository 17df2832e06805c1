"""Tests of the error model against cases with a known answer"""

import math

import numpy as np
import pytest

from model.measure import MeasurementError
from model.sh_model import Blocks, figures, held_samples

OMEGA_SHORT = 2 * math.pi * 10e6 * 31 / 64


def blocks(ron=lambda v: 100 + 0 * v, pedestal=lambda v: 0 * v, gain=1e6, noise=1e-9):
    ron_input = np.linspace(0.9, 2.4, 31)
    pedestal_in = np.linspace(-1.2, 1.2, 13)
    gain_out = np.linspace(-1.2, 1.2, 13)
    return Blocks(ron_input=ron_input, ron_ohm=ron(ron_input), gain_out=gain_out,
                  gain=np.full_like(gain_out, gain), pedestal_in=pedestal_in,
                  pedestal=pedestal(pedestal_in), beta=0.8, cs=1e-12, noise_sampling=noise, noise_hold=noise)


def test_linear_blocks_give_no_spur():
    assert figures(blocks())["sfdr_db"] > 150


def test_cubic_pedestal_gives_its_third_harmonic():
    # k v^3 on a unit sine leaves k/4 at 3f
    result = figures(blocks(pedestal=lambda v: 4e-3 * v ** 3))
    assert result["hd3_model_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.2)


def test_quadratic_on_resistance_gives_its_third_harmonic():
    # R2 u^2 on each side of amplitude a leaves a^2 omega R2 Cs / 4 of the fundamental
    r2 = 4e-3 / (0.25 * OMEGA_SHORT * 1e-12)
    result = figures(blocks(ron=lambda v: 100 + r2 * (v - 1.65) ** 2))
    assert result["hd3_model_dbc"] == pytest.approx(-60.0, abs=0.2)


def test_linear_on_resistance_cancels_between_sides():
    result = figures(blocks(ron=lambda v: 100 + 80 * (v - 1.65)))
    assert result["sfdr_db"] > 120


def test_snr_counts_both_noise_powers():
    # 0.5 V2 of signal against 2 x 5e-9 V2 of noise
    assert figures(blocks(noise=5e-9))["snr_db"] == pytest.approx(10 * math.log10(0.5 / 1e-8), abs=0.01)


def test_finite_gain_scales_the_output_once():
    held = held_samples(blocks(gain=1000.0), 64, 31)
    reference = held_samples(blocks(), 64, 31)
    assert np.max(np.abs(held)) / np.max(np.abs(reference)) == pytest.approx(1 / (1 + 1 / 800), rel=1e-4)


def test_tables_that_miss_the_signal_fail():
    narrow = blocks()
    narrow.ron_input = np.linspace(1.3, 2.0, 8)
    narrow.ron_ohm = np.full(8, 100.0)
    with pytest.raises(MeasurementError):
        figures(narrow)
    negative = blocks()
    negative.noise_hold = 0.0
    with pytest.raises(MeasurementError):
        figures(negative)
