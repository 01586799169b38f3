import json
import math

import numpy as np
import pytest
from scipy import signal

from khasp import fit
from khasp.measure import MeasureError
from khasp.model import ELECTRON, Channel, Noise, Preamplifier, Shaper

# Block results of benches/model/*.spice made from known parameters. Each waveform is
# worked out here from the equations of the blocks, not by the model under test.

STEP = 0.1e-9  # s
PRE_OUT = 0.83  # V
IN = 0.8302  # V
MFP = 1.6e6  # Ohm, Mfp near the operating point
MFP_CEILING = 50e-9  # A, Mfp's current on a positive swing saturates here
RISE = {"tau_rise": 3.4e-9, "tau_zero": 7.3e-9, "tau_pole": 12e-9}
INPUT = 2.3e-12  # F
CHARGES = (-48000, -12000, 12000, 48000)
SHAPER = {"gain": 8.5, "tau_d": 19.8e-9, "tau_2": 2.9e-9, "damping": 1.23, "buffer_gain": 0.93,
          "tau_buffer": 0.6e-9, "tau_pz": 0.37e-6, "tau_block": 3.9e-6}
COEFFICIENTS = (0.4, -0.6)  # 1/V, 1/V^2
AMPLITUDES = (-0.064, -0.048, -0.032, -0.016, -0.004, 0.004, 0.016, 0.032, 0.048, 0.064)
SHA_OUT, OUT = 0.61, 1.01  # V
PREAMP_NOISE = (2e-27, 1.1e-18, 3e-13)  # A^2/Hz, V^2/Hz, V^2
SHAPER_NOISE = (4e-16, 4e-11, 4e-7)  # V^2/Hz, V^2, V^2 Hz

# unequal gains in both orders: (1/Cf on a negative, on a positive swing) and the
# shaper's (on a positive, on a negative output swing)
POLARITY = {
    "positive larger": ((1 / 232e-15, 1 / 221e-15), (1.02, 0.98)),
    "negative larger": ((1 / 221e-15, 1 / 232e-15), (0.98, 1.02)),
}


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments="")


