"""Channel model plots"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import plots  # noqa: E402
from measure import MeasureError  # noqa: E402


def record(gain4_top=63000.0):
    # A linear pixel of 4 uV per electron, dark level 1.5 mV
    lines = {}
    for gain, top in (("4", gain4_top), ("1", 2 * gain4_top)):
        charge = np.linspace(0, top, 11)
        lines[gain] = {"electrons": charge.tolist(), "swing": (1.5e-3 + 4e-6 * charge).tolist()}
    return {"noise_uv": 213.0, "reset_noise_uv": 540.0, "linearity": lines}


def test_sweep_noise_at_each_lit_point():
    points = plots.sweep_noise(record())
    print(f"{len(points)} lit points, first {points[0]}")
    assert len(points) == 20
    assert [point[0] for point in points] == sorted(point[0] for point in points)
    charge, signal, shot, total, gain = points[0]
    assert charge == pytest.approx(6300.0, rel=1e-12, abs=0)
    assert signal == pytest.approx(25.2, rel=1e-9, abs=0)
    assert shot == pytest.approx(4 * math.sqrt(6300.0), rel=1e-9, abs=0)
    assert total == pytest.approx(math.sqrt(shot ** 2 + 213.0 ** 2 + 540.0 ** 2), rel=1e-9, abs=0)
    assert gain == "4"


def test_sweep_noise_needs_a_dark_point():
    data = record()
    data["linearity"]["1"]["electrons"][0] = 100.0
    with pytest.raises(MeasureError):
        plots.sweep_noise(data)


def test_sweep_noise_without_reset_noise_fails():
    data = record()
    del data["reset_noise_uv"]
    with pytest.raises(KeyError):
        plots.sweep_noise(data)


def test_record_as_the_model_writes_it(tmp_path):
    # The model writes its gains as integer keys, which JSON turns into text
    data = record()
    data["linearity"] = {int(gain): line for gain, line in data["linearity"].items()}
    data.update({"corner": "tt", "folder": str(tmp_path), "full_scale": {1: 0.5, 4: 1.0},
                 "conversion_gain_uv_per_e": 4.0})
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data, indent=1))
    loaded = plots.load(path)
    assert loaded["full_scale"]["4"] == 1.0 and loaded["full_scale"]["1"] == 0.5
    points = plots.sweep_noise(loaded)
    assert len(points) == 20
    assert {point[4] for point in points} == {"1", "4"}
