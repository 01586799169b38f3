import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from khasp import fit
from khasp.measure import MeasureError
from khasp.model import ELECTRON, Channel, Noise, Preamplifier, Shaper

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
