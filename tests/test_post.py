import math

import numpy as np
import pytest

from khasp import post

ELECTRONS = 24000
STRIP_BEGIN = 100e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt="%.12e", header=" ".join(names), comments="")


def pulse_folder(folder, sign):
    time = np.linspace(0, 400e-9, 8001)
    rise = np.clip((time - STRIP_BEGIN) / 1e-9, 0, 1)
    fall = np.clip((STRIP_BEGIN + 9e-9 - time) / 1e-9, 0, 1)
    strip = sign * ELECTRONS * 1.602177e-19 / 8e-9 * np.minimum(rise, fall)

    # CR-RC^2 response starting at the half-charge point, 60 mV high, tau 6.5 ns
    x = np.clip((time - (STRIP_BEGIN + 4.5e-9)) / 6.5e-9, 0, None)
    out = 1.0 + sign * 0.060 * x**2 * np.exp(-x) / (4 * math.exp(-2))
    write_table(folder / "pulse.txt", {"time": time, "v(out)": out, "i(vstrip)": strip})
    (folder / "charge.txt").write_text(f"electrons = {sign * ELECTRONS:.10e}\n")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_prints_figures(tmp_path, monkeypatch, capsys, sign):
    pulse_folder(tmp_path, sign)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pulse"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["peak_mv"] == pytest.approx(60.0, abs=0.01)
    assert values["peaking_ns"] == pytest.approx(13.0, abs=0.02)
    assert values["gain_mv_per_ke"] == pytest.approx(2.5, abs=0.001)
    assert values["baseline_mv"] == pytest.approx(1000.0, abs=1e-6)


def test_pulse_of_wrong_polarity_fails(tmp_path, monkeypatch, capsys):
    pulse_folder(tmp_path, 1)
    (tmp_path / "charge.txt").write_text(f"electrons = {-ELECTRONS:.10e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pulse"]) == 1
    assert "pulse" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    pulse_folder(tmp_path, 1)
    (tmp_path / "pulse.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pulse"]) == 1
    assert "pulse.txt" in capsys.readouterr().err


