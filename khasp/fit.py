import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from khasp import measure
from khasp.measure import MeasureError, read_scalars, read_table, real_column
from khasp.post import run_folder, show
from khasp.model import (ELECTRON, Channel, ModelError, Noise, Preamplifier, Shaper, strip_current,
                          transient)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
DETECTOR = 10e-12  # F, as in the pulse bench
ELECTRONS = 24000
NOISE_RUNS = {"0": 0.0, "20p": 20e-12}  # file suffix: detector capacitance
NOISE_FIT_BAND = (1e4, 1e8)  # Hz
STEP = 0.1e-9  # s, grid of the fits
NONLINEAR_ORDER = 4

# the project's ngspice set-up, written into each run folder
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
SPICE_FAILURE = re.compile(r"^\s*error|timestep too small|singular matrix|aborted",
                           re.IGNORECASE | re.MULTILINE)


class FitError(Exception):
    pass


# SIMULATION

def simulate(deck, folder):
    """Run one deck in batch mode in `folder`; a non-zero exit or an error line fails."""
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FitError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    failure = SPICE_FAILURE.search(text)
    if failure:
        line = text[failure.start():].strip().splitlines()[0]
        raise FitError(f"{deck.name}: {line!r} in {log}")


def run_netlists(folder):
    """The run's models and cells, under the names that the decks include."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ.get(variable, ""))
        if not os.environ.get(variable) or not source.is_file():
            raise FitError(f"{variable} does not name a file")
        target = folder / name
        if not target.exists() or source.resolve() != target.resolve():
            shutil.copyfile(source, target)


def channel_netlist(folder):
    """The channel's top level alone, because its blocks come from the run's netlist."""
    lines = (ROOT / "spice" / "khasp_channel.spice").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include")]
    (folder / "khasp_channel.spice").write_text("\n".join(kept) + "\n")


def on_grid(table, name, stop=None):
    time = real_column(table, "time")
    stop = time[-1] if stop is None else stop
    grid = np.arange(0.0, stop + STEP / 2, STEP)
    return grid, np.interp(grid, time, real_column(table, name))


def converged(result, what):
    if not result.success:
        raise FitError(f"{what}: fit did not converge ({result.message})")
    return result.x


# PREAMPLIFIER

def mfp_table(folder, operating_point):
    """Output swing against input current, while the loop holds IN within 2 mV."""
    parts = []
    for name, sign in (("mfp_in.txt", 1), ("mfp_out.txt", -1)):
        table = read_table(folder / name)
        current = sign * real_column(table, "i-sweep")
        swing = real_column(table, "v(pre_out)") - operating_point["pre_out_v"]
        held = np.abs(real_column(table, "v(in)") - operating_point["in_v"]) < 2e-3
        end = len(held) if held.all() else int(np.argmin(held))
        if end < 3:
            raise FitError(f"{folder / name}: IN moves 2 mV within two points of the sweep")
        parts.append((swing[:end], current[:end]))
    (swing_in, current_in), (swing_out, current_out) = parts
    swing = np.concatenate([swing_in[::-1], swing_out[1:]])
    current = np.concatenate([current_in[::-1], current_out[1:]])
    if np.any(np.diff(swing) <= 0):
        raise FitError(f"{folder}: the Mfp sweep is not monotonic in output swing")
    return swing, current


def log_fit(frequency, measured, density, guess, what):
    """Fit densities in log measure; every parameter is positive and fitted as its logarithm."""
    def residual(log_parameters):
        parameters = np.exp(log_parameters)
        return np.concatenate([np.log(density(frequency, key, *parameters)) - np.log(values)
                               for key, values in measured.items()])
    result = optimize.least_squares(residual, np.log(guess), method="lm")
    return np.exp(converged(result, f"{what} noise"))


def preamp_noise(folder):
    measured = {}
    for suffix, detector in NOISE_RUNS.items():
        table = read_table(folder / f"preamp_noise_{suffix}.txt")
        frequency = real_column(table, "frequency")
        band = (frequency >= NOISE_FIT_BAND[0]) & (frequency <= NOISE_FIT_BAND[1])
        measured[detector] = real_column(table, "inoise_spectrum")[band]**2
    frequency = frequency[band]

    def density(f, detector, parallel, white, flicker, capacitance):
        return parallel + (2 * math.pi * f * (detector + capacitance))**2 * (white + flicker / f)

    return log_fit(frequency, measured, density, [1e-26, 1e-18, 1e-12, 3e-12], "preamplifier")


def preamp_pulses(folder, level):
    """Each pulse's charge, strip current and output swing on the fit grid, by charge.

    The model is compared with the channel at 24,000 e, so a pulse of that size here
    would let the comparison replay the fit.
    """
    charges = read_scalars(folder / "preamp_pulses.txt")
    pulses = []
    for name, electrons in sorted(charges.items(), key=lambda item: item[1]):
        if abs(electrons) == ELECTRONS:
            raise FitError(f"{folder / 'preamp_pulses.txt'}: {name} carries the {ELECTRONS} e "
                           "that the model is compared on")
        time, response = on_grid(read_table(folder / f"preamp_{name}.txt"), "v(pre_out)")
        pulses.append((electrons, time, strip_current(time, electrons), response - level))
    if not (pulses[0][0] < 0 < pulses[-1][0]):
        raise FitError(f"{folder / 'preamp_pulses.txt'}: pulses of both polarities are needed")
    return pulses


def fit_preamp(folder):
    swing, current = mfp_table(folder, read_scalars(folder / "mfp_op.txt"))
    parallel, white, flicker, capacitance = preamp_noise(folder)

    # charge gains and rise from pulses of each polarity; Mfp's table sets the reset
    operating_point = read_scalars(folder / "preamp_op.txt")
    pulses = preamp_pulses(folder, operating_point["pre_out_v"])

    def preamp(parameters):
        negative, positive, *taus = parameters
        return Preamplifier(negative * 1e12, positive * 1e12, *(tau * 1e-9 for tau in taus),
                            DETECTOR, capacitance, swing, current)

    # each pulse in mV per 24,000 e, so the large ones do not outweigh the small
    def residual(parameters):
        amplifier = preamp(parameters)
        return np.concatenate([(amplifier.respond(time, strip, DETECTOR)[0] - response)
                               * 1e3 * ELECTRONS / abs(electrons)
                               for electrons, time, strip, response in pulses])

    electrons, _, _, response = pulses[-1]
    gain = abs(response).max() / (electrons * ELECTRON) * 1e-12
    result = optimize.least_squares(residual, [gain, gain, 4.0, 8.0, 12.0],
                                    bounds=([0.1, 0.1, 0.1, 0.0, 0.0], [100, 100, 100, 200, 200]))
    fitted = converged(result, "preamplifier pulses")
    quality = float(np.sqrt(np.mean(result.fun**2)))
    return preamp(fitted), (parallel, white, flicker), quality


# SHAPER AND BUFFER

def shaper_steps(folder):
    """Each step's amplitude with its waveforms on the fit grid."""
    amplitudes = read_scalars(folder / "shaper_steps.txt")
    steps = []
    for name, amplitude in sorted(amplitudes.items(), key=lambda item: item[1]):
        table = read_table(folder / f"shaper_{name}.txt")
        time, pre = on_grid(table, "v(pre_out)")
        _, sha = on_grid(table, "v(sha_out)")
        _, out = on_grid(table, "v(out)")
        steps.append((amplitude, time, pre, sha, out))
    if len(steps) < 4:
        raise FitError(f"{folder / 'shaper_steps.txt'}: {len(steps)} steps, four or more needed")
    return steps


