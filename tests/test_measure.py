import math
from pathlib import Path

import numpy as np
import pytest

from khasp.measure import (MeasureError, baseline, read_scalars, column, complex_column, enc,
                           half_charge_time, line_fit, largest_excursion, mean_over, middlebrook, peak,
                           phase_margin, pulse_figures, read_table, real_column, sample, settle_time,
                           strip_start)

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 400e-9, 4001)  # 0.1 ns step
BASE = 0.65  # V
ELECTRONS = 24000
PEAK = 0.120  # V

# Strip current triangle, 1 ns rise and 7 ns fall. Half of its charge has arrived
# sqrt(7 * 8 / 2) ns before its end.
STRIP_BEGIN = 100e-9
STRIP_HALF = STRIP_BEGIN + (8 - math.sqrt(28)) * 1e-9


def strip_pulse(time, sign):
    rise = np.clip((time - STRIP_BEGIN) / 1e-9, 0, 1)
    fall = np.clip((STRIP_BEGIN + 8e-9 - time) / 7e-9, 0, 1)
    amplitude = 2 * ELECTRONS * 1.602e-19 / 8e-9
    return sign * amplitude * np.minimum(rise, fall)


def cr_rc(time, t0, tau, order, height):
    x = np.clip((time - t0) / tau, 0, None)
    scale = height / (order**order * math.exp(-order))
    return scale * x**order * np.exp(-x)


# FILE READING

def test_read_transient():
    table = read_table(CASES / "tran_rc.txt")
    assert list(table) == ["time", "v(b)", "v(a)"]
    time = column(table, "time")
    assert len(time) == 11 and time[-1] == pytest.approx(5e-9)
    assert column(table, "v(b)").dtype == float
    np.testing.assert_allclose(column(table, "V(B)"), 1 - np.exp(-time / 1e-9), atol=1e-8)


def test_read_ac():
    table = read_table(CASES / "ac_rc.txt")
    assert list(table) == ["frequency", "v(b)", "i(v1)"]
    freq = column(table, "frequency")
    assert freq.dtype == float
    s = 2j * np.pi * freq
    np.testing.assert_allclose(column(table, "v(b)"), 1 / (1 + s * 1e-6), rtol=1e-7)
    np.testing.assert_allclose(column(table, "i(v1)"), -1 / (1e3 + 1 / (s * 1e-9)), rtol=1e-7)


def test_repeated_final_time_is_dropped():
    table = read_table(CASES / "tran_repeated_end.txt")
    reference = read_table(CASES / "tran_rc.txt")
    for name in reference:
        np.testing.assert_array_equal(table[name], reference[name])


def test_missing_vector_names_vector_and_file():
    table = read_table(CASES / "tran_rc.txt")
    with pytest.raises(MeasureError, match=r"tran_rc\.txt.*'v\(out\)'"):
        column(table, "v(out)")


def test_missing_vector_of_table_names_vector_and_file():
    table = read_table(CASES / "tran_rc.txt")
    with pytest.raises(MeasureError, match=r"tran_rc\.txt: no vector 'v\(out\)'"):
        table["v(out)"]


def test_vector_written_twice_in_a_row_is_not_real():
    table = read_table(CASES / "tran_repeated_name.txt")
    reference = read_table(CASES / "tran_rc.txt")
    np.testing.assert_array_equal(real_column(table, "v(a)"), column(reference, "v(a)"))
    with pytest.raises(MeasureError, match=r"tran_repeated_name\.txt: vector 'v\(b\)' is written in two"):
        real_column(table, "v(b)")


def test_ac_vector_must_be_a_pair():
    table = read_table(CASES / "ac_rc.txt")
    assert complex_column(table, "v(b)").dtype == complex
    with pytest.raises(MeasureError, match=r"ac_rc\.txt: vector 'frequency' is written in one"):
        complex_column(table, "frequency")
    with pytest.raises(MeasureError, match=r"ac_rc\.txt: no vector 'v\(a\)'"):
        complex_column(table, "v(a)")


