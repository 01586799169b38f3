import math
import runpy
import shutil
from pathlib import Path

import numpy as np
import pytest

from khasp import fit
from khasp.measure import MeasureError
from khasp.model import ELECTRON, Channel, Noise, Preamplifier, Shaper, strip_current

CASES = Path(__file__).parent / "cases"
FEEDBACK = 200e-15  # F
TAU = 10e-9  # s


def preamp(resistance=1e12, tau_rise=TAU, input_capacitance=2e-12):
    swing = np.linspace(-1.0, 1.0, 21)
    return Preamplifier(1 / FEEDBACK, 1 / FEEDBACK, tau_rise, 0.0, 0.0, 10e-12, input_capacitance,
                        swing, -swing / resistance)


def quiet():
    return Noise(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


# PULSE SHAPE

def test_cr_rc2_peak_and_peaking_time_match_the_closed_form():
    """Equal time constants give (t/tau)^2/2 exp(-t/tau), peaking at 2 tau with 2/e^2."""
    channel = Channel(preamp(), Shaper(1.0, TAU, 0.0, 1.0, 1.0, TAU), quiet())
    step = 0.01e-9
    time = np.arange(0.0, 100e-9, step)
    charge = 24000 * ELECTRON
    current = np.zeros_like(time)
    current[1] = charge / step

    out, out_of_range = channel.respond(time, current, 10e-12)
    assert not out_of_range.any()
    expected = charge / FEEDBACK * 2 * math.exp(-2)
    assert out.max() == pytest.approx(expected, rel=5e-3)
    assert time[np.argmax(out)] - time[1] == pytest.approx(2 * TAU, rel=5e-3)


def test_positive_charge_gives_a_positive_pulse():
    channel = Channel(preamp(), Shaper(8.0, 19e-9, 3e-9, 1.2, 0.9, 0.5e-9), quiet(), baseline=1.0)
    time, out, _ = channel.pulse(24000)
    assert out.max() - 1.0 > 0.01
    assert 1.0 - out.min() < 0.5 * (out.max() - 1.0)


def test_rise_scales_with_the_total_input_capacitance():
    amplifier = preamp(input_capacitance=2e-12)
    _, denominator = amplifier.rise(22e-12)
    assert denominator[0] == pytest.approx(2 * TAU)


def test_mfp_table_sets_the_reset_time_constant():
    amplifier = preamp(resistance=2e6)
    assert amplifier.resistance == pytest.approx(2e6)
    assert amplifier.tau_reset == pytest.approx(2e6 * FEEDBACK)


def test_current_beyond_mfp_leaves_the_range():
    amplifier = preamp(resistance=2e6)
    time = np.arange(0.0, 10e-6, 1e-9)
    _, out_of_range = amplifier.respond(time, np.full_like(time, 1e-6), 10e-12)
    assert out_of_range[-1]


# POLARITY

@pytest.mark.parametrize("negative, positive", [(1 / 220e-15, 1 / 240e-15), (1 / 240e-15, 1 / 220e-15)])
def test_charge_gain_follows_the_sign_of_the_swing(negative, positive):
    """Positive charge pulls the output down, so its step is Q/Cf of a negative swing."""
    swing = np.linspace(-1.0, 1.0, 21)
    amplifier = Preamplifier(negative, positive, 0.0, 0.0, 0.0, 10e-12, 2e-12, swing, 0 * swing)
    time = np.arange(0.0, 200e-9, 0.1e-9)
    for electrons, gain in ((24000, negative), (-24000, positive)):
        step, _ = amplifier.respond(time, strip_current(time, electrons), 10e-12)
        assert step[-1] == pytest.approx(-electrons * ELECTRON * gain, rel=1e-9)


@pytest.mark.parametrize("gains", [(1.02, 0.98), (0.98, 1.02)])
def test_distortion_takes_the_gain_of_each_polarity(gains):
    shaper = Shaper(8.0, 19e-9, 3e-9, 1.2, 0.9, 0.0, polarity_gains=gains, coefficients=(0.5,))
    output = shaper.distort(np.array([0.1, -0.1]))
    assert output == pytest.approx([0.1 * gains[0] + 0.005, -0.1 * gains[1] + 0.005], rel=1e-12)


# POLE-ZERO CELL
# Rf Cf of 375 ns, and Cb ten times Cc with Rpz set so that c + g = a

RESET = 375e-9  # s, Rf Cf
BLOCK_RATIO = 10  # Cb/Cc
TAU_PZ = RESET * (1 + 1 / BLOCK_RATIO)  # s, Rpz Cc, from 1/(Rpz Cb) + 1/(Rpz Cc) = 1/(Rf Cf)


def cell_shaper(tau_pz=TAU_PZ, tau_block=TAU_PZ * BLOCK_RATIO):
    return Shaper(8.0, 19e-9, 3e-9, 1.2, 0.9, 0.6e-9, tau_pz=tau_pz, tau_block=tau_block)


def test_cell_multiplies_the_transfer_by_its_factor():
    frequency = np.array([1e3, 1e5, 3e5, 1e6, 1e7, 1e8])
    omega = 2j * math.pi * frequency
    g, c = 1 / TAU_PZ, 1 / (TAU_PZ * BLOCK_RATIO)
    ratio = cell_shaper().transfer(frequency) / cell_shaper(0.0, 0.0).transfer(frequency)
    assert ratio == pytest.approx((omega + c + g) / (omega + c), rel=1e-9)
    assert abs(ratio[0]) == pytest.approx(1 + BLOCK_RATIO, rel=1e-3)
    assert abs(ratio[-1]) == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("tau_pz, tau_block", [(0.0, 4e-6), (4e-7, 0.0)])
def test_a_zero_time_constant_means_no_cell(tau_pz, tau_block):
    frequency = np.geomspace(1e3, 1e9, 13)
    assert cell_shaper(tau_pz, tau_block).transfer(frequency) == pytest.approx(
        cell_shaper(0.0, 0.0).transfer(frequency), rel=1e-12)


def shaper_at(shaper, s):
    system = shaper.system()
    return np.polyval(system.num, s) / np.polyval(system.den, s)


def test_matched_cell_leaves_one_exponential_of_rate_c():
    """The preamplifier's A exp(-a t) through (s + c + g)/(s + c) with c + g = a is
    A/(s + c), so long after the fast poles the output is A H(-c) exp(-c t), where H is
    the shaper without the cell."""
    amplitude = -0.015  # V
    time = np.arange(0.0, 3e-6, 0.1e-9)
    out = cell_shaper().linear(time, amplitude * np.exp(-time / RESET))
    c = 1 / (TAU_PZ * BLOCK_RATIO)
    assert c == pytest.approx(1 / RESET / (1 + BLOCK_RATIO), rel=1e-12)  # a Cc/(Cc + Cb)
    expected = amplitude * shaper_at(cell_shaper(0.0, 0.0), -c) * np.exp(-c * time)
    late = time > 400e-9
    assert out[late] == pytest.approx(expected[late], rel=2e-3)


def test_matched_cell_shrinks_the_tail_after_a_pulse():
    """After a strip pulse the tail without the cell is the residue at -a and with it the
    residue at -c, each through the preamplifier's rise and the shaper. Their ratio
    starts near Cc/(Cc + Cb)."""
    swing = np.linspace(-1.0, 1.0, 201)
    resistance = RESET / FEEDBACK
    amplifier = Preamplifier(1 / FEEDBACK, 1 / FEEDBACK, 4e-9, 0.0, 0.0, 10e-12, 2e-12,
                             swing, -swing / resistance)
    tails = []
    for shaper in (cell_shaper(0.0, 0.0), cell_shaper()):
        time, out, current = Channel(amplifier, shaper, quiet(), 1.0).pulse(24000, stop=1.5e-6)
        tails.append(out - 1.0)
    a, c = 1 / RESET, 1 / (TAU_PZ * BLOCK_RATIO)
    rise = np.poly1d([4e-9, 1])

    def residue(rate):
        charge = np.trapezoid(current * np.exp(rate * time), time)
        return -charge / FEEDBACK * shaper_at(cell_shaper(0.0, 0.0), -rate) / rise(-rate)

    late = (time > 400e-9) & (time < 1.5e-6)
    assert tails[0][late] == pytest.approx(residue(a) * np.exp(-a * time[late]), rel=5e-3)
    assert tails[1][late] == pytest.approx(residue(c) * np.exp(-c * time[late]), rel=5e-3)
    start = 150e-9
    ratio = residue(c) * math.exp(-c * start) / (residue(a) * math.exp(-a * start))
    assert ratio == pytest.approx(1 / (1 + BLOCK_RATIO), rel=0.1)


# NOISE

def test_enc_of_white_series_noise_matches_cr_rc():
    """CR-RC with equal tau: ENC = e_n C e / sqrt(8 tau), in charge."""
    white = (2e-9)**2  # V^2/Hz
    detector, input_capacitance = 10e-12, 2e-12
    noise = Noise(0.0, white, 0.0, 0.0, 0.0, 0.0)
    channel = Channel(preamp(input_capacitance=input_capacitance, tau_rise=TAU),
                      Shaper(3.0, TAU, 0.0, 1.0, 1.0, 0.0), noise)
    peak_per_electron = ELECTRON / FEEDBACK * 3.0 / math.e

    enc = channel.enc(detector, peak_per_electron, band=(1.0, 1e12))
    total = detector + input_capacitance
    expected = math.sqrt(white) * total * math.e / math.sqrt(8 * TAU) / ELECTRON
    assert enc == pytest.approx(expected, rel=1e-2)


def test_enc_grows_with_detector_capacitance():
    noise = Noise(1e-27, (2e-9)**2, 1e-13, 0.0, 0.0, 0.0)
    channel = Channel(preamp(resistance=2e6), Shaper(8.0, 19e-9, 3e-9, 1.2, 0.9, 0.0), noise)
    enc = [channel.enc(detector, 1e-7) for detector in (0.0, 10e-12, 20e-12, 30e-12)]
    assert np.all(np.diff(enc) > 0)


# FIT INPUTS

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasureError, match="mfp_op.txt"):
        fit.fit_preamp(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "mfp_op.txt").write_text("pre_out_v = 8.3e-01\nin_v = 8.3e-01\n")
    shutil.copy(CASES / "garbled_field.txt", tmp_path / "mfp_in.txt")
    with pytest.raises(MeasureError, match="mfp_in.txt"):
        fit.fit_preamp(tmp_path)