def test_run_folder_must_be_set(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pulse"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def flat(level):
    return lambda order, time: np.full_like(time, level)


def startup_folder(folder, pre_out_of_order, out_of_order=flat(1.0), gate_of_order=flat(1.29)):
    time = np.linspace(0, 300e-6, 3001)
    ramp = np.minimum(time / 1e-6, 1) * 1.8
    late = np.clip((time - 10e-6) / 1e-6, 0, 1) * 1.8
    supplies = {"together": (ramp, ramp), "vddi_first": (late, ramp), "vdd_first": (ramp, late)}
    for order, (vdd, vddi) in supplies.items():
        write_table(folder / f"startup_{order}.txt", {
            "time": time, "v(vdd)": vdd, "v(vddi)": vddi, "v(out)": out_of_order(order, time),
            "v(in)": np.full_like(time, 0.83), "v(xchannel.pre_out)": pre_out_of_order(order, time),
            "v(xchannel.xshaper.gb)": gate_of_order(order, time)})
    (folder / "final.txt").write_text("vdd = 1.8\nvddi = 1.8\npre_out = 0.83\nout = 1.0\n"
                                      "in = 0.83\nmfs_gate = 1.29\n")


def test_startup_reports_the_latest_order(tmp_path, monkeypatch, capsys):
    # The preamplifier output leaves the 1 mV band 20, 40 and 30 us after both supplies are up.
    ends = {"together": 21e-6, "vddi_first": 51e-6, "vdd_first": 41e-6}

    def pre_out(order, time):
        return 0.83 + np.where(time < ends[order], 0.1, 0.0)

    startup_folder(tmp_path, pre_out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["settle_together_us"] == pytest.approx(20.0, abs=0.2)
    assert values["settle_vddi_first_us"] == pytest.approx(40.0, abs=0.2)
    assert values["settle_vdd_first_us"] == pytest.approx(30.0, abs=0.2)
    assert values["settle_us"] == pytest.approx(40.0, abs=0.2)
    assert values["preamp_settle_us"] == pytest.approx(40.0, abs=0.2)


def leaving(level, ends):
    """A node that sits 0.1 V off its level until ends[order] and then holds it."""
    return lambda order, time: level + np.where(time < ends[order], 0.1, 0.0)


# Each node's settling time, from both supplies at 90% (0.9 us, or 10.9 us with one supply
# late), in each power-up order
STARTUP_CASES = {
    "OUT last": {"pre_out": (20, 35, 30), "out": (25, 60, 45), "mfs_gate": (5, 12, 8)},
    "Mfs gate last": {"pre_out": (30, 15, 22), "out": (10, 18, 26), "mfs_gate": (70, 40, 55)},
}


@pytest.mark.parametrize("case", list(STARTUP_CASES))
def test_startup_reports_each_node_and_the_later_of_the_two_outputs(tmp_path, monkeypatch, capsys,
                                                                    case):
    settle = STARTUP_CASES[case]
    start = {"together": 0.9e-6, "vddi_first": 10.9e-6, "vdd_first": 10.9e-6}

    def ends(node):
        return {order: start[order] + us * 1e-6 for order, us in zip(start, settle[node])}

    startup_folder(tmp_path, leaving(0.83, ends("pre_out")), leaving(1.0, ends("out")),
                   leaving(1.29, ends("mfs_gate")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    values = figures(capsys.readouterr().out)
    latest = {node: max(times) for node, times in settle.items()}
    for index, order in enumerate(start):
        expected = max(settle["pre_out"][index], settle["out"][index])
        assert values[f"settle_{order}_us"] == pytest.approx(expected, abs=0.2)
    assert values["settle_us"] == pytest.approx(max(latest["pre_out"], latest["out"]), abs=0.2)
    assert values["preamp_settle_us"] == pytest.approx(latest["pre_out"], abs=0.2)
    assert values["out_settle_us"] == pytest.approx(latest["out"], abs=0.2)
    assert values["mfs_gate_settle_us"] == pytest.approx(latest["mfs_gate"], abs=0.2)


def test_startup_fails_when_preamplifier_is_railed(tmp_path, monkeypatch, capsys):
    # The record ends flat at the rail, so only the separately solved point can catch it.
    startup_folder(tmp_path, lambda order, time: np.full_like(time, 1.8))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_startup_fails_without_an_order(tmp_path, monkeypatch, capsys):
    startup_folder(tmp_path, lambda order, time: np.full_like(time, 0.83))
    (tmp_path / "startup_vdd_first.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert "startup_vdd_first.txt" in capsys.readouterr().err


def test_power_counts_each_supply_once(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 300e-6, 301)
    write_table(tmp_path / "power.txt", {"time": time, "i(vsupply)": np.full_like(time, -0.5e-3),
                                         "i(vsupply_i)": np.full_like(time, -0.25e-3)})
    (tmp_path / "power_setup.txt").write_text("vdd = 1.8\nvddi = 1.7\nwindow_start = 2.8e-4\n"
                                              "window_end = 3e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["power"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["power_mw"] == pytest.approx(0.9 + 0.425, rel=1e-6)


# WRITE BENCH

WRITE_PERIOD = 25e-9
WRITE_EDGE = 0.3e-9
WRITE_WIDTH = 11.4e-9
WRITE_FIRST = 10e-9
WRITE_PHASES = (0.0, 3.125e-9, 6.25e-9, 9.375e-9)
CELLS = {"cell": 0.0, "cell_second": WRITE_PERIOD / 2}
REFERENCE_PEAK = 117.5e-9


def strip_and_reference(time, sign):
    rise = np.clip((time - STRIP_BEGIN) / 1e-9, 0, 1)
    fall = np.clip((STRIP_BEGIN + 9e-9 - time) / 1e-9, 0, 1)
    strip = sign * ELECTRONS * 1.602177e-19 / 8e-9 * np.minimum(rise, fall)
    x = np.clip((time - (STRIP_BEGIN + 4.5e-9)) / 6.5e-9, 0, None)
    return strip, 1.0 + sign * 0.060 * x**2 * np.exp(-x) / (4 * math.exp(-2))


def clocked_cell(time, reference, first, written, opened):
    """Track and hold: while closed before opening k the cell follows the reference with
    gain written[k], and after opening k it holds opened[k] times the value at the opening,
    on a 5 mV pedestal. The cell starts 2 mV off and has settled by 50 ns."""
    cell = np.full_like(time, np.nan)
    for k, opening in enumerate(first + WRITE_PERIOD * np.arange(10)):
        closed = (time > opening - WRITE_WIDTH) & (time <= opening)
        held = (time > opening) & (time <= opening + WRITE_PERIOD - WRITE_WIDTH)
        cell[closed] = 1.0 + written.get(k, 1.0) * (reference[closed] - 1.0)
        at_opening = np.interp(opening, time, reference) - 1.0
        cell[held] = 1.005 + opened.get(k, 1.0) * written.get(k, 1.0) * at_opening
    return np.where(np.isnan(cell), 1.0, cell) + np.where(time < 50e-9, 2e-3, 0.0)


def write_folder(folder, sign, written, opened):
    """written and opened give, by (phase index, cell), the gain of the opening nearest the
    reference's peak at 117.5 ns and the change that opening makes. The openings on either
    side of it are written 10% low, so a wrong choice shows. Every opening falls on a sample
    of the 25 ps grid, because the cell steps to its pedestal there."""
    time = np.linspace(0, 250e-9, 10001)
    strip, reference = strip_and_reference(time, sign)
    lines = []
    for index, phase in enumerate(WRITE_PHASES):
        cells = {}
        for name, offset in CELLS.items():
            first = WRITE_FIRST + phase + offset
            near = int(np.argmin(np.abs(first + WRITE_PERIOD * np.arange(10) - REFERENCE_PEAK)))
            gains = {near - 1: 0.9, near + 1: 0.9, near: written.get((index, name), 1.0)}
            cells[f"v({name})"] = clocked_cell(time, reference, first, gains,
                                               {near: opened.get((index, name), 1.0)})
        write_table(folder / f"write_clocked_{index}.txt",
                    {"time": time, **cells, "v(out)": reference, "i(vstrip)": strip})
        lines += [f"phase_{index} = {phase!r}", f"first_{index} = {WRITE_FIRST + phase!r}"]
    (folder / "write_phases.txt").write_text("\n".join(lines) + "\n")
    write_table(folder / "write_held.txt", {"time": time, "v(cell)": reference, "v(out)": reference,
                                            "i(vstrip)": strip})
    (folder / "charge.txt").write_text(f"electrons = {sign * ELECTRONS:.10e}\n")
    (folder / "write_setup.txt").write_text(f"write_period = {WRITE_PERIOD}\nwrite_edge = {WRITE_EDGE}\n")


# The worst written amplitude is +1.9% at 6.25 ns in one case and -1.9% at 3.125 ns in the
# other, and the worst opening change is -4.5% in one and +4.5% in the other.
WRITE_CASES = {
    "late phase high": (
        {(0, "cell"): 0.992, (0, "cell_second"): 1.004, (1, "cell"): 0.985,
         (1, "cell_second"): 1.006, (2, "cell"): 1.019, (2, "cell_second"): 0.996,
         (3, "cell"): 1.003, (3, "cell_second"): 0.990},
        {(1, "cell"): 1.03, (2, "cell_second"): 0.955},
        (-0.8, -1.5, 1.9, -1.0), 1.9, 6.25, -4.5),
    "early phase low": (
        {(0, "cell"): 1.004, (0, "cell_second"): 0.992, (1, "cell"): 0.981,
         (1, "cell_second"): 1.006, (2, "cell"): 0.996, (2, "cell_second"): 1.015,
         (3, "cell"): 0.990, (3, "cell_second"): 1.003},
        {(0, "cell"): 1.045, (3, "cell_second"): 0.97},
        (-0.8, -1.9, 1.5, -1.0), 1.9, 3.125, 4.5),
}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("case", list(WRITE_CASES))
def test_write_takes_the_worst_phase_and_cell(tmp_path, monkeypatch, capsys, sign, case):
    written, opened, per_phase, worst, phase, change = WRITE_CASES[case]
    write_folder(tmp_path, sign, written, opened)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 0
    values = figures(capsys.readouterr().out)
    for index, error in enumerate(per_phase):
        assert values[f"phase_{index}_ns"] == pytest.approx(WRITE_PHASES[index] * 1e9, abs=1e-9)
        assert values[f"phase_{index}_error_pct"] == pytest.approx(error, abs=1e-3)
    assert values["write_error_pct"] == pytest.approx(worst, abs=1e-3)
    assert values["write_error_phase_ns"] == pytest.approx(phase, abs=1e-9)
    assert values["opening_change_pct"] == pytest.approx(change, abs=1e-3)


def test_write_of_fewer_than_four_phases_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {}, {})
    lines = (tmp_path / "write_phases.txt").read_text().splitlines()
    (tmp_path / "write_phases.txt").write_text("\n".join(lines[:6]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "3 clock phases, four or more needed" in capsys.readouterr().err


def test_write_without_a_phase_run_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {}, {})
    (tmp_path / "write_clocked_2.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "write_clocked_2.txt" in capsys.readouterr().err


def test_write_without_held_run_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {}, {})
    (tmp_path / "write_held.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "write_held.txt" in capsys.readouterr().err


def test_write_with_garbled_setup_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {}, {})
    (tmp_path / "write_setup.txt").write_text("write_period = 25n\nwrite_edge = 3e-10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "write_setup.txt" in capsys.readouterr().err


def test_write_of_flat_held_cell_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {}, {})
    time = np.linspace(0, 250e-9, 10001)
    strip, _ = strip_and_reference(time, 1)
    write_table(tmp_path / "write_held.txt", {"time": time, "v(cell)": np.full_like(time, 1.0),
                                              "v(out)": np.full_like(time, 1.0), "i(vstrip)": strip})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "no pulse" in capsys.readouterr().err


def test_write_of_clocked_held_run_fails(tmp_path, monkeypatch, capsys):
    # A held run whose switch still opened shows the 5 mV pedestal against OUT.
    write_folder(tmp_path, 1, {}, {})
    time = np.linspace(0, 250e-9, 10001)
    strip, reference = strip_and_reference(time, 1)
    write_table(tmp_path / "write_held.txt", {
        "time": time, "v(cell)": clocked_cell(time, reference, WRITE_FIRST, {}, {}),
        "v(out)": reference, "i(vstrip)": strip})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "not held closed" in capsys.readouterr().err


# SUPPLY BENCH

def bump(time, centre, height):
    return height * np.clip(1 - np.abs(time - centre) / 5e-9, 0, None)


def supply_folder(folder, vdd_bumps, vss_bumps, setup=None):
    # Steps at 200 and 400 ns, strip at 600 ns. The VDD step leaves OUT 1 mV higher,
    # and the 60 mV pulse for 24,000 e gives 2.5 uV per electron.
    time = np.linspace(0, 900e-9, 9001)
    rise = np.clip((time - 600e-9) / 1e-9, 0, 1)
    fall = np.clip((609e-9 - time) / 1e-9, 0, 1)
    strip = ELECTRONS * 1.602177e-19 / 8e-9 * np.minimum(rise, fall)
    x = np.clip((time - 604.5e-9) / 6.5e-9, 0, None)
    out = 1.0 + 1e-3 * (time > 300e-9) + 0.060 * x**2 * np.exp(-x) / (4 * math.exp(-2))
    for centre, height in zip((230e-9, 260e-9), vdd_bumps):
        out += bump(time, centre, height)
    for centre, height in zip((430e-9, 460e-9), vss_bumps):
        out += bump(time, centre, height)
    write_table(folder / "supply.txt", {"time": time, "v(out)": out, "i(vstrip)": strip})
    (folder / "charge.txt").write_text(f"electrons = {ELECTRONS:.10e}\n")
    (folder / "supply_setup.txt").write_text(setup or "vdd_step_at = 2e-7\nvss_step_at = 4e-7\n")


@pytest.mark.parametrize("vdd_bumps, vss_bumps", [
    ((1e-3, -3e-3), (30e-3, -10e-3)),
    ((-3e-3, 1e-3), (-10e-3, 30e-3)),
])
def test_supply_takes_the_largest_excursion(tmp_path, monkeypatch, capsys, vdd_bumps, vss_bumps):
    supply_folder(tmp_path, vdd_bumps, vss_bumps)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_mv_per_ke"] == pytest.approx(2.5, abs=0.001)
    assert values["vdd_step_mv"] == pytest.approx(-3.0, abs=0.01)
    assert values["vdd_step_e"] == pytest.approx(1200, abs=5)
    assert values["vss_step_mv"] == pytest.approx(30.0, abs=0.01)
    assert values["vss_step_e"] == pytest.approx(12000, abs=50)


@pytest.mark.parametrize("setup, message", [
    ("vdd_step_at = 4e-7\nvss_step_at = 2e-7\n", "does not come before"),
    ("vdd_step_at = 2e-7\n", "no value for vss_step_at"),
    ("vdd_step_at = 2e-7\nvss_step_at = nan\n", "not finite"),
])
def test_supply_with_bad_setup_fails(tmp_path, monkeypatch, capsys, setup, message):
    supply_folder(tmp_path, (1e-3, -3e-3), (30e-3, -10e-3), setup)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 1
    assert message in capsys.readouterr().err


def test_supply_without_waveform_fails(tmp_path, monkeypatch, capsys):
    supply_folder(tmp_path, (1e-3, -3e-3), (30e-3, -10e-3))
    (tmp_path / "supply.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 1
    assert "supply.txt" in capsys.readouterr().err


def printed(text):
    """Every printed figure in order, as (name, value); a name may be printed more than once."""
    pairs = []
    for line in text.splitlines():
        name, _, number = line.partition(" = ")
        pairs.append((name, float(number)))
    return pairs


# NOISE BENCH

def noise_folder(folder, sign=1):
    pulse_folder(folder, sign)
    (folder / "noise_total.txt").write_text("onoise_total = 2.500000e-03\n")


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_gives_enc_in_electrons(tmp_path, monkeypatch, capsys, sign):
    # 60 mV for 24,000 e is 2.5 uV per electron, so 2.5 mV rms at OUT is 1,000 e rms.
    noise_folder(tmp_path, sign)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["enc_e"] == pytest.approx(1000, rel=2e-4)
    assert values["onoise_uv"] == pytest.approx(2500, rel=1e-9)


# LOOP BENCH
# A loop broken at one point: the forward side is a capacitance Cx to ground (the
# amplifier's input) and the return side a source e = -G vx behind a resistance Ry. The
# injection probes see G and the loading by Ry and Cx, and the loop gain is
# T = G Cx-divider = G / (1 + s Ry Cx). G is chosen so that T is a two-pole function.

LOOP_FREQ = 1e3 * 10 ** (np.arange(0, 40 * math.log10(3e6) + 1) / 40)  # ac dec 40 1k 3g

TWO_POLE_LOOPS = {
    # name: (T0, first pole in Hz, second pole in Hz, loading pole in Hz)
    "preamp": (2000, 5e3, 30e6, 5e6),
    "shaper": (300, 100e3, 40e6, 20e6),
}


def two_pole(freq, gain, pole_1, pole_2):
    return gain / ((1 + 1j * freq / pole_1) * (1 + 1j * freq / pole_2))


def two_pole_margin(gain, pole_1, pole_2):
    """Crossover in Hz and phase margin in degrees of T0 / ((1 + s/w1)(1 + s/w2))."""
    a, b = 1 / pole_1**2, 1 / pole_2**2
    # (1 + a f^2)(1 + b f^2) = T0^2, a quadratic in f^2
    f_squared = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    crossover = math.sqrt(f_squared)
    margin = 180 - math.degrees(math.atan(crossover / pole_1) + math.atan(crossover / pole_2))
    return crossover, margin


def injection_pair(freq, T, loading_pole):
    """Probe readings of the voltage and the current injection for a loop gain T."""
    a = 1j * freq / loading_pole  # Zy / Zx = s Ry Cx
    g = T * (1 + a)
    # Voltage injection of 1 V from the forward side x to the return side y
    v_x = -1 / (1 + g + a)
    v_y = v_x + 1
    # Current injection of 1 A into the return side, with Zx = 1 / (s Cx) and Zy = 1
    z_x = 1 / a
    v = 1 / (1 / z_x + (1 + g))
    return (v_y, v_x), (v * (1 + g), v / z_x)


def write_ac_table(path, freq, vectors):
    names = ["frequency"]
    columns = [freq]
    for name, values in vectors.items():
        names += [name, name]
        columns += [values.real, values.imag]
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def loop_folder(folder, sign=1):
    for loop_name, (gain, pole_1, pole_2, loading) in TWO_POLE_LOOPS.items():
        return_node, summing_node, probe = post.LOOPS[loop_name]
        T = sign * two_pole(LOOP_FREQ, gain, pole_1, pole_2)
        (v_return, v_summing), (i_return, i_inject) = injection_pair(LOOP_FREQ, T, loading)
        write_ac_table(folder / f"loop_{loop_name}_v.txt", LOOP_FREQ,
                       {f"v({return_node})": v_return, f"v({summing_node})": v_summing})
        write_ac_table(folder / f"loop_{loop_name}_i.txt", LOOP_FREQ,
                       {f"i(vreturn_{probe})": i_return, f"i(vinject_{probe})": i_inject})


def test_injection_pair_is_loaded():
    # The voltage ratio alone is off by the loading, so the test needs both injections.
    T = two_pole(LOOP_FREQ, 2000, 5e3, 30e6)
    (v_y, v_x), (i_y, i_x) = injection_pair(LOOP_FREQ, T, 5e6)
    np.testing.assert_allclose(post.measure.middlebrook(-v_y / v_x, i_y / i_x), T, rtol=1e-9)
    assert np.abs(-v_y / v_x / T - 1).max() > 0.5


def test_loop_prints_margin_and_crossover(tmp_path, monkeypatch, capsys):
    loop_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    values = figures(capsys.readouterr().out)
    for loop_name, (gain, pole_1, pole_2, _) in TWO_POLE_LOOPS.items():
        crossover, margin = two_pole_margin(gain, pole_1, pole_2)
        assert values[f"{loop_name}_pm_deg"] == pytest.approx(margin, abs=0.01)
        assert values[f"{loop_name}_crossover_mhz"] == pytest.approx(crossover * 1e-6, rel=2e-4)


@pytest.mark.parametrize("loop_name", ["preamp", "shaper"])
def test_one_loop_prints_its_own_margin(tmp_path, monkeypatch, capsys, loop_name):
    loop_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([f"{loop_name}_loop"]) == 0
    values = figures(capsys.readouterr().out)
    crossover, margin = two_pole_margin(*TWO_POLE_LOOPS[loop_name][:3])
    assert values["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert values["crossover_mhz"] == pytest.approx(crossover * 1e-6, rel=2e-4)


def test_inverted_loop_has_no_margin(tmp_path, monkeypatch, capsys):
    # The feedback returns with the wrong sign: the same |T|, half a turn more lag.
    loop_folder(tmp_path, sign=-1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    values = figures(capsys.readouterr().out)
    for loop_name, (gain, pole_1, pole_2, _) in TWO_POLE_LOOPS.items():
        crossover, margin = two_pole_margin(gain, pole_1, pole_2)
        assert values[f"{loop_name}_pm_deg"] == pytest.approx(margin - 180, abs=0.01)
        assert values[f"{loop_name}_pm_deg"] < 0
        assert values[f"{loop_name}_crossover_mhz"] == pytest.approx(crossover * 1e-6, rel=2e-4)


def test_loop_of_a_real_column_fails(tmp_path, monkeypatch, capsys):
    loop_folder(tmp_path)
    path = tmp_path / "loop_shaper_v.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:4]) for row in rows) + "\n")  # v(sum) real only
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 1
    error = capsys.readouterr().err
    assert "loop_shaper_v.txt" in error and "'v(sum)'" in error


# POWER BENCH

def power_folder(folder):
    # VDD draws 0.5 mA plus a start-up spike long before the window, and a ramp of
    # 0.2 mA across the window, so its mean there is 0.6 mA; VDDI draws 0.2 mA.
    time = np.linspace(0, 300e-6, 6001)
    spike = 5e-3 * np.exp(-time / 10e-6)
    ramp = 0.2e-3 * np.clip((time - 280e-6) / 20e-6, 0, 1)
    write_table(folder / "power.txt", {"time": time, "i(vsupply)": -(0.5e-3 + spike + ramp),
                                       "i(vsupply_i)": np.full_like(time, -0.2e-3)})
    (folder / "power_setup.txt").write_text("vdd = 1.8\nvddi = 1.9\nwindow_start = 2.8e-4\n"
                                            "window_end = 3e-4\n")


def test_power_of_known_currents(tmp_path, monkeypatch, capsys):
    power_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["power"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vdd_ma"] == pytest.approx(0.6, rel=1e-6)
    assert values["vddi_ma"] == pytest.approx(0.2, rel=1e-6)
    assert values["power_mw"] == pytest.approx(1.8 * 0.6 + 1.9 * 0.2, rel=1e-6)


# CALIBRATION BENCH

def calib_folder(folder):
    # The rising TP at 200 ns gives +58 mV, the falling one at 1200 ns -55 mV. A +70 mV
    # disturbance at 700 ns lies after the 400 ns window of the rising edge.
    time = np.linspace(0, 1.6e-6, 16001)

    def pulse_at(t0, height):
        x = np.clip((time - t0) / 6.5e-9, 0, None)
        return height * x**2 * np.exp(-x) / (4 * math.exp(-2))

    out = 0.9 + pulse_at(203e-9, 0.058) + pulse_at(1203e-9, -0.055) + bump(time, 700e-9, 0.070)
    write_table(folder / "calib.txt", {"time": time, "v(out)": out})
    (folder / "calib_setup.txt").write_text("t_rise = 2e-07\nt_fall = 1.2e-06\nwindow = 4e-07\n")


def test_calib_prints_both_polarities(tmp_path, monkeypatch, capsys):
    calib_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["calib"]) == 0
    values = printed(capsys.readouterr().out)
    assert [name for name, _ in values] == ["peak_mv", "peak_mv"]
    assert values[0][1] == pytest.approx(58.0, abs=0.01)
    assert values[1][1] == pytest.approx(55.0, abs=0.01)


def test_calib_without_falling_pulse_fails(tmp_path, monkeypatch, capsys):
    calib_folder(tmp_path)
    time = np.linspace(0, 1.6e-6, 16001)
    x = np.clip((time - 203e-9) / 6.5e-9, 0, None)
    out = 0.9 + 0.058 * x**2 * np.exp(-x) / (4 * math.exp(-2))
    write_table(tmp_path / "calib.txt", {"time": time, "v(out)": out})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["calib"]) == 1
    assert "no pulse" in capsys.readouterr().err


# LINEARITY BENCH

LINEARITY_CHARGES = (-48000, -24000, 12000, 24000, 48000)


def linearity_folder(folder):
    # 2.5 uV per electron at OUT, and the shaper output 4 times OUT's excursion about 0.9 V.
    time = np.linspace(0, 400e-9, 4001)
    rise = np.clip((time - STRIP_BEGIN) / 1e-9, 0, 1)
    fall = np.clip((STRIP_BEGIN + 9e-9 - time) / 1e-9, 0, 1)
    x = np.clip((time - (STRIP_BEGIN + 4.5e-9)) / 6.5e-9, 0, None)
    shape = x**2 * np.exp(-x) / (4 * math.exp(-2))
    lines = []
    for index, electrons in enumerate(LINEARITY_CHARGES):
        strip = electrons * 1.602177e-19 / 8e-9 * np.minimum(rise, fall)
        excursion = 2.5e-6 * electrons * shape
        write_table(folder / f"linearity_{index}.txt", {
            "time": time, "v(out)": 1.0 + excursion, "v(xchannel.sha_out)": 0.9 + 4 * excursion,
            "i(vstrip)": strip})
        lines.append(f"electrons_{index} = {electrons}")
    (folder / "charges.txt").write_text("\n".join(lines) + "\n")


def test_linearity_of_a_straight_line(tmp_path, monkeypatch, capsys):
    linearity_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["linearity"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_mv_per_ke"] == pytest.approx(2.5, abs=0.001)
    assert values["error_pct"] == pytest.approx(0, abs=0.02)
    assert values["shaper_low_v"] == pytest.approx(0.9 - 4 * 0.120, abs=1e-4)
    assert values["shaper_high_v"] == pytest.approx(0.9 + 4 * 0.120, abs=1e-4)


# TAIL BENCH
# Each 96,000 e hit is a 60 mV-per-24,000 e CR-RC^2 lobe (50 mV for negative charge)
# followed by a tail of the other sign: zero until 150 ns after the strip starts, -h
# from 180 to 260 ns, and back to zero in a straight line at 1,160 ns. The 24,000 e hit
# 200 ns behind peaks 17.5 ns after its start, on the flat part, so it stands h lower.
# At 500 ns the tail is 660/900 of h.

TAIL_HIT_AT = 100e-9
TAIL_SPACING = 200e-9
TAIL_GAIN = {1: 2.5e-6, -1: 50e-3 / 24000}  # V per electron at OUT


def strip_of(time, start, electrons):
    rise = np.clip((time - start) / 1e-9, 0, 1)
    fall = np.clip((start + 9e-9 - time) / 1e-9, 0, 1)
    return electrons * 1.602177e-19 / 8e-9 * np.minimum(rise, fall)


def lobe_of(time, start, height):
    x = np.clip((time - (start + 4.5e-9)) / 6.5e-9, 0, None)
    return height * x**2 * np.exp(-x) / (4 * math.exp(-2))


def tail_of(time, start, height):
    after = (time - start) * 1e9
    shape = np.interp(after, [150, 180, 260, 1160], [0, 1, 1, 0], left=0, right=0)
    return -height * shape


def tail_folder(folder, heights, ends=None, setup=None):
    """heights: other-sign tail in V for each sign; ends: record end of the hit alone."""
    for sign, name in ((1, "positive"), (-1, "negative")):
        gain = TAIL_GAIN[sign]
        hit, second = sign * 96000, sign * 24000
        end = (ends or {}).get(sign, 4.1e-6)

        # The long record is on a 2 ns grid, coarser than the others.
        time = np.concatenate((np.arange(0, min(end, 300e-9), 0.1e-9), np.arange(300e-9, end + 1e-12, 2e-9)))
        out = 1.0 + lobe_of(time, TAIL_HIT_AT, gain * hit) + sign * tail_of(time, TAIL_HIT_AT, heights[sign])
        write_table(folder / f"tail_{name}_hit.txt", {
            "time": time, "v(out)": out, "i(vstrip)": strip_of(time, TAIL_HIT_AT, hit)})

        time = np.linspace(0, 400e-9, 4001)
        second_at = TAIL_HIT_AT + TAIL_SPACING
        out = (1.0 + lobe_of(time, TAIL_HIT_AT, gain * hit) + sign * tail_of(time, TAIL_HIT_AT, heights[sign])
               + lobe_of(time, second_at, gain * second))
        write_table(folder / f"tail_{name}_pair.txt", {
            "time": time, "v(out)": out,
            "i(vstrip)": strip_of(time, TAIL_HIT_AT, hit) + strip_of(time, second_at, second)})

        time = np.linspace(0, 200e-9, 2001)
        write_table(folder / f"tail_{name}_alone.txt", {
            "time": time, "v(out)": 1.0 + lobe_of(time, TAIL_HIT_AT, gain * second),
            "i(vstrip)": strip_of(time, TAIL_HIT_AT, second)})
    (folder / "tail_setup.txt").write_text(
        setup or f"hit_charge = 96000\nsecond_charge = 24000\nhit_at = {TAIL_HIT_AT}\n"
                 f"spacing = {TAIL_SPACING}\n")


@pytest.mark.parametrize("heights, worst", [
    ({1: 2.4e-3, -1: 1.0e-3}, "positive"),
    ({1: 1.2e-3, -1: 3.0e-3}, "negative"),
])
def test_tail_of_both_signs(tmp_path, monkeypatch, capsys, heights, worst):
    # Peaks of 240 mV (positive) and 200 mV (negative)
    tail_folder(tmp_path, heights)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 0
    values = figures(capsys.readouterr().out)
    peaks = {1: 240e-3, -1: 200e-3}
    for sign, name in ((1, "positive"), (-1, "negative")):
        height = heights[sign]
        assert values[f"{name}_peak_mv"] == pytest.approx(peaks[sign] * 1e3, rel=1e-4)
        assert values[f"{name}_tail_pct"] == pytest.approx(height / peaks[sign] * 100, rel=1e-3)
        # OUT moves against the hit, and as input charge it is of the other sign
        assert values[f"{name}_200ns_mv"] == pytest.approx(-sign * height * 1e3, rel=1e-6)
        assert values[f"{name}_200ns_e"] == pytest.approx(-sign * height / TAIL_GAIN[sign], rel=1e-3)
        assert values[f"{name}_500ns_mv"] == pytest.approx(-sign * height * 660 / 900 * 1e3, rel=1e-3)
        assert values[f"{name}_500ns_e"] == pytest.approx(
            -sign * height * 660 / 900 / TAIL_GAIN[sign], rel=1e-3)
        assert values[f"{name}_pileup_pct"] == pytest.approx(-height / (peaks[sign] / 4) * 100, rel=1e-3)
    assert values["tail_pct"] == pytest.approx(values[f"{worst}_tail_pct"], rel=1e-9)
    assert values["tail_pct"] == pytest.approx(max(heights[1] / 0.24, heights[-1] / 0.2) * 100, rel=1e-3)


def test_tail_without_other_sign_reads_zero(tmp_path, monkeypatch, capsys):
    # The negative hit leaves a tail of its own sign, which is not counted.
    tail_folder(tmp_path, {1: 1.2e-3, -1: -2.0e-3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["negative_tail_pct"] == 0
    assert values["negative_200ns_mv"] == pytest.approx(-2.0, rel=1e-6)
    assert values["tail_pct"] == pytest.approx(0.5, rel=1e-3)


def test_tail_still_growing_fails(tmp_path, monkeypatch, capsys):
    # The negative record ends 170 ns after its hit, while the tail is still rising.
    tail_folder(tmp_path, {1: 1.2e-3, -1: 1.0e-3}, ends={-1: TAIL_HIT_AT + 170e-9})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 1
    assert "still grows at the end" in capsys.readouterr().err


@pytest.mark.parametrize("file", ["tail_positive_hit.txt", "tail_negative_pair.txt",
                                  "tail_negative_alone.txt", "tail_setup.txt"])
def test_tail_without_a_file_fails(tmp_path, monkeypatch, capsys, file):
    tail_folder(tmp_path, {1: 1.2e-3, -1: 1.0e-3})
    (tmp_path / file).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 1
    assert file in capsys.readouterr().err


@pytest.mark.parametrize("setup, message", [
    ("hit_charge = 96000\nsecond_charge = 24000\n", "no value for spacing"),
    ("hit_charge = 96000\nsecond_charge = 0\nspacing = 2e-7\n", "second_charge = 0.0 is not positive"),
    ("hit_charge = 96000\nsecond_charge = 24000\nspacing = 200n\n", "not a number"),
    ("hit_charge = 24000\nsecond_charge = 24000\nspacing = 2e-7\n", "strip charge"),
    ("hit_charge = 96000\nsecond_charge = 24000\nspacing = 1.5e-7\n", "against a spacing"),
])
def test_tail_with_bad_setup_fails(tmp_path, monkeypatch, capsys, setup, message):
    tail_folder(tmp_path, {1: 1.2e-3, -1: 1.0e-3}, setup=setup)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 1
    error = capsys.readouterr().err
    assert "tail_" in error and message in error


def test_tail_of_a_swapped_record_fails(tmp_path, monkeypatch, capsys):
    # The second hit alone written where the hit alone belongs
    tail_folder(tmp_path, {1: 1.2e-3, -1: 1.0e-3})
    (tmp_path / "tail_positive_hit.txt").write_text((tmp_path / "tail_positive_alone.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 1
    assert "tail_positive_hit.txt: strip charge is 24000" in capsys.readouterr().err


def test_tail_of_another_hit_fails(tmp_path, monkeypatch, capsys):
    # The long record's hit peaks 10% higher than the same hit in the pair record.
    tail_folder(tmp_path, {1: 1.2e-3, -1: 1.0e-3})
    path = tmp_path / "tail_negative_hit.txt"
    rewrite_columns(path, lambda names, rows: (names, [
        [row[0], f"{1.0 + 1.1 * (float(row[1]) - 1.0):.12e}", row[2]] for row in rows]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["tail"]) == 1
    assert "tail_negative_hit.txt: peak of 220 mV against 200 mV" in capsys.readouterr().err


def test_strip_starts_and_charge():
    time = np.linspace(0, 400e-9, 4001)
    current = strip_of(time, 100e-9, -96000) + strip_of(time, 300e-9, -24000)
    starts = post.measure.strip_starts(time, current)
    assert starts == pytest.approx([100.01e-9, 300.04e-9], abs=1e-14)
    assert post.measure.strip_charge(time, current) == pytest.approx(-120000 * 1.602177e-19, rel=1e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_opposite_excursion_takes_the_other_sign(polarity):
    # A same-sign bump of 5 mV at 200 ns and other-sign bumps of 2 and 3 mV at 300 and 400 ns
    time = np.linspace(0, 1e-6, 10001)
    out = 0.9 + polarity * (bump(time, 200e-9, 5e-3) - bump(time, 300e-9, 2e-3) - bump(time, 400e-9, 3e-3))
    t_found, magnitude = post.measure.opposite_excursion(time, out, polarity, 100e-9, 0.9)
    assert t_found == pytest.approx(400e-9, abs=1e-12)
    assert magnitude == pytest.approx(3e-3, rel=1e-9)
    _, magnitude = post.measure.opposite_excursion(time, out, polarity, 450e-9, 0.9)
    assert magnitude == 0


# MISSING, REPEATED AND GARBLED NAMES
# Each bench's files, written whole; one file is then spoilt.

FOLDERS = {
    "pulse": lambda folder: pulse_folder(folder, 1),
    "noise": noise_folder,
    "linearity": linearity_folder,
    "loop": loop_folder,
    "preamp_loop": loop_folder,
    "startup": lambda folder: startup_folder(folder, flat(0.83)),
    "power": power_folder,
    "calib": calib_folder,
    "write": lambda folder: write_folder(folder, 1, {}, {}),
    "supply": lambda folder: supply_folder(folder, (1e-3, -3e-3), (30e-3, -10e-3)),
    "tail": lambda folder: tail_folder(folder, {1: 1.2e-3, -1: 1.0e-3}),
}


@pytest.mark.parametrize("bench", list(FOLDERS))
def test_whole_folder_passes(tmp_path, monkeypatch, bench):
    FOLDERS[bench](tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 0


SCALARS = [
    ("pulse", "charge.txt", "electrons"),
    ("noise", "charge.txt", "electrons"),
    ("noise", "noise_total.txt", "onoise_total"),
    ("linearity", "charges.txt", "electrons_2"),
    ("startup", "final.txt", "in"),
    ("startup", "final.txt", "mfs_gate"),
    ("power", "power_setup.txt", "vddi"),
    ("power", "power_setup.txt", "window_end"),
    ("calib", "calib_setup.txt", "t_fall"),
    ("calib", "calib_setup.txt", "window"),
    ("write", "charge.txt", "electrons"),
    ("write", "write_setup.txt", "write_edge"),
    ("write", "write_phases.txt", "first_2"),
    ("supply", "charge.txt", "electrons"),
    ("supply", "supply_setup.txt", "vss_step_at"),
    ("tail", "tail_setup.txt", "hit_charge"),
    ("tail", "tail_setup.txt", "spacing"),
]


def scalar_lines(path, name):
    lines = path.read_text().splitlines()
    named = [line for line in lines if line.partition("=")[0].strip() == name]
    assert len(named) == 1
    return lines, named[0]


@pytest.mark.parametrize("bench, file, name", SCALARS)
def test_missing_scalar_names_file_and_name(tmp_path, monkeypatch, capsys, bench, file, name):
    FOLDERS[bench](tmp_path)
    lines, line = scalar_lines(tmp_path / file, name)
    lines.remove(line)
    (tmp_path / file).write_text("\n".join(lines + ["other = 1"]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    error = capsys.readouterr().err
    assert file in error and f"no value for {name}" in error


@pytest.mark.parametrize("bench, file, name", SCALARS)
def test_repeated_scalar_names_file_and_line(tmp_path, monkeypatch, capsys, bench, file, name):
    # As when a deck appends to a file left by an earlier run; the later value differs.
    FOLDERS[bench](tmp_path)
    lines, line = scalar_lines(tmp_path / file, name)
    lines.append(f"{name} = 7")
    (tmp_path / file).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    error = capsys.readouterr().err
    assert f"{file}:{len(lines)}: {name} is given again (first on line {lines.index(line) + 1})" in error


@pytest.mark.parametrize("bench, file", [(bench, file) for bench, file, _ in SCALARS])
def test_garbled_scalar_names_file(tmp_path, monkeypatch, capsys, bench, file):
    FOLDERS[bench](tmp_path)
    with open(tmp_path / file, "a") as scalars:
        scalars.write("index  electrons\n0  24000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    assert f"{file}:" in capsys.readouterr().err


VECTORS = [
    ("pulse", "pulse.txt", "i(vstrip)"),
    ("pulse", "pulse.txt", "v(out)"),
    ("noise", "pulse.txt", "v(out)"),
    ("linearity", "linearity_3.txt", "v(xchannel.sha_out)"),
    ("linearity", "linearity_0.txt", "i(vstrip)"),
    ("loop", "loop_shaper_i.txt", "i(vinject_sha)"),
    ("loop", "loop_preamp_v.txt", "v(fb_pre)"),
    ("preamp_loop", "loop_preamp_v.txt", "v(in)"),
    ("preamp_loop", "loop_preamp_i.txt", "i(vreturn_pre)"),
    ("startup", "startup_vdd_first.txt", "v(xchannel.xshaper.gb)"),
    ("startup", "startup_together.txt", "v(vddi)"),
    ("power", "power.txt", "i(vsupply_i)"),
    ("calib", "calib.txt", "v(out)"),
    ("write", "write_held.txt", "v(out)"),
    ("write", "write_clocked_1.txt", "v(cell_second)"),
    ("write", "write_clocked_3.txt", "v(cell)"),
    ("supply", "supply.txt", "i(vstrip)"),
    ("tail", "tail_negative_hit.txt", "v(out)"),
    ("tail", "tail_positive_pair.txt", "i(vstrip)"),
    ("tail", "tail_positive_alone.txt", "v(out)"),
]


def rewrite_columns(path, change):
    """Rewrite a table with change(names, rows) -> (names, rows) over its split lines."""
    lines = [line.split() for line in path.read_text().splitlines()]
    names, rows = change(lines[0], lines[1:])
    path.write_text("\n".join(" ".join(fields) for fields in [names] + rows) + "\n")


@pytest.mark.parametrize("bench, file, name", VECTORS)
def test_missing_vector_names_file_and_vector(tmp_path, monkeypatch, capsys, bench, file, name):
    FOLDERS[bench](tmp_path)
    rewrite_columns(tmp_path / file, lambda names, rows: (
        ["v(other)" if field == name else field for field in names], rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    error = capsys.readouterr().err
    assert file in error and f"no vector {name!r}" in error


@pytest.mark.parametrize("adjacent", [True, False])
@pytest.mark.parametrize("bench, file, name", VECTORS)
def test_repeated_vector_names_file_and_vector(tmp_path, monkeypatch, capsys, bench, file, name,
                                               adjacent):
    # The vector's columns are written again, right after themselves or at the end.
    def repeat(names, rows):
        where = [index for index, field in enumerate(names) if field == name]
        at = where[-1] + 1 if adjacent else len(names)
        return ([*names[:at], *(names[index] for index in where), *names[at:]],
                [[*row[:at], *(row[index] for index in where), *row[at:]] for row in rows])

    FOLDERS[bench](tmp_path)
    rewrite_columns(tmp_path / file, repeat)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    error = capsys.readouterr().err
    assert file in error and repr(name) in error