def test_complex_vector_is_not_a_waveform():
    table = read_table(CASES / "ac_rc.txt")
    with pytest.raises(MeasureError, match="complex"):
        mean_over(column(table, "frequency"), column(table, "v(b)"), 1e3, 1e4)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "file not found"),
    ("empty.txt", "file is empty"),
    ("header_only.txt", "header only"),
    ("no_header.txt", "wr_vecnames"),
    ("garbled_field.txt", r":5: field '1\.0000OOOOe\+00' is not a number"),
    ("ragged_row.txt", ":5: 2 fields, header has 3"),
    ("nan_value.txt", ":5: field 'nan' is not finite"),
    ("inf_value.txt", ":5: field 'inf' is not finite"),
    ("tran_repeated_middle.txt", ":7: scale 'time' does not increase"),
    ("tran_backwards.txt", ":8: scale 'time' does not increase"),
    ("complex_scale.txt", "complex pair"),
])
def test_bad_file_raises(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        read_table(CASES / name)
    assert name in str(error.value)


# PULSE FIGURES

@pytest.mark.parametrize("order, tau", [(1, 25e-9), (4, 10e-9)])
@pytest.mark.parametrize("polarity", [1, -1])
def test_cr_rc_pulse(order, tau, polarity):
    out = BASE + polarity * cr_rc(TIME, STRIP_HALF, tau, order, PEAK)
    i_strip = strip_pulse(TIME, polarity)
    figures = pulse_figures(TIME, out, i_strip, polarity, ELECTRONS)

    peaking = order * tau
    spill = ((peaking + 50e-9) / peaking) ** order * math.exp(-50e-9 / tau) * 100
    assert figures["peak_mv"] == pytest.approx(120, abs=0.01)
    assert figures["gain_mv_per_ke"] == pytest.approx(5, abs=0.001)
    assert figures["peaking_ns"] == pytest.approx(peaking * 1e9, abs=0.02)
    assert figures["spill_pct"] == pytest.approx(spill, abs=0.02)
    assert figures["baseline_mv"] == pytest.approx(650, abs=1e-6)


@pytest.mark.parametrize("polarity", [1, -1])
def test_pulse_of_other_polarity_has_no_peak(polarity):
    out = BASE - polarity * cr_rc(TIME, STRIP_HALF, 25e-9, 1, PEAK)
    with pytest.raises(MeasureError, match="no pulse"):
        pulse_figures(TIME, out, strip_pulse(TIME, 1), polarity, ELECTRONS)


@pytest.mark.parametrize("first, second", [(0.100, 0.150), (0.150, 0.100)])
def test_larger_of_two_peaks(first, second):
    out = BASE + cr_rc(TIME, 110e-9, 10e-9, 2, first) + cr_rc(TIME, 300e-9, 10e-9, 2, second)
    t_peak, magnitude = peak(TIME, out, 1, 100e-9, BASE)
    assert magnitude == pytest.approx(0.150, rel=1e-4)
    assert t_peak == pytest.approx((110e-9 if first > second else 300e-9) + 20e-9, abs=0.02e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_peak_refined_on_uneven_samples(polarity):
    # A parabola through the three samples around the largest one is exact.
    time = np.array([0, 1, 2, 3.5, 4.2, 6, 8]) * 1e-9
    out = BASE + polarity * (0.1 - 1e16 * (time - 3.7e-9) ** 2)
    t_peak, magnitude = peak(time, out, polarity, 0, BASE)
    assert t_peak == pytest.approx(3.7e-9, abs=1e-15)
    assert magnitude == pytest.approx(0.1, rel=1e-9)


def test_peak_at_end_of_record_raises():
    with pytest.raises(MeasureError, match="had not peaked"):
        peak(TIME, BASE + 1e6 * TIME, 1, 100e-9, BASE)


@pytest.mark.parametrize("sign", [1, -1])
def test_strip_times_for_either_sign(sign):
    i_strip = strip_pulse(TIME, sign)
    assert strip_start(TIME, i_strip) == pytest.approx(STRIP_BEGIN + 0.01e-9, abs=1e-12)
    assert half_charge_time(TIME, i_strip) == pytest.approx(STRIP_HALF, abs=0.005e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_strip_start_ignores_small_glitch_of_other_sign(sign):
    # A glitch at 0.5 % of the main pulse, opposite in sign, precedes the main pulse.
    glitch = -sign * 0.005 * np.clip(1 - np.abs(TIME - 50e-9) / 1e-9, 0, None)
    i_strip = strip_pulse(TIME, sign) / strip_pulse(TIME, 1).max() + glitch
    assert strip_start(TIME, i_strip) == pytest.approx(STRIP_BEGIN + 0.01e-9, abs=1e-12)


def test_baseline_averages_the_20_ns_before_the_strip():
    out = 0.6 + 1e6 * TIME  # 1 mV/ns
    assert baseline(TIME, out, 100e-9) == pytest.approx(0.69, abs=1e-9)


def test_baseline_needs_20_ns_of_record():
    time = TIME[TIME >= 85e-9]
    out = np.full_like(time, BASE)
    with pytest.raises(MeasureError, match="baseline"):
        baseline(time, out, STRIP_BEGIN)


def test_spill_needs_50_ns_after_peak():
    time = TIME[TIME <= STRIP_HALF + 25e-9 + 40e-9]
    out = BASE + cr_rc(time, STRIP_HALF, 25e-9, 1, PEAK)
    with pytest.raises(MeasureError, match="spill"):
        pulse_figures(time, out, strip_pulse(time, 1), 1, ELECTRONS)


def test_flat_strip_current_raises():
    with pytest.raises(MeasureError, match="strip current"):
        strip_start(TIME, np.zeros_like(TIME))


# LINEARITY AND NOISE

CHARGES = np.array([-96, -64, -32, 0, 32, 64, 96], dtype=float)


@pytest.mark.parametrize("end, kink, full_scale", [
    (96, 4.8, 484.8),
    (96, -4.8, 480.0),
    (-96, 4.8, 484.8),
    (-96, -4.8, 480.0),
])
def test_line_fit_with_one_kink(end, kink, full_scale):
    # Only the point at charge `end` leaves the 5 mV/ke line, by `kink` mV outward
    # from zero when positive. Symmetric charges give slope 5 + d x / Sxx and
    # intercept d / 7, with the largest residual 15/28 d at the moved point.
    displacement = kink * np.sign(end)
    peaks = 5 * CHARGES
    peaks[CHARGES == end] += displacement
    fit = line_fit(CHARGES, peaks)
    assert fit["gain_mv_per_ke"] == pytest.approx(5 + displacement * end / 28672, rel=1e-12)
    assert fit["intercept_mv"] == pytest.approx(displacement / 7, rel=1e-12)
    assert fit["error_pct"] == pytest.approx(abs(kink) * 15 / 28 / full_scale * 100, rel=1e-9)


def test_line_fit_exact_line():
    fit = line_fit(CHARGES, 4.2 * CHARGES - 1.5)
    assert fit["gain_mv_per_ke"] == pytest.approx(4.2, rel=1e-12)
    assert fit["intercept_mv"] == pytest.approx(-1.5, rel=1e-12)
    assert fit["error_pct"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("charges, peaks", [
    ([-96, 96], [-480, 480]),
    ([48, 48, 48], [240, 241, 239]),
])
def test_line_fit_refuses_degenerate_sets(charges, peaks):
    with pytest.raises(MeasureError, match="line fit"):
        line_fit(charges, peaks)


def test_enc():
    assert enc(1e-3, 0.120, 24000) == pytest.approx(200, rel=1e-12)


@pytest.mark.parametrize("noise, peak_v", [(0, 0.12), (-1e-3, 0.12), (1e-3, 0), (1e-3, -0.12)])
def test_enc_refuses_non_positive(noise, peak_v):
    with pytest.raises(MeasureError, match="ENC"):
        enc(noise, peak_v, 24000)


# LOOP GAIN

def transconductor_loop(freq, gm0, gm_pole, r_out, c_out, r_in, c_in):
    # A transconductor senses node A and drives -gm vA into node B. Node B is loaded
    # by z_out, node A by z_in, and a wire from B to A closes the loop. Injection at
    # the wire gives tv = -vB/vA and ti = -iB/iA, where iA flows into z_in and iB
    # flows from B towards A. The loop gain is gm (z_out || z_in).
    s = 2j * np.pi * freq
    gm = gm0 / (1 + s / (2 * np.pi * gm_pole))
    z_out = r_out / (1 + s * r_out * c_out)
    z_in = r_in / (1 + s * r_in * c_in)
    tv = gm * z_out + z_out / z_in
    ti = gm * z_in + z_in / z_out
    return tv, ti, gm * z_out * z_in / (z_out + z_in)


def test_middlebrook_recovers_loop_gain():
    freq = np.logspace(3, 9, 61)
    tv, ti, expected = transconductor_loop(freq, 2e-3, 200e6, 150e3, 0.2e-12, 300e3, 1e-12)
    np.testing.assert_allclose(middlebrook(tv, ti), expected, rtol=1e-12)
    assert np.all(np.abs(tv / expected - 1) > 0.01)


def test_phase_margin_of_two_pole_loop():
    # Poles at 10 kHz and 10 MHz. T0 is chosen so that |T| = 1 exactly at 10 MHz,
    # where the phase margin is 45 deg + atan(1e-3).
    freq = np.logspace(2, 9, 351)
    r_parallel = 100e3
    c_total = 1 / (2 * np.pi * 10e3 * r_parallel)
    gm0 = math.sqrt(2 * (1 + 1e6)) / r_parallel
    tv, ti, _ = transconductor_loop(freq, gm0, 10e6, 150e3, 50e-12, 300e3, c_total - 50e-12)
    margin, crossover = phase_margin(freq, middlebrook(tv, ti))
    assert margin == pytest.approx(45 + math.degrees(math.atan(1e-3)), abs=0.05)
    assert crossover == pytest.approx(10e6, rel=2e-3)


def test_phase_margin_unwraps_past_180():
    # Three equal poles and T0 = 27 cross over at sqrt(8) times the pole frequency.
    freq = np.logspace(4, 8, 201)
    T = 27 / (1 + 1j * freq / 1e6) ** 3
    margin, crossover = phase_margin(freq, T)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(8))), abs=0.05)
    assert crossover == pytest.approx(math.sqrt(8) * 1e6, rel=2e-3)


def test_phase_margin_ignores_a_lead_past_180_below_crossover():
    # A resonance far below crossover turns the phase up through 180 degrees and back.
    freq = np.array([1e3, 1e4, 2e4, 1e6, 1e7, 1e8])
    magnitude = np.array([400, 1500, 800, 20, 2, 0.5])
    phase = np.radians([0, 170, 190, -90, -100, -110])
    margin, crossover = phase_margin(freq, magnitude * np.exp(1j * phase))
    fraction = math.log(2) / math.log(4)
    assert crossover == pytest.approx(10 ** (7 + fraction), rel=1e-12)
    assert margin == pytest.approx(80 - 10 * fraction, rel=1e-12)


def test_phase_margin_takes_first_crossing():
    freq = np.array([1, 10, 100, 1000, 10000], dtype=float)
    magnitude = np.array([10, 0.5, 2, 0.1, 0.01])
    phase = np.radians([0, -60, -100, -150, -170])
    margin, crossover = phase_margin(freq, magnitude * np.exp(1j * phase))
    fraction = 1 / (1 - math.log10(0.5))
    assert crossover == pytest.approx(10**fraction, rel=1e-12)
    assert margin == pytest.approx(180 - 60 * fraction, rel=1e-12)


@pytest.mark.parametrize("magnitude, message", [
    (0.5, "already at or below 1"),
    (5.0, "stays above 1"),
])
def test_phase_margin_without_crossing_raises(magnitude, message):
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match=message):
        phase_margin(freq, magnitude * np.exp(-1j * freq / 1e6))


