import math

import numpy as np
import pytest

from khasp import post

ELECTRONS = 24000
STRIP_BEGIN = 100e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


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


def startup_folder(folder, pre_out_of_order):
    time = np.linspace(0, 300e-6, 3001)
    ramp = np.minimum(time / 1e-6, 1) * 1.8
    late = np.clip((time - 10e-6) / 1e-6, 0, 1) * 1.8
    supplies = {"together": (ramp, ramp), "vddi_first": (late, ramp), "vdd_first": (ramp, late)}
    for order, (vdd, vddi) in supplies.items():
        write_table(folder / f"startup_{order}.txt", {
            "time": time, "v(vdd)": vdd, "v(vddi)": vddi, "v(out)": np.full_like(time, 1.0),
            "v(in)": np.full_like(time, 0.83), "v(xchannel.pre_out)": pre_out_of_order(order, time),
            "v(xchannel.xshaper.gb)": np.full_like(time, 1.29)})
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
OPENINGS = {"cell": 10e-9, "cell_second": 22.5e-9}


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
    # The reference peaks at 117.5 ns. The first cell opens at 85 ns (baseline) and
    # 110 ns (nearest the peak), the second at 97.5 ns and 122.5 ns; a wrong choice
    # lands on 135 or 147.5 ns, where both cells are written 10% low.
    time = np.linspace(0, 250e-9, 5001)
    strip, reference = strip_and_reference(time, sign)
    cells = {}
    for name, first in OPENINGS.items():
        near_peak = 4
        wrong = {near_peak + 1: 0.9}
        cells[f"v({name})"] = clocked_cell(time, reference, first,
                                           {near_peak: written[name], **wrong}, {near_peak: opened[name]})
    write_table(folder / "write_clocked.txt", {"time": time, **cells, "i(vstrip)": strip})
    write_table(folder / "write_held.txt", {"time": time, "v(cell)": reference, "v(out)": reference,
                                            "i(vstrip)": strip})
    (folder / "charge.txt").write_text(f"electrons = {sign * ELECTRONS:.10e}\n")
    (folder / "write_setup.txt").write_text(
        f"write_period = {WRITE_PERIOD}\nwrite_edge = {WRITE_EDGE}\n"
        f"opening_first = {OPENINGS['cell']}\nopening_second = {OPENINGS['cell_second']}\n")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("written, opened", [
    ({"cell": 0.985, "cell_second": 1.008}, {"cell": 1.03, "cell_second": 0.955}),
    ({"cell": 1.008, "cell_second": 0.985}, {"cell": 0.955, "cell_second": 1.03}),
])
def test_write_takes_the_worse_cell(tmp_path, monkeypatch, capsys, sign, written, opened):
    write_folder(tmp_path, sign, written, opened)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["write_error_pct"] == pytest.approx(1.5, abs=1e-3)
    assert values["opening_change_pct"] == pytest.approx(-4.5, abs=1e-3)


def test_write_without_held_run_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {"cell": 1, "cell_second": 1}, {"cell": 1, "cell_second": 1})
    (tmp_path / "write_held.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "write_held.txt" in capsys.readouterr().err


def test_write_with_garbled_setup_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {"cell": 1, "cell_second": 1}, {"cell": 1, "cell_second": 1})
    (tmp_path / "write_setup.txt").write_text("write_period = 25n\nwrite_edge = 3e-10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "write_setup.txt" in capsys.readouterr().err


def test_write_of_flat_held_cell_fails(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, 1, {"cell": 1, "cell_second": 1}, {"cell": 1, "cell_second": 1})
    time = np.linspace(0, 250e-9, 5001)
    strip, _ = strip_and_reference(time, 1)
    write_table(tmp_path / "write_held.txt", {"time": time, "v(cell)": np.full_like(time, 1.0),
                                              "v(out)": np.full_like(time, 1.0), "i(vstrip)": strip})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["write"]) == 1
    assert "no pulse" in capsys.readouterr().err


def test_write_of_clocked_held_run_fails(tmp_path, monkeypatch, capsys):
    # A held run whose switch still opened shows the 5 mV pedestal against OUT.
    write_folder(tmp_path, 1, {"cell": 1, "cell_second": 1}, {"cell": 1, "cell_second": 1})
    time = np.linspace(0, 250e-9, 5001)
    strip, reference = strip_and_reference(time, 1)
    write_table(tmp_path / "write_held.txt", {
        "time": time, "v(cell)": clocked_cell(time, reference, OPENINGS["cell"], {}, {}),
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
