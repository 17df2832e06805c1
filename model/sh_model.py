"""Error and noise model of the sample-and-hold"""

from dataclasses import dataclass

import numpy as np

from model.measure import MeasurementError, harmonic_dbc, sfdr_db, signal_power

SOURCE_OHM = 50.0
CLOCK_HZ = 10e6
COMMON_MODE = 1.65
AMPLITUDE = 1.0  # differential peak, 2 Vpp


@dataclass
class Blocks:
    """Block results at one corner.

    ron_input, ron_ohm: switch on-resistance against the voltage on its input side.
    gain_out, gain: OTA gain against differential output.
    pedestal_in, pedestal: Vout - Vin - Vx/beta against differential input.
    beta: hold feedback factor. cs: sampling capacitance.
    noise_sampling, noise_hold: integrated .noise, differential V2 at the output.
    """
    ron_input: np.ndarray
    ron_ohm: np.ndarray
    gain_out: np.ndarray
    gain: np.ndarray
    pedestal_in: np.ndarray
    pedestal: np.ndarray
    beta: float
    cs: float
    noise_sampling: float
    noise_hold: float

    def check(self):
        for name in ("ron_input", "gain_out", "pedestal_in"):
            axis = getattr(self, name)
            if len(axis) < 4 or np.any(np.diff(axis) <= 0):
                raise MeasurementError(f"{name} needs four or more increasing points")
        if not (0.3 < self.beta <= 1 and self.cs > 0 and self.noise_sampling > 0 and self.noise_hold > 0):
            raise MeasurementError("beta, cs and both noise powers must be physical")
        if np.any(self.ron_ohm <= 0) or np.any(self.gain <= 1):
            raise MeasurementError("on-resistance and gain must be positive")


def polynomial(x, y, degree):
    return np.polynomial.Polynomial.fit(x, y, degree)


def inside(x, axis, name, margin=1e-9):
    if np.min(x) < axis[0] - margin or np.max(x) > axis[-1] + margin:
        raise MeasurementError(f"the signal leaves the range of {name} ({axis[0]:.3g} to {axis[-1]:.3g})")


def held_samples(blocks, points, signal_bin):
    """Held outputs of a coherent sine at signal_bin / points of the clock."""
    blocks.check()
    ron = polynomial(blocks.ron_input, blocks.ron_ohm, 4)
    pedestal = polynomial(blocks.pedestal_in, blocks.pedestal, 3)
    omega = 2 * np.pi * CLOCK_HZ * signal_bin / points
    instant = np.arange(points) / CLOCK_HZ

    # track through the source and switch on each side: vc = vin - (Rs + Ron(vin)) Cs dvin/dt
    sides = []
    for sign in (+1, -1):
        vin = COMMON_MODE + sign * AMPLITUDE / 2 * np.sin(omega * instant)
        slope = sign * AMPLITUDE / 2 * omega * np.cos(omega * instant)
        inside(vin, blocks.ron_input, "the on-resistance table")
        sides.append(vin - (SOURCE_OHM + ron(vin)) * blocks.cs * slope)
    sampled = sides[0] - sides[1]

    # add the charge error, then the finite-gain division Vout = (Vs + ped) / (1 + 1/(A beta))
    # the staircase ends at the full-scale input, so allow the fit 20 mV past it
    inside(sampled, blocks.pedestal_in, "the pedestal table", margin=0.02)
    charged = sampled + pedestal(sampled)
    held = charged
    for _ in range(4):
        inside(held, blocks.gain_out, "the gain table")
        gain = np.interp(held, blocks.gain_out, blocks.gain)
        held = charged / (1 + 1 / (gain * blocks.beta))
    return held


def figures(blocks, points=4096, signal_bin=2047, short_points=64, short_bin=31):
    held = held_samples(blocks, points, signal_bin)
    noise = blocks.noise_sampling + blocks.noise_hold
    short = held_samples(blocks, short_points, short_bin)
    return {
        "sfdr_db": sfdr_db(held, signal_bin),
        "snr_db": 10 * np.log10(signal_power(held, signal_bin) / noise),
        "hd3_model_dbc": harmonic_dbc(short, short_bin, 3),
    }
