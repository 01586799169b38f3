import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or figure that cannot be measured."""


# FILE READING

class Table(dict):
    """Vectors of one wrdata file by lower-case name. The path and scale name are kept as well.

    A missing name raises MeasureError naming the file and the vector.
    """

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = str(path)
        self.scale = next(iter(vectors))

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no vector {name!r} (vectors: {', '.join(self)})")


class Scalars(dict):
    """Values of one `name = number` file by lower-case name, with the path kept.

    A missing name raises MeasureError naming the file and the name.
    """

    def __init__(self, path, values):
        super().__init__(values)
        self.path = str(path)

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no value for {name} (values: {', '.join(self)})")


def _parse_float(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: field {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: field {text!r} is not finite")
    return value


def _group_columns(names, path):
    groups = []  # (name, first column, is complex)
    index = 0
    while index < len(names):
        name = names[index]
        if any(name == seen for seen, _, _ in groups):
            raise MeasureError(f"{path}: vector {name!r} appears again outside "
                               "its real and imaginary pair")
        paired = index + 1 < len(names) and names[index + 1] == name
        groups.append((name, index, paired))
        index += 2 if paired else 1
    if groups[0][2]:
        raise MeasureError(f"{path}: scale {groups[0][0]!r} is written as a complex pair")
    return groups


def _read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def read_table(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns a Table (a dict) from each lower-case vector name to a numpy array.
    A name written in two adjacent columns is read as a complex vector (real, imaginary).
    """
    path = Path(path)
    text = _read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Header
    header_number, names = lines[0]
    names = [name.lower() for name in names]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{header_number}: header holds a number ({name!r}), "
                           "so wr_vecnames was probably not set")
    if len(names) < 2:
        raise MeasureError(f"{path}:{header_number}: header names no vector besides the scale")
    groups = _group_columns(names, path)
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no data rows")

    # Data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([_parse_float(field, path, number) for field in fields])
    data = np.array(rows)

    scale = data[:, 0]

    # ngspice can write the last time point twice. Only that exact repeat is dropped.
    if len(scale) >= 2 and scale[-1] == scale[-2]:
        data = data[:-1]
        scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}:{row}: scale {names[0]!r} does not increase")

    vectors = {}
    for name, first, paired in groups:
        if paired:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first].copy()
    return Table(path, vectors)


def column(table, name):
    """Return vector `name` of a table from read_table, or raise naming the vector and file."""
    key = name.lower()
    if key not in table:
        source = getattr(table, "path", "table")
        raise MeasureError(f"{source}: no vector {name!r} (vectors: {', '.join(table)})")
    return table[key]


def real_column(table, name):
    """Return vector `name` of a transient table, which must be real.

    A name written in two adjacent columns reads as a complex pair, so a transient vector
    written twice is caught here, naming the file.
    """
    values = column(table, name)
    if np.iscomplexobj(values):
        source = getattr(table, "path", "table")
        raise MeasureError(f"{source}: vector {name!r} is written in two columns, as a complex "
                           "pair, where a real waveform is expected")
    return values


def complex_column(table, name):
    """Return vector `name` of an AC table, which ngspice writes as a real and imaginary pair."""
    values = column(table, name)
    if not np.iscomplexobj(values):
        source = getattr(table, "path", "table")
        raise MeasureError(f"{source}: vector {name!r} is written in one column, where an AC "
                           "vector has a real and an imaginary column")
    return values


def read_scalars(path):
    """Read lines of the form `name = number`, as ngspice `print vector > file` writes them.

    Returns a Scalars (a dict) from lower-case name to float. Every line must parse, no name
    may be given twice, and at least one must be present. A missing name raises MeasureError.
    """
    path = Path(path)
    text = _read_text(path)

    values = {}
    lines = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        name = name.strip().lower()
        if not equals or not name or " " in name:
            raise MeasureError(f"{path}:{line_number}: expected `name = number`, got {line!r}")
        if name in values:
            raise MeasureError(f"{path}:{line_number}: {name} is given again "
                               f"(first on line {lines[name]})")
        values[name] = _parse_float(number.strip(), path, line_number)
        lines[name] = line_number
    if not values:
        raise MeasureError(f"{path}: no values")
    return Scalars(path, values)

# WAVEFORM CHECKS