def pole_zero_guess(time, pre, sha, gain_tau_d):
    """First guess of tau_pz and tau_block in us, from the tail of a held unit step.

    Long after the step the shaper output is -gain tau_d g exp(-c t) with g = 1/tau_pz and
    c = 1/tau_block. Returns None when the tail is under 0.1% of the peak, as with no cell.
    """
    start = time[np.argmax(np.abs(pre) >= 0.5)]
    late = time > (start + time[-1]) / 2
    tail = sha[late]
    if np.abs(tail).max() < 1e-3 * np.abs(sha).max():
        return None
    if not np.all(tail < 0):
        raise FitError("the shaper's tail after a held step changes sign, which no cell gives")
    slope, intercept = np.polyfit(time[late] - start, np.log(-tail), 1)
    if not slope < 0:
        raise FitError("the shaper's tail after a held step grows instead of decaying")
    return gain_tau_d / math.exp(intercept) * 1e6, -1 / slope * 1e6


def signed_peak(values, polarity):
    return polarity * np.max(polarity * values)


def fit_shaper(folder):
    operating_point = read_scalars(folder / "shaper_op.txt")
    steps = shaper_steps(folder)
    baseline = {"pre": steps[0][2][0], "sha": operating_point["sha_out_v"],
                "out": operating_point["out_v"]}

    # linear part from the odd response of the two smallest steps
    small = sorted(steps, key=lambda step: abs(step[0]))[:2]
    if small[0][0] * small[1][0] >= 0:
        raise FitError(f"{folder}: the two smallest steps are not of opposite sign")
    (first, time, *one), (second, _, *other) = small
    pre, sha, out = ((a - b) / (first - second) for a, b in zip(one, other))

    def shaper_of(gain, tau_d, tau_2, damping, tau_pz=0.0, tau_block=0.0, buffer_gain=1.0,
                  tau_buffer=0.0):
        return Shaper(gain, tau_d * 1e-9, tau_2 * 1e-9, damping, buffer_gain, tau_buffer * 1e-9,
                      tau_pz=tau_pz * 1e-6, tau_block=tau_block * 1e-6)

    def shaper_residual(parameters):
        return (shaper_of(*parameters).linear(time, pre) - sha) * 1e2

    guess, low, high = [8.0, 20.0, 4.0, 1.0], [0.1, 1, 0.1, 0.2], [50, 200, 100, 10]
    tail = pole_zero_guess(time, pre, sha, guess[0] * guess[1] * 1e-9)
    if tail:
        guess, low, high = guess + list(tail), low + [0.01, 0.01], high + [100, 1000]
    linear = converged(optimize.least_squares(shaper_residual, guess, bounds=(low, high),
                                              x_scale="jac"), "shaper step")

    def buffer_residual(parameters):
        return (transient([parameters[0]], [parameters[1] * 1e-9, 1.0], time, sha) - out) * 1e2

    buffer_gain, tau_buffer = converged(optimize.least_squares(
        buffer_residual, [0.9, 0.5], bounds=([0.1, 0.0], [1.5, 50])), "buffer")
    gain, tau_d, tau_2, damping, tau_pz, tau_block = (*linear, 0.0, 0.0)[:6]
    shaper = shaper_of(gain, tau_d, tau_2, damping, tau_pz, tau_block, buffer_gain, tau_buffer)

    # nonlinearity from the peaks of every step, each weighed by its size
    linear_peaks, peaks = [], []
    for amplitude, time, pre, sha, out in steps:
        polarity = -np.sign(amplitude)
        linear = shaper.linear(time, pre - baseline["pre"])
        linear_peaks.append(signed_peak(linear, polarity))
        peaks.append(signed_peak(out - baseline["out"], polarity))
    linear_peaks, peaks = np.array(linear_peaks), np.array(peaks)
    basis = np.column_stack([np.where(linear_peaks > 0, linear_peaks, 0.0),
                             np.where(linear_peaks < 0, linear_peaks, 0.0)]
                            + [linear_peaks**order for order in range(2, NONLINEAR_ORDER + 1)])
    weight = 1 / np.abs(linear_peaks)
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], peaks * weight, rcond=None)
    shaper.polarity_gains = tuple(float(value) for value in solution[:2])
    shaper.coefficients = tuple(float(value) for value in solution[2:])
    error = float(np.max(np.abs(shaper.distort(linear_peaks) / peaks - 1)))
    return shaper, baseline["out"], error