# SETTLING AND MEANS

SETTLE_TIME = np.linspace(0, 200e-9, 2001)


def exponential_step(amplitude, final=1.2, t0=20e-9, tau=10e-9):
    decay = np.exp(-np.clip(SETTLE_TIME - t0, 0, None) / tau)
    return np.where(SETTLE_TIME < t0, 0.0, final + amplitude * decay)


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_settle_time_of_exponential(amplitude):
    v = exponential_step(amplitude)
    expected = 10e-9 * math.log(500)
    assert settle_time(SETTLE_TIME, v, 1.2, 1e-3, 20e-9) == pytest.approx(expected, abs=0.01e-9)


def test_settle_time_counts_late_disturbance():
    glitch = 5e-3 * np.clip(1 - np.abs(SETTLE_TIME - 151e-9) / 1e-9, 0, None)
    v = exponential_step(0.5) + glitch
    assert settle_time(SETTLE_TIME, v, 1.2, 1e-3, 20e-9) == pytest.approx(131.8e-9, abs=0.01e-9)


@pytest.mark.parametrize("end, final", [(50e-9, 1.2), (200e-9, 1.203)])
def test_unsettled_waveform_raises(end, final):
    keep = SETTLE_TIME <= end
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(SETTLE_TIME[keep], exponential_step(0.5)[keep], final, 1e-3, 20e-9)


