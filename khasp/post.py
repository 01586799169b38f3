import math
import os
import sys
from pathlib import Path

import numpy as np

from khasp import measure
from khasp.measure import (MeasureError, column, complex_column, read_scalars, read_table,
                           real_column)

STARTUP_TOLERANCE = 1e-3     # V, on the preamplifier output and OUT
PREAMP_OFFSET_LIMIT = 5e-3   # V, preamplifier output against IN at the operating point
OPENING_SETTLE = 1e-9        # s after a write switch's opening edge, when its cell is read again
HELD_TOLERANCE = 1e-3        # V, held cell against OUT before the strip current


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the bench's files cannot be found")
    return Path(folder)


def show(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value!r}")
    print(f"{name} = {value:.6g}")


def signed_charge(folder):
    electrons = read_scalars(folder / "charge.txt")["electrons"]
    if electrons == 0:
        raise MeasureError(f"{folder / 'charge.txt'}: charge is zero")
    return electrons


def read_setup(path, names):
    values = read_scalars(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def pulse_of(table, node, electrons):
    polarity = 1 if electrons > 0 else -1
    return measure.pulse_figures(real_column(table, "time"), real_column(table, node),
                                 real_column(table, "i(vstrip)"), polarity, abs(electrons))


# BENCHES

def pulse(folder):
    electrons = signed_charge(folder)
    figures = pulse_of(read_table(folder / "pulse.txt"), "v(out)", electrons)
    for name in ("peak_mv", "peaking_ns", "spill_pct", "gain_mv_per_ke", "baseline_mv"):
        show(name, figures[name])


def linearity_runs(folder):
    """Each transient of the linearity bench, as its signed charge and its table."""
    listed = read_scalars(folder / "charges.txt")
    for index in range(len(listed)):
        yield listed[f"electrons_{index}"], read_table(folder / f"linearity_{index}.txt")


def linearity(folder):
    runs, peaks_mv = [], []
    shaper = {}
    for electrons, table in linearity_runs(folder):
        runs.append(electrons)
        figures = pulse_of(table, "v(out)", electrons)
        peaks_mv.append(math.copysign(figures["peak_mv"], electrons))
        shaper_out = real_column(table, "v(xchannel.sha_out)")
        shaper[electrons] = (shaper_out.min(), shaper_out.max())

    runs = np.array(runs)
    fit = measure.line_fit(runs / 1000, peaks_mv)
    show("gain_mv_per_ke", fit["gain_mv_per_ke"])
    show("error_pct", fit["error_pct"])
    largest = np.abs(runs).max()
    show("shaper_low_v", min(low for electrons, (low, _) in shaper.items() if abs(electrons) == largest))
    show("shaper_high_v", max(high for electrons, (_, high) in shaper.items() if abs(electrons) == largest))


def enc_of(folder):
    """ENC in electrons and the integrated output noise in V, of one noise bench run."""
    electrons = signed_charge(folder)
    total = read_scalars(folder / "noise_total.txt")["onoise_total"]
    figures = pulse_of(read_table(folder / "pulse.txt"), "v(out)", electrons)
    return measure.enc(total, figures["peak_mv"] * 1e-3, abs(electrons)), total


def noise(folder):
    enc, total = enc_of(folder)
    show("enc_e", enc)
    show("onoise_uv", total * 1e6)


LOOPS = {
    # name: (return-side node, summing node, probe suffix)
    "preamp": ("fb_pre", "in", "pre"),
    "shaper": ("fb_sha", "sum", "sha"),
}


def loop_gain(folder, loop):
    return_node, summing_node, probe = LOOPS[loop]
    voltage = read_table(folder / f"loop_{loop}_v.txt")
    current = read_table(folder / f"loop_{loop}_i.txt")
    freq = column(voltage, "frequency")
    if not np.array_equal(freq, column(current, "frequency")):
        raise MeasureError(f"loop {loop}: the two injections were swept over different frequencies")

    # Each ratio is the return side over the forward side
    tv = (-complex_column(voltage, f"v({return_node})")
          / complex_column(voltage, f"v({summing_node})"))
    ti = (complex_column(current, f"i(vreturn_{probe})")
          / complex_column(current, f"i(vinject_{probe})"))
    return measure.phase_margin(freq, measure.middlebrook(tv, ti))


def loop(folder):
    for loop_name in LOOPS:
        margin, crossover = loop_gain(folder, loop_name)
        show(f"{loop_name}_pm_deg", margin)
        show(f"{loop_name}_crossover_mhz", crossover * 1e-6)


def one_loop(loop_name):
    def figures(folder):
        margin, crossover = loop_gain(folder, loop_name)
        show("pm_deg", margin)
        show("crossover_mhz", crossover * 1e-6)
    return figures


STARTUP_ORDERS = ("together", "vddi_first", "vdd_first")


def settling_of_order(table, final):
    """Settling times of one power-up record, from the moment both supplies reach 90%."""
    time = real_column(table, "time")
    t0 = 0.0
    for supply in ("vdd", "vddi"):
        reached = np.nonzero(real_column(table, f"v({supply})") >= 0.9 * final[supply])[0]
        if len(reached) == 0:
            raise MeasureError(f"startup: {supply.upper()} never reaches 90% of {final[supply]:g} V "
                               f"in {table.path}")
        t0 = max(t0, float(time[reached[0]]))

    nodes = (("pre_out", "v(xchannel.pre_out)"), ("out", "v(out)"),
             ("mfs_gate", "v(xchannel.xshaper.gb)"))
    return {node: measure.settle_time(time, real_column(table, vector), final[node],
                                      STARTUP_TOLERANCE, t0)
            for node, vector in nodes}


def startup(folder):
    final = read_scalars(folder / "final.txt")
    if abs(final["pre_out"] - final["in"]) > PREAMP_OFFSET_LIMIT:
        raise MeasureError(f"startup: operating point has the preamplifier output "
                           f"{(final['pre_out'] - final['in']) * 1e3:.1f} mV from IN")

    latest = {}
    for order in STARTUP_ORDERS:
        settle = settling_of_order(read_table(folder / f"startup_{order}.txt"), final)
        show(f"settle_{order}_us", max(settle["pre_out"], settle["out"]) * 1e6)
        for node, value in settle.items():
            latest[node] = max(latest.get(node, 0.0), value)

    show("settle_us", max(latest["pre_out"], latest["out"]) * 1e6)
    show("preamp_settle_us", latest["pre_out"] * 1e6)
    show("out_settle_us", latest["out"] * 1e6)
    show("mfs_gate_settle_us", latest["mfs_gate"] * 1e6)


def power(folder):
    setup = read_scalars(folder / "power_setup.txt")
    table = read_table(folder / "power.txt")
    time = real_column(table, "time")
    currents = {}
    for supply, source in (("vdd", "i(vsupply)"), ("vddi", "i(vsupply_i)")):
        currents[supply] = measure.mean_over(time, -real_column(table, source),
                                             setup["window_start"], setup["window_end"])
        show(f"{supply}_ma", currents[supply] * 1e3)
    show("power_mw", sum(setup[supply] * current for supply, current in currents.items()) * 1e3)


def calib(folder):
    setup = read_scalars(folder / "calib_setup.txt")
    table = read_table(folder / "calib.txt")
    time = real_column(table, "time")
    out = real_column(table, "v(out)")
    for edge, polarity in (("rise", 1), ("fall", -1)):
        t_edge = setup[f"t_{edge}"]
        base = measure.baseline(time, out, t_edge)
        window = time < t_edge + setup["window"]
        _, magnitude = measure.peak(time[window], out[window], polarity, t_edge, base)
        show("peak_mv", magnitude * 1e3)


def cell_amplitudes(time, cell, instants, edge):
    """Amplitude of one cell between two openings of its switch, before and after each opening."""
    before = measure.sample(time, cell, instants)
    after = measure.sample(time, cell, instants + edge + OPENING_SETTLE)
    return before[1] - before[0], after[1] - after[0]


def write(folder):
    setup = read_setup(folder / "write_setup.txt", ("write_period", "write_edge"))
    listed = read_scalars(folder / "write_phases.txt")
    count = sum(1 for name in listed if name.startswith("phase_"))
    if count < 4:
        raise MeasureError(f"{listed.path}: {count} clock phases, four or more needed")
    phases = [(listed[f"phase_{index}"], listed[f"first_{index}"]) for index in range(count)]
    electrons = signed_charge(folder)
    polarity = 1 if electrons > 0 else -1
    held = read_table(folder / "write_held.txt")

    # Reference from the held switch
    held_time = real_column(held, "time")
    reference = real_column(held, "v(cell)")
    t_start = measure.strip_start(held_time, real_column(held, "i(vstrip)"))
    _, offset = measure.largest_excursion(held_time, reference - real_column(held, "v(out)"), 0,
                                          held_time[0], t_start)
    if abs(offset) > HELD_TOLERANCE:
        raise MeasureError(f"write: held cell is {offset * 1e3:.3g} mV from OUT before the strip "
                           "current, so its switch was not held closed")
    base = measure.baseline(held_time, reference, t_start)
    t_peak, _ = measure.peak(held_time, reference, polarity, t_start, base)

    period, edge = setup["write_period"], setup["write_edge"]
    if not (period > 0 and 0 < edge < period):
        raise MeasureError(f"write: period {period!r} s and edge {edge!r} s do not make a clock")

    # Both cells at every phase against the reference
    errors = []   # (signed error in %, phase in s)
    changes = []
    for index, (phase, first) in enumerate(phases):
        clocked = read_table(folder / f"write_clocked_{index}.txt")
        clocked_time = real_column(clocked, "time")
        phase_errors = []
        for vector, opening in (("v(cell)", first), ("v(cell_second)", first + period / 2)):
            openings = opening + period * np.arange(int((clocked_time[-1] - opening) // period) + 1)
            before_strip = openings[openings < t_start]
            if len(before_strip) == 0:
                raise MeasureError(f"write: {vector} has no opening before the strip current "
                                   f"({t_start * 1e9:g} ns) at phase {phase * 1e9:g} ns")
            instants = np.array([before_strip[-1], openings[np.argmin(np.abs(openings - t_peak))]])

            held_amplitude = float(np.diff(measure.sample(held_time, reference, instants))[0])
            if not polarity * held_amplitude > 0:
                raise MeasureError(f"write: held cell moves {held_amplitude * 1e3:.3g} mV between "
                                   f"{instants[0] * 1e9:g} and {instants[1] * 1e9:g} ns, so there "
                                   "is no pulse to compare")
            written, after = cell_amplitudes(clocked_time, real_column(clocked, vector), instants, edge)
            phase_errors.append((written - held_amplitude) / held_amplitude * 100)
            changes.append((after - written) / written * 100)
        worst = max(phase_errors, key=abs)
        show(f"phase_{index}_ns", phase * 1e9)
        show(f"phase_{index}_error_pct", worst)
        errors.append((worst, phase))

    worst, phase = max(errors, key=lambda item: abs(item[0]))
    show("write_error_pct", abs(worst))
    show("write_error_phase_ns", phase * 1e9)
    show("opening_change_pct", max(changes, key=abs))


def supply(folder):
    setup = read_setup(folder / "supply_setup.txt", ("vdd_step_at", "vss_step_at"))
    electrons = signed_charge(folder)
    table = read_table(folder / "supply.txt")
    time = real_column(table, "time")
    out = real_column(table, "v(out)")
    figures = pulse_of(table, "v(out)", electrons)
    volts_per_electron = figures["peak_mv"] * 1e-3 / abs(electrons)
    show("gain_mv_per_ke", figures["gain_mv_per_ke"])

    t_strip = measure.strip_start(time, real_column(table, "i(vstrip)"))
    steps = (("vdd", setup["vdd_step_at"], setup["vss_step_at"]),
             ("vss", setup["vss_step_at"], t_strip))
    for supply_name, t_step, t_next in steps:
        if not t_step < t_next:
            raise MeasureError(f"supply: the {supply_name.upper()} step at {t_step * 1e9:g} ns "
                               f"does not come before the next event at {t_next * 1e9:g} ns")
        base = measure.baseline(time, out, t_step)
        _, excursion = measure.largest_excursion(time, out, base, t_step, t_next)
        show(f"{supply_name}_step_mv", excursion * 1e3)
        show(f"{supply_name}_step_e", abs(excursion) / volts_per_electron)


TAIL_DELAYS_NS = (200, 500)  # after the start of the hit's strip current
CHARGE_TOLERANCE = 0.01       # of a record's strip charge against the deck's setup
START_TOLERANCE = 0.5e-9      # s, of the second hit against the deck's spacing
COARSE_TOLERANCE = 0.05       # of the long record's peak against the fine one
ELEMENTARY_CHARGE = 1.602177e-19


def tail_record(path, electrons, pulses):
    """Time, OUT and strip starts of one tail record, checked against its charge and pulse count."""
    table = read_table(path)
    time = real_column(table, "time")
    current = real_column(table, "i(vstrip)")
    charge = measure.strip_charge(time, current) / ELEMENTARY_CHARGE
    if not abs(charge - electrons) <= CHARGE_TOLERANCE * abs(electrons):
        raise MeasureError(f"{path}: strip charge is {charge:.6g} e where the setup gives "
                           f"{electrons:.6g} e")
    starts = measure.strip_starts(time, current)
    if len(starts) != pulses:
        raise MeasureError(f"{path}: {len(starts)} strip pulses where {pulses} are expected")
    return time, real_column(table, "v(out)"), starts


def tail_of_sign(folder, name, polarity, setup):
    """Print the figures of one sign and return its tail in percent of the peak."""
    hit, second, spacing = setup["hit_charge"], setup["second_charge"], setup["spacing"]

    # Hit and second hit
    # The hit's own peak is read here, on the fine step, and the second's from the first baseline.
    path = folder / f"tail_{name}_pair.txt"
    time, out, (t_first, t_second) = tail_record(path, polarity * (hit + second), 2)
    if abs(t_second - t_first - spacing) > START_TOLERANCE:
        raise MeasureError(f"{path}: the second hit starts {(t_second - t_first) * 1e9:g} ns after "
                           f"the first, against a spacing of {spacing * 1e9:g} ns")
    base = measure.baseline(time, out, t_first)
    before = time < t_second
    _, peak = measure.peak(time[before], out[before], polarity, t_first, base)
    _, behind = measure.peak(time, out, polarity, t_second, base)

    # Second hit alone
    time, out, (t_alone,) = tail_record(folder / f"tail_{name}_alone.txt", polarity * second, 1)
    _, alone = measure.peak(time, out, polarity, t_alone, measure.baseline(time, out, t_alone))
    volts_per_electron = alone / second

    # Hit alone, on the long record
    path = folder / f"tail_{name}_hit.txt"
    time, out, (t_hit,) = tail_record(path, polarity * hit, 1)
    base = measure.baseline(time, out, t_hit)
    t_peak, coarse = measure.peak(time, out, polarity, t_hit, base)
    if abs(coarse / peak - 1) > COARSE_TOLERANCE:
        raise MeasureError(f"{path}: peak of {coarse * 1e3:.4g} mV against {peak * 1e3:.4g} mV for "
                           "the same hit on the fine step")
    _, against = measure.opposite_excursion(time, out, polarity, t_peak, base)
    shifts = measure.sample(time, out, t_hit + np.array(TAIL_DELAYS_NS) * 1e-9) - base

    show(f"{name}_peak_mv", peak * 1e3)
    show(f"{name}_tail_pct", against / peak * 100)
    for delay, shift in zip(TAIL_DELAYS_NS, shifts):
        show(f"{name}_{delay}ns_mv", shift * 1e3)
        show(f"{name}_{delay}ns_e", shift / volts_per_electron)
    show(f"{name}_pileup_pct", (behind / alone - 1) * 100)
    return against / peak * 100


def tail(folder):
    names = ("hit_charge", "second_charge", "spacing")
    setup = read_setup(folder / "tail_setup.txt", names)
    for name in names:
        if not setup[name] > 0:
            raise MeasureError(f"{setup.path}: {name} = {setup[name]!r} is not positive")
    worst = max(tail_of_sign(folder, name, polarity, setup)
                for name, polarity in (("positive", 1), ("negative", -1)))
    show("tail_pct", worst)


BENCHES = {
    "pulse": pulse,
    "linearity": linearity,
    "noise": noise,
    "loop": loop,
    "preamp_loop": one_loop("preamp"),
    "shaper_loop": one_loop("shaper"),
    "startup": startup,
    "power": power,
    "calib": calib,
    "write": write,
    "supply": supply,
    "tail": tail,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m khasp.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
