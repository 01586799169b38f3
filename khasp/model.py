import bisect
import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy import linalg, signal

ELECTRON = 1.602177e-19  # C

# The benches integrate .noise over this band, and the model does the same.
NOISE_BAND = (1e3, 1e9)  # Hz


class ModelError(Exception):
    pass


def transient(numerator, denominator, time, values):
    """Response of a transfer function in s to an input that starts from zero.

    As lsim does, the input is taken to be linear between samples (first-order hold),
    but the sampled system runs as second-order sections, which is many times faster.
    The time grid must be even.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ModelError("transient: the time grid is not even")

    # In seconds the coefficients span some 40 decades, and the conversion to a state
    # space loses its precision, so the polynomials are taken in nanoseconds.
    def in_ns(polynomial):
        polynomial = np.trim_zeros(np.atleast_1d(np.asarray(polynomial, dtype=float)), "f")
        return polynomial * 1e9**np.arange(len(polynomial) - 1, -1, -1)

    numerator, denominator = in_ns(numerator), in_ns(denominator)
    if len(numerator) > len(denominator):
        raise ModelError("transient: the transfer function is improper")
    if len(denominator) == 1:
        return np.asarray(values, dtype=float) * numerator[0] / denominator[0]
    a, b, c, d, _ = signal.cont2discrete(signal.tf2ss(numerator, denominator), step * 1e9,
                                         method="foh")

    # Zeros come from the system's pencil and poles from its matrix. ss2zpk goes through
    # polynomials and loses six digits on the pole-zero cell's near cancellation, which
    # is enough to spoil a fit's finite differences.
    order = len(a)
    pencil = np.block([[a, b], [c, d]])
    descriptor = np.zeros_like(pencil)
    descriptor[:order, :order] = np.eye(order)
    zeros = linalg.eigvals(pencil, descriptor)
    zeros = zeros[np.abs(zeros) < 1e6]
    poles = linalg.eigvals(a)
    point = 2.0
    response = (c @ np.linalg.solve(point * np.eye(order) - a, b) + d)[0, 0]
    gain = response * np.prod(point - poles) / np.prod(point - zeros)
    return signal.sosfilt(signal.zpk2sos(zeros, poles, gain.real), values)


def strip_current(time, electrons, start=100e-9, width=8e-9, edge=1e-9):
    """The benches' strip pulse: a trapezoid of `width` at half height with `edge` ramps."""
    level = electrons * ELECTRON / width
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((start + width + edge - time) / edge, 0, 1)
    return level * np.minimum(rise, fall)


# PREAMPLIFIER