@pytest.mark.parametrize("final, tolerance", [(math.nan, 1e-3), (1.2, math.nan)])
def test_settle_time_refuses_nan_target(final, tolerance):
    with pytest.raises(MeasureError, match="settling"):
        settle_time(SETTLE_TIME, exponential_step(0.5), final, tolerance, 20e-9)


def test_mean_over_ramp_between_samples():
    time = np.array([0, 1, 3, 4, 7, 10], dtype=float) * 1e-9
    v = 2 + 0.1e9 * time
    assert mean_over(time, v, 0.5e-9, 8.5e-9) == pytest.approx(2.45, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (2e-9, 11e-9), (4e-9, 4e-9), (5e-9, 4e-9)])
def test_mean_over_bad_window_raises(t0, t1):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="mean_over"):
        mean_over(time, np.ones_like(time), t0, t1)


# SAMPLES AND EXCURSIONS

def test_sample_between_time_points():
    time = np.array([0, 1, 3, 4], dtype=float) * 1e-9
    v = np.array([1.0, 1.2, 0.8, 0.9])
    np.testing.assert_allclose(sample(time, v, [0.5e-9, 2.5e-9, 4e-9]), [1.1, 0.9, 0.9], rtol=1e-12)


@pytest.mark.parametrize("instant", [-0.1e-9, 4.1e-9, math.nan])
def test_sample_outside_record_raises(instant):
    time = np.array([0, 1, 3, 4], dtype=float) * 1e-9
    with pytest.raises(MeasureError, match="sample"):
        sample(time, np.ones_like(time), [1e-9, instant])


