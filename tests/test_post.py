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