def shaper_noise(folder):
    table = read_table(folder / "shaper_noise.txt")
    frequency = real_column(table, "frequency")
    band = (frequency >= NOISE_FIT_BAND[0]) & (frequency <= NOISE_FIT_BAND[1])

    def density(f, _, white, flicker, summing):
        return white + flicker / f + summing / f**2

    return log_fit(frequency[band], {None: real_column(table, "inoise_spectrum")[band]**2}, density,
                   [1e-16, 1e-10, 1e-3], "shaper")


# COMMAND BENCH

def write_level(folder):
    """PRE_OUT's DC for the shaper deck, from the Mfp deck's operating point at this corner."""
    level = read_scalars(folder / "mfp_op.txt")["pre_out_v"]
    (folder / "pre_out_level.spice").write_text(f".param pre_out_level={level:.9g}\n")


def error_pct(model_peak, transistor_peak):
    """The model's peak against the transistors', in percent of the latter."""
    if not transistor_peak > 0:
        raise FitError(f"transistor peak of {transistor_peak!r} is not positive")
    return 100 * (model_peak - transistor_peak) / transistor_peak


def characterise(folder):
    """Block runs and fits; returns the channel model and the fit's own figures."""
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    run_netlists(folder)
    simulate(DECKS / "mfp.spice", folder)
    write_level(folder)
    for block in ("preamp", "shaper"):
        simulate(DECKS / f"{block}.spice", folder)
    preamp, (parallel, white, flicker), preamp_quality = fit_preamp(folder)
    shaper, baseline, nonlinear_error = fit_shaper(folder)
    shaper_white, shaper_flicker, shaper_summing = shaper_noise(folder)
    noise = Noise(parallel, white, flicker, shaper_white, shaper_flicker, shaper_summing)
    quality = {"preamp_fit_rms_mv": preamp_quality, "nonlinear_fit_pct": 100 * nonlinear_error}
    return Channel(preamp, shaper, noise, baseline), quality