@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_largest_excursion_of_either_sign(first, second):
    out = BASE + cr_rc(TIME, 110e-9, 5e-9, 2, first) + cr_rc(TIME, 250e-9, 5e-9, 2, second)
    when, excursion = largest_excursion(TIME, out, BASE, 100e-9, 350e-9)
    assert excursion == pytest.approx(-3e-3, rel=1e-6)
    assert when == pytest.approx(120e-9 if first < 0 else 260e-9, abs=0.05e-9)


def test_largest_excursion_keeps_to_its_window():
    out = BASE + cr_rc(TIME, 110e-9, 5e-9, 2, 2e-3) + cr_rc(TIME, 250e-9, 5e-9, 2, -3e-3)
    _, excursion = largest_excursion(TIME, out, BASE, 100e-9, 200e-9)
    assert excursion == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 100e-9), (300e-9, 401e-9), (200e-9, 200e-9)])
def test_largest_excursion_bad_window_raises(t0, t1):
    with pytest.raises(MeasureError, match="excursion"):
        largest_excursion(TIME, np.full_like(TIME, BASE), BASE, t0, t1)


# SCALAR FILES

def test_scalars_read():
    values = read_scalars(CASES / "scalars.txt")
    assert values == {"onoise_total": pytest.approx(1.917050e-06, rel=1e-9),
                      "electrons": pytest.approx(24000)}


@pytest.mark.parametrize("name", ["scalars_garbled.txt", "empty.txt", "missing_file.txt"])
def test_scalars_fail(name):
    with pytest.raises(MeasureError, match=name):
        read_scalars(CASES / name)


def test_missing_scalar_names_file_and_name():
    values = read_scalars(CASES / "scalars.txt")
    with pytest.raises(MeasureError, match=r"scalars\.txt: no value for peak_mv"):
        values["peak_mv"]


def test_repeated_scalar_names_file_and_lines():
    # Names are read in lower case, so Electrons repeats electrons.
    with pytest.raises(MeasureError,
                       match=r"scalars_repeated\.txt:4: electrons is given again \(first on line 2\)"):
        read_scalars(CASES / "scalars_repeated.txt")
