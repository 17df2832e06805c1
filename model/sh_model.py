"""Error and noise model of the sample-and-hold"""

import dataclasses
from dataclasses import dataclass

import numpy as np

from model.measure import MeasurementError, harmonic_dbc, sfdr_db, signal_power

SOURCE_OHM = 50.0
CLOCK_HZ = 10e6
COMMON_MODE = 1.65
AMPLITUDE = 1.0  # differential peak, 2 Vpp

# The sampling phase starts half a period before the sampling edge, and the switches close about
# 2 ns after the clock rises, which is where the plates see the input.
PHASE_LEAD_S = 1 / (2 * CLOCK_HZ) - 2e-9

# The benches read the held output 1 ns before the clock rises again, at the end of the hold.
HOLD_END_S = 1 / (2 * CLOCK_HZ) - 1e-9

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
    vcm_feedback: a1, a2 of the VCM recursion from one sampling instant to the next,
    dV[n] = a1 dV[n-1] + a2 dV[n-2] + drive[n].
    vcm_drive: for L^2, p^2 and L p (L the input when the phase starts, p the previous held
    output), the VCM shift of that period and of the next, a 3 x 2 array.
    summing_gain: the summing nodes' differential voltage at the sampling instant per unit of input
    slope and VCM shift, in s/V.
    feedthrough: the held output's change per volt that the input moves after the sampling
    instant, through the open switches, in V/V.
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
    vcm_feedback: tuple = (0.0, 0.0)
    vcm_drive: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros((3, 2)))
    summing_gain: float = 0.0
    feedthrough: float = 0.0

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
        if np.shape(self.vcm_drive) != (3, 2) or not np.all(np.isfinite(self.vcm_drive)):
            raise MeasurementError("the VCM drive needs two finite lags for L^2, p^2 and L p")
        if not np.all(np.abs(vcm_poles(self.vcm_feedback)) < 1):
            raise MeasurementError(f"the VCM recursion {tuple(self.vcm_feedback)} is not stable")


def vcm_poles(feedback):
    return np.roots([1.0, -feedback[0], -feedback[1]])


def vcm_ripple(blocks, start, previous):
    """VCM shift at each sampling instant of a periodic record, less its mean.

    start is the differential input when each sampling phase starts, previous the held output
    before it. The recursion is solved for its periodic state in the frequency domain.
    """
    points = len(start)
    delay = np.exp(-2j * np.pi * np.fft.fftfreq(points))
    drive = np.zeros(points, dtype=complex)
    for products, (now, later) in zip((start * start, previous * previous, start * previous), blocks.vcm_drive):
        drive += np.fft.fft(products) * (now + later * delay)
    a1, a2 = blocks.vcm_feedback
    shift = np.fft.ifft(drive / (1 - a1 * delay - a2 * delay ** 2)).real
    return shift - shift.mean()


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
    held = divide(blocks, charged)

    # The summing nodes carry the sampling current through their switches to VCM, whose ripple
    # follows the previous held output. Vx = k S dVcm freezes with the charge, -Vx/beta at the output.
    start = AMPLITUDE * np.sin(omega * (instant - PHASE_LEAD_S))
    rate = AMPLITUDE * omega * np.cos(omega * instant)
    for _ in range(2):
        ripple = vcm_ripple(blocks, start, np.roll(held, 1))
        frozen = blocks.summing_gain * rate * ripple
        held = divide(blocks, charged - frozen / blocks.beta)

    # the input couples into the held output through the open switches until the end of the hold
    moved = AMPLITUDE * (np.sin(omega * (instant + HOLD_END_S)) - np.sin(omega * instant))
    return held + blocks.feedthrough * moved


def divide(blocks, charged):
    """Held output of a charge, divided by 1 + 1/(A beta) with A at the held level."""
    held = charged
    for _ in range(4):
        inside(held, blocks.gain_out, "the gain table")
        gain = np.interp(held, blocks.gain_out, blocks.gain)
        held = charged / (1 + 1 / (gain * blocks.beta))
    return held


MECHANISMS = ("source", "ron", "gain", "pedestal", "settle", "sampling")


def alone(blocks, mechanism):
    """The blocks with every mechanism but one made ideal.

    source is the input's loading through the source resistance, Rs Cin(vin), and ron the switch's
    tracking, Ron(vin) Cs(vin). A constant table stands for an ideal one, because it only delays.
    sampling is the summing nodes' voltage at the sampling instant, from the VCM ripple. pedestal
    holds the hold's feedthrough beside the charge error, because both act after the sampling instant.
    """
    if mechanism not in MECHANISMS:
        raise MeasurementError(f"no mechanism {mechanism}")
    flat = lambda values: np.full_like(values, np.mean(values))  # noqa: E731
    ideal = {
        "source": {"c_input": flat(blocks.c_input)},
        "ron": {"ron_ohm": flat(blocks.ron_ohm), "c_sampling": flat(blocks.c_sampling)},
        "gain": {"gain": np.full_like(blocks.gain, 1e12)},
        "pedestal": {"pedestal": np.zeros_like(blocks.pedestal), "feedthrough": 0.0},
        "settle": {"settle": np.zeros_like(blocks.settle)},
        "sampling": {"summing_gain": 0.0},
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