def pulse_figures(time, out, current):
    return measure.pulse_figures(time, out, current, 1, ELECTRONS)


def compare(folder, channel):
    """Model against the whole channel for 24,000 e at 10 pF."""
    channel_netlist(folder)
    simulate(DECKS / "channel.spice", folder)
    table = read_table(folder / "channel_pulse.txt")
    transistors = pulse_figures(real_column(table, "time"), real_column(table, "v(out)"),
                                real_column(table, "i(vstrip)"))
    model = pulse_figures(*channel.pulse(ELECTRONS, DETECTOR))
    return model, transistors


def main():
    try:
        folder = run_folder()
        channel, quality = characterise(folder)
        model, transistors = compare(folder, channel)
        agreement = error_pct(model["peak_mv"], transistors["peak_mv"])
    except (FitError, MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(json.dumps(channel.parameters(), indent=1))

    preamp, shaper = channel.preamp, channel.shaper
    show("error_pct", agreement)
    show("model_peak_mv", model["peak_mv"])
    show("transistor_peak_mv", transistors["peak_mv"])
    show("model_peaking_ns", model["peaking_ns"])
    show("transistor_peaking_ns", transistors["peaking_ns"])
    show("cf_negative_ff", 1e15 / preamp.charge_gain_negative)
    show("cf_positive_ff", 1e15 / preamp.charge_gain_positive)
    show("rf_mohm", preamp.resistance * 1e-6)
    show("tau_reset_ns", preamp.tau_reset * 1e9)
    show("tau_rise_ns", preamp.tau_rise * 1e9)
    show("tau_zero_ns", preamp.tau_zero * 1e9)
    show("tau_pole_ns", preamp.tau_pole * 1e9)
    show("input_pf", preamp.input_capacitance * 1e12)
    show("shaper_gain", shaper.gain)
    show("tau_d_ns", shaper.tau_d * 1e9)
    show("tau_2_ns", shaper.tau_2 * 1e9)
    show("damping", shaper.damping)
    show("buffer_gain", shaper.buffer_gain)
    show("tau_buffer_ns", shaper.tau_buffer * 1e9)
    show("tau_pz_ns", shaper.tau_pz * 1e9)
    show("tau_block_ns", shaper.tau_block * 1e9)
    show("gain_positive", shaper.polarity_gains[0])
    show("gain_negative", shaper.polarity_gains[1])
    for name, value in quality.items():
        show(name, value)
    peak_per_electron = model["peak_mv"] * 1e-3 / ELECTRONS
    show("enc_e", channel.enc(DETECTOR, peak_per_electron))
    return 0


if __name__ == "__main__":
    sys.exit(main())
