"""Error and noise model of the sample-and-hold"""

import dataclasses
from dataclasses import dataclass

import numpy as np

from model.measure import MeasurementError, harmonic_dbc, sfdr_db, signal_power

SOURCE_OHM = 50.0
CLOCK_HZ = 10e6
COMMON_MODE = 1.65
AMPLITUDE = 1.0  # differential peak, 2 Vpp

# The clock jitter that snr_db assumes, rms at the sampling edge (clock source and clock path).
JITTER_S = 2e-12
JITTER_SWEEP_S = (0.0, 1e-12, 2e-12, 5e-12, 10e-12)


@dataclass
class Blocks:
    """Block results at one corner.

    ron_input, ron_ohm: switch on-resistance against the voltage on its input side.
    track_input, c_input, c_sampling: against the input, the capacitance that the source charges
    through its resistance, and the capacitance that the switch charges, both while tracking.
    gain_out, gain: OTA chord gain against differential output.
    pedestal_in, pedestal: Vout - Vin - Vx/beta against differential input.
    settle_in, settle: the summing-node settling left at the sampling instant, Vx/beta + Vout/(A beta).
    beta: hold feedback factor.
    noise_sampling, noise_hold: integrated .noise, differential V2 at the output.
    """
    ron_input: np.ndarray
    ron_ohm: np.ndarray
    track_input: np.ndarray
    c_input: np.ndarray
    c_sampling: np.ndarray
    gain_out: np.ndarray
    gain: np.ndarray
    pedestal_in: np.ndarray
    pedestal: np.ndarray
    settle_in: np.ndarray
    settle: np.ndarray
    beta: float
    noise_sampling: float
    noise_hold: float

    def check(self):
        for name in ("ron_input", "track_input", "gain_out", "pedestal_in", "settle_in"):
            axis = getattr(self, name)
            if len(axis) < 4 or np.any(np.diff(axis) <= 0):
                raise MeasurementError(f"{name} needs four or more increasing points")
        if not (0.3 < self.beta <= 1 and self.noise_sampling > 0 and self.noise_hold > 0):
            raise MeasurementError("beta and both noise powers must be physical")
        if np.any(self.ron_ohm <= 0) or np.any(self.gain <= 1):
            raise MeasurementError("on-resistance and gain must be positive")
        if np.any(self.c_input <= 0) or np.any(self.c_sampling <= 0):
            raise MeasurementError("the tracking capacitances must be positive")


def polynomial(x, y, degree):
    return np.polynomial.Polynomial.fit(x, y, degree)


def inside(x, axis, name, margin=1e-9):
    if np.min(x) < axis[0] - margin or np.max(x) > axis[-1] + margin:
        raise MeasurementError(f"the signal leaves the range of {name} ({axis[0]:.3g} to {axis[-1]:.3g})")


def held_samples(blocks, points, signal_bin):
    """Held outputs of a coherent sine at signal_bin / points of the clock."""
    blocks.check()
    ron = polynomial(blocks.ron_input, blocks.ron_ohm, 4)
    c_input = polynomial(blocks.track_input, blocks.c_input, 4)
    c_sampling = polynomial(blocks.track_input, blocks.c_sampling, 4)
    pedestal = polynomial(blocks.pedestal_in, blocks.pedestal, 3)
    settle = polynomial(blocks.settle_in, blocks.settle, 3)
    omega = 2 * np.pi * CLOCK_HZ * signal_bin / points
    instant = np.arange(points) / CLOCK_HZ

    # track through the source and the switch on each side: vc = vin - (Rs Cin(vin) + Ron(vin) Cs(vin)) dvin/dt
    sides = []
    for sign in (+1, -1):
        vin = COMMON_MODE + sign * AMPLITUDE / 2 * np.sin(omega * instant)
        slope = sign * AMPLITUDE / 2 * omega * np.cos(omega * instant)
        inside(vin, blocks.ron_input, "the on-resistance table")
        inside(vin, blocks.track_input, "the tracking table")
        delay = SOURCE_OHM * c_input(vin) + ron(vin) * c_sampling(vin)
        sides.append(vin - delay * slope)
    sampled = sides[0] - sides[1]

    # add the charge error and the settling left, then divide by 1 + 1/(A beta)
    # the staircase ends at the full-scale input, so allow the fits 20 mV past it
    inside(sampled, blocks.pedestal_in, "the pedestal table", margin=0.02)
    inside(sampled, blocks.settle_in, "the settling table", margin=0.02)
    charged = sampled + pedestal(sampled) + settle(sampled)
    held = charged
    for _ in range(4):
        inside(held, blocks.gain_out, "the gain table")
        gain = np.interp(held, blocks.gain_out, blocks.gain)
        held = charged / (1 + 1 / (gain * blocks.beta))
    return held


MECHANISMS = ("source", "ron", "gain", "pedestal", "settle")


def alone(blocks, mechanism):
    """The blocks with every mechanism but one made ideal.

    source is the input's loading through the source resistance, Rs Cin(vin), and ron the switch's
    tracking, Ron(vin) Cs(vin). A constant table stands for an ideal one, because it only delays.
    """
    if mechanism not in MECHANISMS:
        raise MeasurementError(f"no mechanism {mechanism}")
    flat = lambda values: np.full_like(values, np.mean(values))  # noqa: E731
    ideal = {
        "source": {"c_input": flat(blocks.c_input)},
        "ron": {"ron_ohm": flat(blocks.ron_ohm), "c_sampling": flat(blocks.c_sampling)},
        "gain": {"gain": np.full_like(blocks.gain, 1e12)},
        "pedestal": {"pedestal": np.zeros_like(blocks.pedestal)},
        "settle": {"settle": np.zeros_like(blocks.settle)},
    }
    ideal.pop(mechanism)
    return dataclasses.replace(blocks, **{name: value for part in ideal.values() for name, value in part.items()})


def snr_db(held, signal_bin, points, noise, jitter):
    """Signal over circuit noise plus the aperture noise of an rms jitter, (omega jitter)^2 of the signal."""
    signal = signal_power(held, signal_bin)
    omega = 2 * np.pi * CLOCK_HZ * signal_bin / points
    return 10 * np.log10(signal / (noise + signal * (omega * jitter) ** 2))


def figures(blocks, points=4096, signal_bin=2047, short_points=64, short_bin=31, snr_floor_db=68.0):
    held = held_samples(blocks, points, signal_bin)
    noise = blocks.noise_sampling + blocks.noise_hold
    short = held_samples(blocks, short_points, short_bin)
    result = {
        "sfdr_db": sfdr_db(held, signal_bin),
        "snr_db": snr_db(held, signal_bin, points, noise, JITTER_S),
        "hd3_model_dbc": harmonic_dbc(short, short_bin, 3),
    }
    for mechanism in MECHANISMS:
        result[f"hd3_{mechanism}_dbc"] = harmonic_dbc(held_samples(alone(blocks, mechanism), points, signal_bin),
                                                      signal_bin, 3)
    result["snr_jitter_db"] = {jitter: snr_db(held, signal_bin, points, noise, jitter) for jitter in JITTER_SWEEP_S}

    # the largest jitter that keeps the SNR at snr_floor_db
    signal = signal_power(held, signal_bin)
    room = signal / 10 ** (snr_floor_db / 10) - noise
    omega = 2 * np.pi * CLOCK_HZ * signal_bin / points
    result["jitter_max_s"] = float(np.sqrt(room / signal) / omega) if room > 0 else 0.0
    return result
