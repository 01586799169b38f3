import json

import numpy as np
import pytest

from khasp import records
from khasp.model import Channel, ModelError, Noise, Preamplifier, Shaper


def channel(current_limit):
    """Rf of 2 MOhm whose current stops growing at `current_limit` on a positive swing."""
    swing = np.linspace(-0.5, 0.5, 41)
    current = np.maximum(-swing / 2e6, -current_limit)
    preamp = Preamplifier(5e12, 5e12, 4e-9, 0.0, 0.0, 10e-12, 2e-12, swing, current)
    return Channel(preamp, Shaper(8.0, 19e-9, 3e-9, 1.2, 0.9, 0.5e-9),
                   Noise(0.0, 0.0, 0.0, 0.0, 0.0, 0.0), baseline=1.0)


def test_swept_folders_read_the_value_of_each_run(tmp_path):
    for name in ("tt_cdet_0.0", "tt_cdet_10p", "tt_cdet_30p", "ss_cold_cdet_10p"):
        (tmp_path / "spec" / "noise" / name).mkdir(parents=True)
    folders = records.swept_folders(tmp_path, "noise", "tt", "cdet")
    assert sorted(folders) == pytest.approx([0.0, 10e-12, 30e-12])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no run"):
        records.swept_folders(tmp_path, "noise", "tt", "cdet")
    with pytest.raises(records.RecordError, match="no such run folder"):
        records.run_folder(tmp_path, "model", "tt")


def test_pileup_leaves_the_range_only_past_mfp_current():
    # 30% of 40 MHz crossings carry 46 nA of negative charge on average
    _, _, out_of_range = records.pileup_run(channel(20e-9), 0.3, -1, 20e-9, seed=1)
    assert out_of_range
    _, _, out_of_range = records.pileup_run(channel(200e-9), 0.3, -1, 20e-9, seed=1)
    assert not out_of_range


def test_model_parameters_read_back_with_the_pole_zero_cell(tmp_path):
    model = channel(200e-9)
    model.shaper.tau_pz, model.shaper.tau_block = 0.38e-6, 3.8e-6
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text(json.dumps(model.parameters()))
    assert records.channel_at(tmp_path, "tt").shaper == model.shaper

    parameters = model.parameters()
    del parameters["shaper"]["gain"]
    (folder / "parameters.json").write_text(json.dumps(parameters))
    with pytest.raises(ModelError, match="gain"):
        records.channel_at(tmp_path, "tt")