def _waveform(time, values, what):
    if np.iscomplexobj(time) or np.iscomplexobj(values):
        raise MeasureError(f"{what}: complex data where a real waveform is expected")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"{what}: time and values differ in shape "
                           f"({time.shape}, {values.shape})")
    if len(time) < 2:
        raise MeasureError(f"{what}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: waveform holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return time, values


def _finite(what, **values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{what}: {name} is {value!r}")


def _polarity(polarity, what):
    if polarity not in (1, -1):
        raise MeasureError(f"{what}: polarity must be +1 or -1, got {polarity!r}")
    return int(polarity)


def _trapezoid(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


# SUPPLY AND WINDOW MEANS

def _window(time, v, t0, t1, what):
    """The samples of v inside [t0, t1], with values interpolated at both ends."""
    time, v = _waveform(time, v, what)
    _finite(what, t0=t0, t1=t1)
    if not t1 > t0:
        raise MeasureError(f"{what}: empty window [{t0:g}, {t1:g}] s")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"{what}: window [{t0:g}, {t1:g}] s lies outside the record "
                           f"[{time[0]:g}, {time[-1]:g}] s")

    inside = (time > t0) & (time < t1)
    x = np.concatenate(([t0], time[inside], [t1]))
    y = np.concatenate(([np.interp(t0, time, v)], v[inside], [np.interp(t1, time, v)]))
    return x, y


def mean_over(time, v, t0, t1):
    """Time-weighted (trapezoidal) mean of v over [t0, t1]."""
    x, y = _window(time, v, t0, t1, "mean_over")
    return _trapezoid(x, y) / (t1 - t0)


# SAMPLES AND EXCURSIONS

def sample(time, v, instants):
    """Values of v at the given instants, interpolated linearly between time points."""
    time, v = _waveform(time, v, "sample")
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("sample: no instants")
    if not np.all(np.isfinite(instants)):
        raise MeasureError("sample: an instant is NaN or inf")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise MeasureError(f"sample: instant {instants[outside][0]:g} s lies outside the record "
                           f"[{time[0]:g}, {time[-1]:g}] s")
    return np.interp(instants, time, v)


def largest_excursion(time, v, base, t0, t1):
    """Largest |v - base| over [t0, t1].

    Returns (time of the excursion in s, excursion in V with its sign).
    """
    _finite("excursion", base=base)
    x, y = _window(time, v, t0, t1, "excursion")
    y = y - base
    index = int(np.argmax(np.abs(y)))
    return float(x[index]), float(y[index])


# PULSE FIGURES

BASELINE_WINDOW = 20e-9  # s before the strip current starts
SPILL_DELAY = 50e-9  # s after the peak
RESOLUTION = 1e-8  # of the largest |OUT|


def strip_start(time, i_strip):
    """First time at which |i_strip| exceeds 1 % of its largest magnitude."""
    return strip_starts(time, i_strip)[0]


def half_charge_time(time, i_strip):
    """Time at which the running integral of i_strip reaches half of its total, either sign."""
    time, i_strip = _waveform(time, i_strip, "strip current")
    steps = 0.5 * (i_strip[1:] + i_strip[:-1]) * np.diff(time)
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    total = charge[-1]
    if total == 0:
        raise MeasureError("strip current: total charge is zero")

    fraction = charge / total
    index = int(np.argmax(fraction >= 0.5))
    step = (0.5 - fraction[index - 1]) / (fraction[index] - fraction[index - 1])
    return float(time[index - 1] + step * (time[index] - time[index - 1]))


def baseline(time, out, t_start):
    """Mean of OUT over the 20 ns before t_start, the start of the strip current."""
    time, out = _waveform(time, out, "baseline")
    _finite("baseline", t_start=t_start)
    if t_start - BASELINE_WINDOW < time[0]:
        raise MeasureError(f"baseline: record starts at {time[0] * 1e9:g} ns, less than "
                           f"{BASELINE_WINDOW * 1e9:g} ns before the strip current "
                           f"({t_start * 1e9:g} ns)")
    return mean_over(time, out, t_start - BASELINE_WINDOW, t_start)


def peak(time, out, polarity, t_start, base):
    """Largest excursion of OUT from base in the given polarity after t_start.

    Returns (time of the peak in s, magnitude in V). The magnitude is positive.
    """
    time, out = _waveform(time, out, "peak")
    polarity = _polarity(polarity, "peak")
    _finite("peak", t_start=t_start, base=base)
    excursion = polarity * (out - base)
    first = int(np.searchsorted(time, t_start))
    if first >= len(time):
        raise MeasureError(f"peak: record ends before the strip current starts "
                           f"({t_start * 1e9:g} ns)")

    index = first + int(np.argmax(excursion[first:]))
    # Excursions under 1e-8 of the largest |OUT| count as no pulse. A flat OUT read back
    # with nine significant digits can sit a rounding step off its own computed mean.
    if excursion[index] <= RESOLUTION * np.abs(out).max():
        raise MeasureError(f"peak: OUT has no excursion of polarity {polarity:+d} "
                           "from the baseline (no pulse)")
    if index == len(time) - 1:
        raise MeasureError("peak: largest excursion is at the end of the record, so the pulse "
                           "had not peaked")
    if index == 0:
        return float(time[0]), float(excursion[0])

    # Three-point parabola
    left, middle, right = excursion[index - 1:index + 2]
    if middle < left or middle < right:
        return float(time[index]), float(middle)
    d_left = time[index - 1] - time[index]
    d_right = time[index + 1] - time[index]
    a = left - middle
    b = right - middle
    curvature = (a / d_left - b / d_right) / (d_left - d_right)
    if curvature >= 0:
        return float(time[index]), float(middle)
    slope = a / d_left - curvature * d_left
    return (float(time[index] - slope / (2 * curvature)),
            float(middle - slope * slope / (4 * curvature)))


def spill_pct(time, out, polarity, t_peak, magnitude, base):
    """OUT at 50 ns after the peak, from the baseline, in percent of the signed peak."""
    time, out = _waveform(time, out, "spill")
    polarity = _polarity(polarity, "spill")
    _finite("spill", t_peak=t_peak, magnitude=magnitude, base=base)
    t_spill = t_peak + SPILL_DELAY
    if t_spill > time[-1]:
        raise MeasureError(f"spill: record ends at {time[-1] * 1e9:g} ns, before peak + "
                           f"{SPILL_DELAY * 1e9:g} ns ({t_spill * 1e9:g} ns)")
    if not magnitude > 0:
        raise MeasureError(f"spill: peak magnitude {magnitude!r} V is not positive")
    return float((np.interp(t_spill, time, out) - base) / (polarity * magnitude) * 100)


def strip_starts(time, i_strip):
    """Start of every strip pulse, where |i_strip| rises through 1 % of its largest magnitude."""
    time, i_strip = _waveform(time, i_strip, "strip current")
    magnitude = np.abs(i_strip)
    threshold = 0.01 * magnitude.max()
    if threshold == 0:
        raise MeasureError("strip current: current is zero throughout")

    above = magnitude > threshold
    starts = [float(time[0])] if above[0] else []
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        before, after = magnitude[index - 1], magnitude[index]
        fraction = (threshold - before) / (after - before)
        starts.append(float(time[index - 1] + fraction * (time[index] - time[index - 1])))
    return starts


def strip_charge(time, i_strip):
    """Charge of the strip current over the whole record, in coulombs with its sign."""
    time, i_strip = _waveform(time, i_strip, "strip current")
    return _trapezoid(time, i_strip)


def opposite_excursion(time, out, polarity, t_from, base):
    """Largest excursion of OUT from base against the given polarity, after t_from.

    Returns (time in s, magnitude in V); the magnitude is zero when OUT never crosses
    the baseline. An excursion still growing at the end of the record raises.
    """
    time, out = _waveform(time, out, "tail")
    polarity = _polarity(polarity, "tail")
    _finite("tail", t_from=t_from, base=base)
    x, y = _window(time, out, t_from, time[-1], "tail")
    against = -polarity * (y - base)
    index = int(np.argmax(against))
    if against[index] <= 0:
        return float(x[index]), 0.0
    if index == len(x) - 1:
        raise MeasureError(f"tail: the excursion against the pulse still grows at the end of the "
                           f"record ({x[-1] * 1e9:g} ns)")
    return float(x[index]), float(against[index])


def pulse_figures(time, out, i_strip, polarity, electrons):
    """Figures of one charge pulse on OUT.

    Returns a dict with peak_mv, peaking_ns, spill_pct, gain_mv_per_ke and baseline_mv.
    """
    time, out = _waveform(time, out, "OUT")
    _, i_strip = _waveform(time, i_strip, "strip current")
    polarity = _polarity(polarity, "pulse")
    if not (math.isfinite(electrons) and electrons > 0):
        raise MeasureError(f"pulse: charge of {electrons!r} electrons is not positive")

    t_start = strip_start(time, i_strip)
    t_half = half_charge_time(time, i_strip)
    base = baseline(time, out, t_start)
    t_peak, magnitude = peak(time, out, polarity, t_start, base)
    peak_mv = magnitude * 1e3
    return {
        "peak_mv": peak_mv,
        "peaking_ns": (t_peak - t_half) * 1e9,
        "spill_pct": spill_pct(time, out, polarity, t_peak, magnitude, base),
        "gain_mv_per_ke": peak_mv / (electrons / 1000),
        "baseline_mv": base * 1e3,
    }


# LINEARITY AND NOISE

def line_fit(charges_ke, peaks_mv):
    """Least-squares line through signed peaks (mV) against signed charges (ke).

    Returns a dict with gain_mv_per_ke (slope), intercept_mv and error_pct, the largest
    |residual| in percent of full scale. Full scale is the larger |peak| among the points
    at the largest |charge|.
    """
    charges = np.asarray(charges_ke, dtype=float)
    peaks = np.asarray(peaks_mv, dtype=float)
    if charges.ndim != 1 or peaks.shape != charges.shape:
        raise MeasureError(f"line fit: {charges.size} charges against {peaks.size} peaks")
    if len(charges) < 3:
        raise MeasureError(f"line fit: {len(charges)} points, at least three are needed")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasureError("line fit: charges or peaks hold NaN or inf")
    spread = charges - charges.mean()
    sxx = float(np.sum(spread * spread))
    if sxx == 0:
        raise MeasureError("line fit: every charge is the same")

    slope = float(np.sum(spread * (peaks - peaks.mean())) / sxx)
    intercept = float(peaks.mean() - slope * charges.mean())
    residual = peaks - (slope * charges + intercept)

    largest = np.abs(charges).max()
    at_ends = np.isclose(np.abs(charges), largest, rtol=1e-9, atol=0)
    full_scale = float(np.abs(peaks[at_ends]).max())
    if full_scale == 0:
        raise MeasureError(f"line fit: full scale at {largest:g} ke is zero")
    return {
        "gain_mv_per_ke": slope,
        "intercept_mv": intercept,
        "error_pct": float(np.abs(residual).max() / full_scale * 100),
    }


def enc(onoise_total_v, peak_v, electrons):
    """Equivalent noise charge in electrons rms, the output rms noise over the peak per electron."""
    inputs = (("output noise", onoise_total_v), ("peak", peak_v), ("charge", electrons))
    for label, value in inputs:
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"ENC: {label} of {value!r} is not positive")
    return onoise_total_v / (peak_v / electrons)


# LOOP GAIN

def middlebrook(tv, ti):
    """Loop gain T from the voltage- and current-injection ratios (Middlebrook double injection).

    tv and ti are each -(return side)/(forward side), so T is positive at low frequency
    in a negative-feedback loop.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"loop gain: tv and ti differ in shape ({tv.shape}, {ti.shape})")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("loop gain: tv or ti holds NaN or inf")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("loop gain: tv + ti + 2 is zero")
    return (tv * ti - 1) / denominator


def phase_margin(freq, T):
    """Phase margin at the first frequency where |T| falls through 1.

    Returns (phase margin in degrees, crossover frequency in Hz), both interpolated in
    log frequency. The phase at crossover is read as a lag of 0 to 360 degrees, so the
    margin lies in (-180, 180]. It is not unwrapped from the lowest frequency, because a
    return ratio that leads through 180 degrees at a resonance far below crossover would
    then gain a whole turn.
    """
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.ndim != 1 or T.shape != freq.shape:
        raise MeasureError(f"phase margin: frequency and T differ in shape "
                           f"({freq.shape}, {T.shape})")
    if len(freq) < 2:
        raise MeasureError("phase margin: fewer than two frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(T))):
        raise MeasureError("phase margin: frequency or T holds NaN or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("phase margin: frequency is not positive and increasing")

    magnitude = np.abs(T)
    if magnitude[0] <= 1:
        raise MeasureError(f"phase margin: |T| = {magnitude[0]:.4g} at {freq[0]:g} Hz, "
                           "already at or below 1")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"phase margin: |T| stays above 1 up to {freq[-1]:g} Hz")
    index = int(below[0])
    if magnitude[index] == 0:
        raise MeasureError(f"phase margin: T is zero at {freq[index]:g} Hz")

    # Crossover in log frequency
    high, low = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = high / (high - low)
    log_left, log_right = math.log(freq[index - 1]), math.log(freq[index])
    crossover = math.exp(log_left + fraction * (log_right - log_left))
    phase = np.degrees(np.angle(T[index - 1:index + 1]))
    step = (phase[1] - phase[0] + 180) % 360 - 180
    lag = -(phase[0] + fraction * step) % 360
    return float(180 - lag), crossover


# SETTLING

def settle_time(time, v, final, tolerance, t0):
    """Time from t0 after which v stays within tolerance of final up to the end of the record."""
    time, v = _waveform(time, v, "settling")
    _finite("settling", final=final, tolerance=tolerance, t0=t0)
    if not tolerance > 0:
        raise MeasureError(f"settling: tolerance {tolerance!r} is not positive")
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"settling: t0 = {t0:g} s is outside the record "
                           f"[{time[0]:g}, {time[-1]:g}) s")
    if abs(v[-1] - final) > tolerance:
        raise MeasureError(f"settling: last sample {v[-1]:.6g} is outside {final:.6g} "
                           f"+/- {tolerance:.3g}, not settled")

    after = time > t0
    x = np.concatenate(([t0], time[after]))
    y = np.concatenate(([np.interp(t0, time, v)], v[after]))
    error = y - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if len(outside) == 0:
        return 0.0

    # Band edge crossing
    last = int(outside[-1])
    edge = math.copysign(tolerance, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(x[last] + fraction * (x[last + 1] - x[last]) - t0)
