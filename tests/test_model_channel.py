"""Channel model equations and command"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
import command  # noqa: E402
from measure import MeasureError  # noqa: E402


# Gain
def test_closed_loop_gain_at_both_gains():
    assert channel.closed_loop_gain(0.25, 2500.0) == pytest.approx(4 / (1 + 1 / 2500.0))
    assert channel.closed_loop_gain(1.0, 1e4) == pytest.approx(1 / (1 + 1e-4))


def test_chain_gain_multiplies_its_terms():
    gain = channel.chain_gain(0.9979, 0.25, 2500.0, 1.0001, 0.9998)
    assert gain == pytest.approx(0.9979 * 4 / (1 + 1 / 2500.0) * 1.0001 * 0.9998)
    assert channel.gain_error_pct(gain, 4) == pytest.approx(100 * (1 - gain / 4))


def test_gain_error_is_a_magnitude():
    assert channel.gain_error_pct(3.99, 4) == pytest.approx(0.25)
    assert channel.gain_error_pct(4.01, 4) == pytest.approx(0.25)


# Dynamics
def test_step_of_a_one_pole_loop():
    ratio, gain, first = 0.25, 2500.0, 540.0
    settle = channel.settling_us(ratio, gain, first, 1e12, 80e-9, 80e-9)
    tau = 1 / (2 * math.pi * first * (1 + gain))
    assert settle == pytest.approx(1e6 * tau * math.log(1000), rel=2e-3)


def test_output_pole_slows_the_step():
    base = channel.settling_us(0.25, 2500.0, 540.0, 1e12, 80e-9, 80e-9)
    slow = channel.settling_us(0.25, 2500.0, 540.0, 1e12, 1e-9, 300e-9)
    assert slow > base + 0.3


def test_step_final_value_and_response_at_dc():
    time = np.linspace(0, 20e-6, 2001)
    value, poles = channel.step_response(time, 0.25, 2500.0, 540.0, 8e6, 100e-9, 87e-9)
    assert value[0] == pytest.approx(0.0, abs=1e-9)
    assert value[-1] == pytest.approx(4 * 2500 / 2501, rel=1e-9)
    assert abs(channel.response(np.array([1e-3]), 0.25, 2500.0, 540.0, 8e6, 100e-9, 87e-9)[0]) == \
        pytest.approx(4 * 2500 / 2501, rel=1e-9)
    assert np.all(poles.real < 0)


def test_low_margin_rings_longer():
    wide = channel.settling_us(1.0, 1e4, 540.0, 30e6, 80e-9, 80e-9)
    narrow = channel.settling_us(1.0, 1e4, 540.0, 3e6, 80e-9, 80e-9)
    assert narrow > wide


# Pixel
def test_electrons_and_conversion_gain():
    charge = channel.electrons(0.256e-9, 7.9e-6)
    assert charge == pytest.approx(0.256e-9 * 7.9e-6 / 1.602176634e-19)
    assert channel.conversion_gain_uv(0.1289, charge) == pytest.approx(1e6 * 0.1289 / charge)
    with pytest.raises(MeasureError):
        channel.conversion_gain_uv(0.1, 0.0)


def test_follower_curve_in_either_sweep_direction():
    gate = np.linspace(1.9, 2.9, 101)
    column = 0.84 * gate - 0.65
    for order in (slice(None), slice(None, None, -1)):
        assert channel.follower_level(gate[order], column[order], 2.5) == pytest.approx(0.84 * 2.5 - 0.65)
        assert channel.follower_gain(gate[order], column[order], 2.5) == pytest.approx(0.84)
    with pytest.raises(MeasureError):
        channel.follower_level(gate, column, 3.0)


# Noise
def test_output_density_adds_then_scales():
    chain = np.array([4.0, 2.0j])
    density = channel.output_density(np.array([1e-15, 2e-15]), np.array([3e-15, 0.0]), chain)
    assert density == pytest.approx([64e-15, 8e-15])


# Command
def test_spice_numbers():
    assert command.spice_number("0.512n") == pytest.approx(0.512e-9)
    assert command.spice_number("20f") == pytest.approx(20e-15)
    assert command.spice_number("1.0u") == pytest.approx(1e-6)
    assert command.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        command.spice_number("n12")


def test_read_bench_parameters_are_found():
    params = command.read_params()
    assert params["iphoto"] > 0 and params["cpd"] > 0


def test_operating_point_window():
    command.within("vbn_v", 0.61, 0.3, 2.8, "bias off")
    with pytest.raises(MeasureError, match="bias off"):
        command.within("vbn_v", 0.01, 0.3, 2.8, "bias off")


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
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FAILED" in result.stdout
    assert " = " not in result.stdout.replace("model:", "")