def test_every_case_file_is_written_by_its_generator():
    written = runpy.run_path(str(CASES / "make_cases.py"))["cases"]()
    committed = {path.name for path in CASES.iterdir() if path.is_file()} - {"make_cases.py"}
    assert committed == set(written)
    for name, text in written.items():
        assert (CASES / name).read_text() == text, name


def test_failing_simulation_fails(tmp_path):
    with pytest.raises(fit.FitError, match="failing_deck"):
        fit.simulate(CASES / "failing_deck.spice", tmp_path)


def signoff_run(folder, monkeypatch):
    for variable, name in (("SIGNOFF_HEADER", "models.spice"), ("SIGNOFF_NETLIST", "netlist.spice")):
        (folder / name).write_text("* empty\n")
        monkeypatch.setenv(variable, str(folder / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_command_exits_non_zero_on_a_failed_block(tmp_path, monkeypatch, capsys):
    signoff_run(tmp_path, monkeypatch)
    monkeypatch.setattr(fit, "simulate", lambda deck, folder: None)
    assert fit.main() == 1
    assert "mfp_op.txt" in capsys.readouterr().err
    assert (tmp_path / "cells.spice").read_text() == "* empty\n"


def test_command_exits_non_zero_without_its_netlist(tmp_path, monkeypatch, capsys):
    signoff_run(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert fit.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
