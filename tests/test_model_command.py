"""Channel model composition"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import command  # noqa: E402
from measure import MeasureError  # noqa: E402

# Comparisons name abs, since rel alone keeps pytest.approx's floor of 1e-12

# Hand-built pixel of the equations' tests
from test_model_channel import (C_FD, C_SHARE, COLUMN_DARK, DARK_STEP, FD_RESET,  # noqa: E402
                                INTEGRATION, LEVELS, SLOPE)
GATE = np.linspace(0.9, 2.0, 1101)
LIGHT = 0.5e-9


def runs_of_a_flat_pixel(c_fd=C_FD):
    """Pixel run with its dark and probe columns, FD's curve and the follower of a flat pixel."""
    col_reset = SLOPE * FD_RESET - 0.62
    pixel = {"integration": INTEGRATION, "fd_reset": FD_RESET, "fd_signal": FD_RESET - DARK_STEP,
             "col_reset": col_reset, "col_signal": col_reset - COLUMN_DARK, "probe_fd_reset": FD_RESET,
             "probe_fd_signal": FD_RESET - DARK_STEP - LIGHT * INTEGRATION / (c_fd + C_SHARE)}
    curve = {"levels": LEVELS.copy(), "c_fd": np.full(len(LEVELS), c_fd)}
    follower = {"gate": GATE, "column": SLOPE * GATE - 0.62}
    return pixel, curve, follower


def test_mid_step_is_half_of_full_scale():
    assert command.mid_step(4) == pytest.approx(0.5, rel=1e-12, abs=0)
    assert command.mid_step(1) == pytest.approx(0.25, rel=1e-12, abs=0)


def test_noise_figures_refer_by_gain_4s_chain():
    noise = {"output": 800e-6, "column_output": 600e-6, "amplifier_output": 400e-6, "hold_output": 200e-6}
    figures = command.noise_figures(noise, {4: 4.0, 1: 1.0})
    assert figures["noise_uv"] == pytest.approx(200.0, rel=1e-12, abs=0)
    assert figures["noise_column_uv"] == pytest.approx(150.0, rel=1e-12, abs=0)
    assert figures["noise_amplifier_uv"] == pytest.approx(100.0, rel=1e-12, abs=0)
    assert figures["noise_output_uv"] == pytest.approx(800.0, rel=1e-12, abs=0)
    assert figures["noise_hold_only_uv"] == pytest.approx(50.0, rel=1e-12, abs=0)


def test_pixel_model_takes_the_dark_steps_and_the_shared_capacitance():
    pixel, curve, follower = runs_of_a_flat_pixel()
    model = command.pixel_model(pixel, LIGHT, curve, follower)
    assert model["fd_dark_step"] == pytest.approx(DARK_STEP, rel=1e-9, abs=0)
    assert model["col_dark_swing"] == pytest.approx(COLUMN_DARK, rel=1e-9, abs=0)
    assert model["integration"] == pytest.approx(INTEGRATION, rel=1e-12, abs=0)
    assert model["c_share"] == pytest.approx(C_SHARE, rel=1e-6, abs=0)


def test_pixel_model_refuses_a_dark_read_that_moves_fd():
    pixel, curve, follower = runs_of_a_flat_pixel()
    pixel["fd_signal"] = FD_RESET - 0.03
    with pytest.raises(MeasureError, match="dark read"):
        command.pixel_model(pixel, LIGHT, curve, follower)


def test_pixel_model_refuses_a_probe_column_that_resets_elsewhere():
    pixel, curve, follower = runs_of_a_flat_pixel()
    pixel["probe_fd_reset"] = FD_RESET - 0.002
    with pytest.raises(MeasureError, match="resets elsewhere"):
        command.pixel_model(pixel, LIGHT, curve, follower)


def test_removed_terms_set_each_term_to_its_ideal():
    pixel, curve, follower = runs_of_a_flat_pixel()
    model = command.pixel_model(pixel, LIGHT, curve, follower)
    terms = {4: {"attenuation": 0.9975, "ratio": 0.2502, "loop": {"gain_dc": 2500.0}, "match": 1.0008,
                 "hold": 0.9992}}
    charge = LIGHT * INTEGRATION
    swing = COLUMN_DARK + SLOPE * charge / (C_FD + C_SHARE)
    closed = 2500 / 2501 / 0.2502
    gain = 0.9975 * closed * 1.0008 * 0.9992
    outputs = command.removed_terms(model, terms, LIGHT)
    expected = {
        "attenuation": gain / 0.9975 * swing,
        "ratio": gain * 0.2502 / 0.25 * swing,
        "loop": gain * 2501 / 2500 * swing,
        "match": gain / 1.0008 * swing,
        "hold": gain / 0.9992 * swing,
        "shared_capacitance": gain * (COLUMN_DARK + SLOPE * charge / C_FD),
        "dark_step": gain * SLOPE * charge / (C_FD + C_SHARE),
        "capacitance_curve": gain * swing,
        "follower": gain * (COLUMN_DARK + charge / (C_FD + C_SHARE)),
    }
    assert set(outputs) == set(expected)
    for name, value in expected.items():
        assert outputs[name] == pytest.approx(value, rel=1e-6, abs=0), name


# Command runs that fail
def test_command_fails_without_its_settings(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "command.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stdout


def test_command_fails_when_ngspice_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nonexistent/nokit/models.lib mos_tt\n")
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27",
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    (tmp_path / "run").mkdir()
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such file'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    environment["PATH"] = f"{fake}:{environment['PATH']}"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "command.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "FAILED" in result.stdout
    assert " = " not in result.stdout.replace("model:", "")