@dataclass
class Preamplifier:
    """Charge-sensitive amplifier: Cf integrates the strip current, Mfp returns it.

    The ideal output swing v (from the operating point) obeys Cf dv/dt = i_mfp(v) - i_in,
    where i_mfp(v) is Mfp's large-signal current, read from a DC sweep that forces current
    into IN. The sweep's ends are the model's range. They leave out the fold cascode's
    headroom, because the DC loop holds the sweep with the cascode in triode. 1/Cf is
    taken for each polarity of the swing, because Mfp's gate-channel charge splits
    unevenly between its ends as Mfs's does. The output follows v through the loop's rise,
    a pole tau_rise with a doublet (tau_zero, tau_pole) from the shaper's input, which
    loads the preamplifier's few-kOhm output. All three scale with the total input
    capacitance, as the loop's bandwidth and output impedance do.
    """
    charge_gain_negative: float  # V/C, 1/Cf with the loop's charge loss, on a negative swing
    charge_gain_positive: float  # V/C, on a positive swing
    tau_rise: float           # s, each time constant at the detector capacitance of the fit
    tau_zero: float
    tau_pole: float
    detector: float           # F, detector capacitance of the fit
    input_capacitance: float  # F, gate and wiring at IN
    swing: np.ndarray         # V, DC output swing of the sweep, increasing
    current: np.ndarray       # A, input current that holds each swing

    def __post_init__(self):
        self.swing = np.asarray(self.swing, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        if self.swing.ndim != 1 or self.swing.shape != self.current.shape or len(self.swing) < 3:
            raise ModelError("Mfp table: swing and current must be equal vectors of three or more points")
        if np.any(np.diff(self.swing) <= 0):
            raise ModelError("Mfp table: swing must increase")
        if not self.swing[0] < 0 < self.swing[-1]:
            raise ModelError("Mfp table: the operating point must lie inside the sweep")

    def returned_current(self, swing):
        """Current that Mfp returns to IN at an output swing; flat beyond the range."""
        return np.interp(swing, self.swing, self.current)

    @property
    def resistance(self):
        """Small-signal Rf from the table, by a line through its points nearest zero."""
        near = np.argsort(np.abs(self.swing))[:5]
        slope = np.polyfit(self.current[near], self.swing[near], 1)[0]
        return -slope

    @property
    def charge_gain(self):
        """Small-signal 1/Cf, the mean of the two polarities."""
        return (self.charge_gain_negative + self.charge_gain_positive) / 2

    @property
    def tau_reset(self):
        return self.resistance / self.charge_gain

    def rise(self, detector):
        """The loop's rise at a detector capacitance, as numerator and denominator in s."""
        scale = ((detector + self.input_capacitance)
                 / (self.detector + self.input_capacitance))
        numerator = [self.tau_zero * scale, 1.0] if self.tau_zero > 0 else [1.0]
        denominator = np.array([1.0])
        for tau in (self.tau_rise, self.tau_pole):
            if tau > 0:
                denominator = np.polymul(denominator, [tau * scale, 1.0])
        return numerator, denominator

    def respond(self, time, current, detector):
        """Output swing for an input current; returns (swing, out_of_range)."""
        # Cf dv = i_mfp(v) dt - dq, stepped on plain floats for speed
        steps = np.diff(time)
        charges = (np.asarray(current[1:]) + np.asarray(current[:-1])) / 2 * steps
        table_swing, table_current = self.swing.tolist(), self.current.tolist()
        last = len(table_swing) - 1
        swing = 0.0
        ideal = [swing]
        for step, charge in zip(steps.tolist(), charges.tolist()):
            index = min(max(bisect.bisect_right(table_swing, swing), 1), last)
            left, right = table_swing[index - 1], table_swing[index]
            fraction = min(max((swing - left) / (right - left), 0.0), 1.0)
            returned = table_current[index - 1] + fraction * (table_current[index] - table_current[index - 1])
            gain = self.charge_gain_negative if swing <= 0 else self.charge_gain_positive
            swing += gain * (returned * step - charge)
            ideal.append(swing)
        output = transient(*self.rise(detector), time, np.array(ideal))
        low, high = self.swing[0], self.swing[-1]
        out_of_range = (output < low) | (output > high)
        return np.clip(output, low, high), out_of_range

    def transimpedance(self, frequency, detector):
        """Small-signal output over input current, V/A."""
        omega = 2 * math.pi * np.asarray(frequency)
        tau = self.tau_reset
        _, rise = signal.freqs(*self.rise(detector), worN=omega)
        return -self.charge_gain * tau / (1 + 1j * omega * tau) * rise


# SHAPER AND BUFFER

@dataclass
class Shaper:
    """Cc/Cf2 with the CR of Mfs and Cf2 (tau_d), the closed loop's pole pair, then the follower.

    The pole-zero cell puts Mpz (Rpz) in series with a blocking capacitor Cb across Cc. With
    g = 1/(Rpz Cc) = 1/tau_pz and c = 1/(Rpz Cb) = 1/tau_block, the coupling admittance is
    Cc s (s + c + g)/(s + c) instead of Cc s, so the transfer gains that factor. A zero in
    either time constant means no cell, and the factor is 1.
    """
    gain: float           # Cc/Cf2, inverting
    tau_d: float          # s
    tau_2: float          # s, closed-loop pole pair 1 + 2 damping s tau_2 + (s tau_2)^2
    damping: float
    buffer_gain: float
    tau_buffer: float     # s
    polarity_gains: tuple = (1.0, 1.0)  # on positive and on negative output swings
    coefficients: tuple = ()          # terms of second and higher order, 1/V, 1/V^2, ...
    tau_pz: float = 0.0     # s, Rpz Cc
    tau_block: float = 0.0  # s, Rpz Cb

    def pole_zero(self):
        """The cell's factor (s + c + g)/(s + c), both polynomials in s multiplied by tau_block."""
        if self.tau_pz <= 0 or self.tau_block <= 0:
            return [1.0], [1.0]
        return [self.tau_block, 1 + self.tau_block / self.tau_pz], [self.tau_block, 1.0]

    def system(self):
        zero, pole = self.pole_zero()
        numerator = np.polymul([-self.gain * self.buffer_gain * self.tau_d, 0.0], zero)
        denominator = np.array(pole)
        if self.tau_d > 0:
            denominator = np.polymul(denominator, [self.tau_d, 1.0])
        if self.tau_2 > 0:
            denominator = np.polymul(denominator, [self.tau_2**2, 2 * self.damping * self.tau_2, 1.0])
        if self.tau_buffer > 0:
            denominator = np.polymul(denominator, [self.tau_buffer, 1.0])
        return signal.lti(numerator, denominator)

    def linear(self, time, preamp_swing):
        """Output swing for a preamplifier swing, before the nonlinearity."""
        system = self.system()
        return transient(system.num, system.den, time, preamp_swing)

    def distort(self, linear_swing):
        """Output swing for a linear swing. Mfs's gate-channel charge splits unevenly between
        source and drain, so the gain differs by polarity even for small swings."""
        positive, negative = self.polarity_gains
        output = np.where(linear_swing > 0, positive, negative) * linear_swing
        for order, coefficient in enumerate(self.coefficients, start=2):
            output = output + coefficient * linear_swing**order
        return output

    def transfer(self, frequency):
        system = self.system()
        _, response = signal.freqs(system.num, system.den, worN=2 * math.pi * np.asarray(frequency))
        return response


# NOISE

@dataclass
class Noise:
    """Densities at the preamplifier input and the shaper input, one-sided."""
    parallel: float        # A^2/Hz, Mfp and leakage
    white: float           # V^2/Hz, series
    flicker: float         # V^2, series 1/f coefficient
    shaper_white: float    # V^2/Hz at the shaper input
    shaper_flicker: float  # V^2
    shaper_summing: float  # V^2 Hz, current noise at the summing node seen through Cc

    def input_current(self, frequency, total_capacitance):
        """Preamplifier noise as an input current density, A^2/Hz."""
        omega = 2 * math.pi * frequency
        series = self.white + self.flicker / frequency
        return self.parallel + (omega * total_capacitance)**2 * series

    def shaper_input(self, frequency):
        """Shaper noise as a density at its input, V^2/Hz."""
        return (self.shaper_white + self.shaper_flicker / frequency
                + self.shaper_summing / frequency**2)


# CHANNEL

@dataclass
class Channel:
    preamp: Preamplifier
    shaper: Shaper
    noise: Noise
    baseline: float = 0.0  # V, OUT at its operating point

    def respond(self, time, current, detector):
        """OUT for an input current; returns (out, preamplifier out of range)."""
        preamp_swing, out_of_range = self.preamp.respond(time, current, detector)
        linear = self.shaper.linear(time, preamp_swing)
        return self.baseline + self.shaper.distort(linear), out_of_range

    def pulse(self, electrons, detector=10e-12, stop=400e-9, step=0.1e-9):
        """OUT for the benches' strip pulse; returns (time, out, current)."""
        time = np.arange(0.0, stop + step / 2, step)
        current = strip_current(time, electrons)
        out, out_of_range = self.respond(time, current, detector)
        if np.any(out_of_range):
            raise ModelError(f"pulse of {electrons:g} e takes the preamplifier out of its range")
        return time, out, current

    def output_noise(self, frequency, detector):
        """Output noise density, V^2/Hz."""
        total = detector + self.preamp.input_capacitance
        shaper = np.abs(self.shaper.transfer(frequency))**2
        preamp = np.abs(self.preamp.transimpedance(frequency, detector))**2
        return shaper * (preamp * self.noise.input_current(frequency, total)
                         + self.noise.shaper_input(frequency))

    def enc(self, detector, peak_per_electron, band=NOISE_BAND, points=4000):
        """Equivalent noise charge in electrons rms, a .noise estimate like the bench's."""
        frequency = np.geomspace(band[0], band[1], points)
        density = self.output_noise(frequency, detector)
        rms = math.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))
        return rms / abs(peak_per_electron)

    def parameters(self):
        """Plain parameters in SI units, as the records read them."""
        preamp = asdict(self.preamp)
        preamp["swing"] = [float(value) for value in self.preamp.swing]
        preamp["current"] = [float(value) for value in self.preamp.current]
        return {"preamp": preamp, "shaper": asdict(self.shaper), "noise": asdict(self.noise),
                "baseline": self.baseline}

    @classmethod
    def from_parameters(cls, parameters):
        try:
            shaper = dict(parameters["shaper"])
            shaper["polarity_gains"] = tuple(shaper["polarity_gains"])
            shaper["coefficients"] = tuple(shaper["coefficients"])
            return cls(Preamplifier(**parameters["preamp"]), Shaper(**shaper),
                       Noise(**parameters["noise"]), parameters["baseline"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"model parameters: {error}") from None