def write_scalars(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def ramp(time, start, width):
    return np.clip((time - start) / width, 0, 1)


# MFP SWEEP

def mfp_current(swing):
    """Current into IN that Mfp balances at an output swing: -swing/R, saturating for a rise."""
    return np.maximum(-swing / MFP, -MFP_CEILING)


def write_mfp(folder):
    # IN is held until the forced current passes what Mfp can return, then moves 50 mV.
    write_scalars(folder / "mfp_op.txt", {"pre_out_v": PRE_OUT, "in_v": IN})
    forced = np.arange(0, 400.1e-9, 5e-9)
    into = {"i-sweep": forced, "v(pre_out)": PRE_OUT - MFP * forced,
            "v(in)": IN + np.where(forced > 350e-9, 0.05, 1e-4 * forced / 400e-9)}
    held = forced < 0.9 * MFP_CEILING
    out = {"i-sweep": forced, "v(pre_out)": np.where(held, PRE_OUT + MFP * forced, 1.7),
           "v(in)": IN - np.where(held, 0.0, 0.05)}
    write_table(folder / "mfp_in.txt", into)
    write_table(folder / "mfp_out.txt", out)


# PREAMPLIFIER

def strip(time, electrons):
    return electrons * ELECTRON / 8e-9 * np.minimum(ramp(time, 100e-9, 1e-9),
                                                    1 - ramp(time, 108e-9, 1e-9))


def preamp_swing(time, current, gains):
    """dv = 1/Cf (i_mfp(v) dt - dq), 1/Cf by the sign of v, then the loop's rise."""
    negative, positive = gains
    ideal = np.zeros_like(time)
    for k in range(1, len(time)):
        charge = (current[k] + current[k - 1]) / 2 * STEP
        gain = positive if ideal[k - 1] > 0 else negative
        ideal[k] = ideal[k - 1] + gain * (mfp_current(ideal[k - 1]) * STEP - charge)
    rise = signal.lti([RISE["tau_zero"], 1],
                      np.polymul([RISE["tau_rise"], 1], [RISE["tau_pole"], 1]))
    return signal.lsim(rise, ideal, time)[1]


def density_preamp(frequency, detector):
    parallel, white, flicker = PREAMP_NOISE
    return parallel + (2 * math.pi * frequency * (detector + INPUT))**2 * (white + flicker / frequency)


def write_preamp(folder, gains):
    write_scalars(folder / "preamp_op.txt", {"pre_out_v": PRE_OUT, "in_v": IN})
    time = np.arange(0, 250e-9 + STEP / 2, STEP)
    for index, electrons in enumerate(CHARGES):
        current = strip(time, electrons)
        write_table(folder / f"preamp_pulse_{index}.txt", {
            "time": time, "v(pre_out)": PRE_OUT + preamp_swing(time, current, gains),
            "i(vstrip)": current})
    write_scalars(folder / "preamp_pulses.txt",
                  {f"pulse_{index}": electrons for index, electrons in enumerate(CHARGES)})
    frequency = np.logspace(3, 9, 121)
    for suffix, detector in (("0", 0.0), ("20p", 20e-12)):
        write_table(folder / f"preamp_noise_{suffix}.txt", {
            "frequency": frequency, "inoise_spectrum": np.sqrt(density_preamp(frequency, detector))})


# SHAPER

def shaper_linear(time, step):
    """Shaper and follower for a preamplifier swing, from the roots of their transfer.

    Cc s (s + c + g)/(s + c) couples the swing into the summing node, with g = 1/(Rpz Cc)
    and c = 1/(Rpz Cb). Time runs in ns here so the polynomials stay well scaled.
    """
    ns = {name: value * 1e9 for name, value in SHAPER.items() if name.startswith("tau")}
    g, c = 1 / ns["tau_pz"], 1 / ns["tau_block"]
    wn, zeta = 1 / ns["tau_2"], SHAPER["damping"]
    numerator = -SHAPER["gain"] * ns["tau_d"] * np.poly([0.0, -(c + g)])
    denominator = ns["tau_d"] * np.poly([-c, -1 / ns["tau_d"]])
    denominator = np.polymul(denominator, np.array([1, 2 * zeta * wn, wn**2]) / wn**2)
    shaper = signal.lsim(signal.lti(numerator, denominator), step, time * 1e9)[1]
    follower = signal.lti([SHAPER["buffer_gain"]], [ns["tau_buffer"], 1])
    return shaper, signal.lsim(follower, shaper, time * 1e9)[1]


def distort(linear, polarity_gains):
    positive, negative = polarity_gains
    output = np.where(linear > 0, positive, negative) * linear
    return output + COEFFICIENTS[0] * linear**2 + COEFFICIENTS[1] * linear**3


def write_shaper(folder, polarity_gains):
    write_scalars(folder / "shaper_op.txt", {"sha_out_v": SHA_OUT, "out_v": OUT})
    # as in the deck, only the two smallest steps run long enough to show the cell's tail
    time = np.arange(0, 0.8e-6 + STEP / 2, STEP)
    unit = ramp(time, 100e-9, 5e-9)
    sha, out = shaper_linear(time, unit)
    for index, amplitude in enumerate(AMPLITUDES):
        kept = time <= (0.8e-6 if abs(amplitude) < 0.01 else 0.4e-6)
        write_table(folder / f"shaper_step_{index}.txt", {
            "time": time[kept], "v(sha_out)": SHA_OUT + amplitude * sha[kept],
            "v(out)": OUT + distort(amplitude * out[kept], polarity_gains),
            "v(pre_out)": PRE_OUT + amplitude * unit[kept]})
    (folder / "shaper_steps.txt").write_text(
        "".join(f"step_{index} = {amplitude}\n" for index, amplitude in enumerate(AMPLITUDES)))
    white, flicker, summing = SHAPER_NOISE
    frequency = np.logspace(3, 9, 121)
    write_table(folder / "shaper_noise.txt", {
        "frequency": frequency,
        "inoise_spectrum": np.sqrt(white + flicker / frequency + summing / frequency**2)})


# MFP AND PREAMPLIFIER FIT

def test_mfp_table_keeps_the_sign_of_each_sweep(tmp_path):
    write_mfp(tmp_path)
    swing, current = fit.mfp_table(tmp_path, {"pre_out_v": PRE_OUT, "in_v": IN})
    assert swing[0] == pytest.approx(-350e-9 * MFP)  # the point at 350 nA still holds IN
    assert swing[-1] == pytest.approx(40e-9 * MFP)
    assert np.all(np.diff(swing) > 0)
    np.testing.assert_allclose(current, -swing / MFP, rtol=1e-9, atol=1e-15)


@pytest.fixture(scope="module", params=list(POLARITY))
def fitted_preamp(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("preamp")
    gains, _ = POLARITY[request.param]
    write_mfp(folder)
    write_preamp(folder, gains)
    return gains, fit.fit_preamp(folder)


def test_preamp_fit_returns_the_charge_gain_of_each_polarity(fitted_preamp):
    (negative, positive), (preamp, _, quality) = fitted_preamp
    assert preamp.charge_gain_negative == pytest.approx(negative, rel=1e-3)
    assert preamp.charge_gain_positive == pytest.approx(positive, rel=1e-3)
    assert quality < 0.01


def test_preamp_fit_returns_mfp_and_the_rise(fitted_preamp):
    (negative, positive), (preamp, _, _) = fitted_preamp
    assert preamp.resistance == pytest.approx(MFP, rel=1e-6)
    assert preamp.tau_reset == pytest.approx(MFP * 2 / (negative + positive), rel=1e-3)
    for name, value in RISE.items():
        assert getattr(preamp, name) == pytest.approx(value, rel=0.02)
    assert preamp.returned_current(-0.2) == pytest.approx(0.2 / MFP, rel=1e-6)
    assert preamp.returned_current(0.05) == pytest.approx(-0.05 / MFP, rel=1e-6)


def test_preamp_fit_returns_the_noise_densities(fitted_preamp):
    _, (preamp, noise, _) = fitted_preamp
    assert noise == pytest.approx(PREAMP_NOISE, rel=0.01)
    assert preamp.input_capacitance == pytest.approx(INPUT, rel=0.01)


def test_preamp_fit_refuses_the_compared_charge(tmp_path):
    write_mfp(tmp_path)
    write_preamp(tmp_path, POLARITY["positive larger"][0])
    (tmp_path / "preamp_pulses.txt").write_text("pulse_0 = -48000\npulse_1 = -12000\n"
                                                "pulse_2 = 24000\npulse_3 = 48000\n")
    with pytest.raises(fit.FitError, match="compared on"):
        fit.fit_preamp(tmp_path)


def test_preamp_fit_needs_both_polarities(tmp_path):
    write_mfp(tmp_path)
    write_preamp(tmp_path, POLARITY["positive larger"][0])
    (tmp_path / "preamp_pulses.txt").write_text("pulse_2 = 12000\npulse_3 = 48000\n")
    with pytest.raises(fit.FitError, match="both polarities"):
        fit.fit_preamp(tmp_path)


def test_preamp_fit_without_a_pulse_fails(tmp_path):
    write_mfp(tmp_path)
    write_preamp(tmp_path, POLARITY["positive larger"][0])
    (tmp_path / "preamp_pulse_3.txt").unlink()
    with pytest.raises(MeasureError, match="preamp_pulse_3.txt"):
        fit.fit_preamp(tmp_path)


# SHAPER FIT

@pytest.fixture(scope="module", params=list(POLARITY))
def fitted_shaper(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("shaper")
    _, polarity_gains = POLARITY[request.param]
    write_shaper(folder, polarity_gains)
    return polarity_gains, fit.fit_shaper(folder), fit.shaper_noise(folder)


def test_shaper_fit_returns_the_linear_part_and_the_cell(fitted_shaper):
    _, (shaper, baseline, _), _ = fitted_shaper
    for name, value in SHAPER.items():
        assert getattr(shaper, name) == pytest.approx(value, rel=0.01), name
    assert baseline == OUT


def test_shaper_fit_returns_the_gain_of_each_polarity(fitted_shaper):
    polarity_gains, (shaper, _, error), _ = fitted_shaper
    assert shaper.polarity_gains == pytest.approx(polarity_gains, rel=2e-3)
    assert shaper.coefficients[:2] == pytest.approx(COEFFICIENTS, rel=0.05)
    assert error < 2e-3


def test_shaper_fit_returns_the_noise_densities(fitted_shaper):
    _, _, noise = fitted_shaper
    assert noise == pytest.approx(SHAPER_NOISE, rel=0.01)


def test_shaper_fit_without_a_cell_leaves_it_out(tmp_path, monkeypatch):
    monkeypatch.setitem(SHAPER, "tau_pz", 1e3)
    write_shaper(tmp_path, (1.0, 1.0))
    shaper, _, _ = fit.fit_shaper(tmp_path)
    assert shaper.tau_pz == 0 and shaper.tau_block == 0
    assert shaper.tau_d == pytest.approx(SHAPER["tau_d"], rel=0.01)


def test_shaper_fit_with_a_growing_tail_fails(tmp_path):
    write_shaper(tmp_path, (1.0, 1.0))
    for index, amplitude in enumerate(AMPLITUDES):
        path = tmp_path / f"shaper_step_{index}.txt"
        lines = path.read_text().splitlines()
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
        for row in rows:
            row[1] -= amplitude * max(row[0] - 400e-9, 0) * 1e6
        path.write_text("\n".join([lines[0]] + [" ".join(f"{v:.12e}" for v in row) for row in rows]))
    with pytest.raises(fit.FitError, match="tail"):
        fit.fit_shaper(tmp_path)


# FIGURES

def test_error_pct_of_a_known_pair():
    assert fit.error_pct(60.6, 60.0) == pytest.approx(1.0, abs=1e-9)
    assert fit.error_pct(58.8, 60.0) == pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.error_pct(60.0, 0.0)


@pytest.mark.parametrize("case", list(POLARITY))
def test_command_prints_the_agreement_and_each_polarity(tmp_path, monkeypatch, capsys, case):
    (negative, positive), polarity_gains = POLARITY[case]
    swing = np.linspace(-0.5, 0.5, 41)
    preamp = Preamplifier(negative, positive, 3e-9, 0.0, 0.0, 10e-12, 2e-12, swing, -swing / MFP)
    shaper = Shaper(8.0, 19e-9, 3e-9, 1.2, 0.9, 0.5e-9, polarity_gains=polarity_gains,
                    tau_pz=0.37e-6, tau_block=3.9e-6)
    channel = Channel(preamp, shaper, Noise(1e-27, 1e-18, 1e-13, 1e-16, 1e-10, 1e-3), 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(fit, "characterise", lambda folder: (channel, {"preamp_fit_rms_mv": 0.01}))
    monkeypatch.setattr(fit, "compare", lambda folder, channel: (
        {"peak_mv": 59.1, "peaking_ns": 19.5}, {"peak_mv": 60.0, "peaking_ns": 20.0}))

    assert fit.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(-1.5, abs=1e-4)
    assert float(printed["cf_negative_ff"]) == pytest.approx(1e15 / negative, rel=1e-5)
    assert float(printed["cf_positive_ff"]) == pytest.approx(1e15 / positive, rel=1e-5)
    assert float(printed["gain_positive"]) == pytest.approx(polarity_gains[0], rel=1e-5)
    assert float(printed["gain_negative"]) == pytest.approx(polarity_gains[1], rel=1e-5)
    assert float(printed["tau_pz_ns"]) == pytest.approx(370, rel=1e-5)
    assert float(printed["tau_block_ns"]) == pytest.approx(3900, rel=1e-5)
    parameters = json.loads((tmp_path / "parameters.json").read_text())
    assert parameters["shaper"]["tau_block"] == pytest.approx(3.9e-6)
    assert Channel.from_parameters(parameters).shaper == shaper


def test_command_fails_on_a_flat_channel(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(fit, "characterise", lambda folder: (None, {}))
    monkeypatch.setattr(fit, "compare", lambda folder, channel: (
        {"peak_mv": 59.1, "peaking_ns": 19.5}, {"peak_mv": 0.0, "peaking_ns": 20.0}))
    assert fit.main() == 1
    assert "not positive" in capsys.readouterr().err


def test_shaper_level_comes_from_the_mfp_operating_point(tmp_path):
    write_mfp(tmp_path)
    fit.write_level(tmp_path)
    assert (tmp_path / "pre_out_level.spice").read_text() == ".param pre_out_level=0.83\n"
    (tmp_path / "mfp_op.txt").write_text(f"in_v = {IN}\n")
    with pytest.raises(MeasureError, match="pre_out_v"):
        fit.write_level(tmp_path)
