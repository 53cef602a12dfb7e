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


def pixel_swing(light):
    # 1.5 mV dark, 0.196 V/nA, compressing by 2 % at 2.5 nA
    return 1.5e-3 + 0.196e9 * light - 1.568e15 * light ** 2


PROBE = [0.0, 0.645e-9, 2.58e-9]


def test_full_scale_light_of_a_linear_pixel():
    # Mid light 0.645 nA gives 126.42 mV of column swing
    lights = [0.0, 0.645e-9, 2.58e-9]
    swings = [0.0, 0.12642, 4 * 0.12642]
    assert channel.full_scale_light(lights, swings, 3.9895, 1.0) == pytest.approx(1.2789e-9, rel=1e-4)
    assert channel.full_scale_light(lights, swings, 0.9981, 0.5) == pytest.approx(2.5560e-9, rel=1e-4)


def test_full_scale_light_of_a_compressing_pixel():
    swings = [pixel_swing(light) for light in PROBE]
    for gain, full_scale in ((3.99, 1.0), (0.998, 0.5)):
        light = channel.full_scale_light(PROBE, swings, gain, full_scale)
        assert gain * pixel_swing(light) == pytest.approx(full_scale, rel=1e-9)
    # Probes in another order give the same light
    order = [2, 0, 1]
    assert channel.full_scale_light([PROBE[i] for i in order], [swings[i] for i in order], 3.99, 1.0) == \
        pytest.approx(channel.full_scale_light(PROBE, swings, 3.99, 1.0), rel=1e-9)


def test_full_scale_light_out_of_reach_fails():
    swings = [pixel_swing(light) for light in PROBE]
    with pytest.raises(MeasureError, match="does not reach"):
        channel.full_scale_light(PROBE, swings, 0.5, 1.0)


@pytest.mark.parametrize("lights, swings, gain", [
    ([0.0, 0.645e-9], [0.0, 0.126], 4.0),
    ([0.0, 0.645e-9, 0.645e-9], [0.0, 0.126, 0.126], 4.0),
    ([0.0, 0.645e-9, 2.58e-9], [0.0, float("nan"), 0.5], 4.0),
    ([0.0, 0.645e-9, 2.58e-9], [0.0, 0.126, 0.5], -4.0),
])
def test_full_scale_light_refuses_garbled_probes(lights, swings, gain):
    with pytest.raises(MeasureError):
        channel.full_scale_light(lights, swings, gain, 1.0)


# Reset noise
KT_27 = 1.380649e-23 * 300.15


def test_total_capacitance_from_charge_and_swing():
    assert channel.total_capacitance(31803.2, 0.153028) == pytest.approx(33.298e-15, rel=1e-4)
    for charge, swing in ((31803.2, 0.0), (0.0, 0.15), (31803.2, -0.15)):
        with pytest.raises(MeasureError):
            channel.total_capacitance(charge, swing)


def test_reset_noise_of_equal_capacitances_is_kt_over_c():
    assert channel.reset_noise_variance(16e-15, 16e-15, 27.0) == pytest.approx(KT_27 / 16e-15, rel=1e-12)


def test_reset_noise_of_the_pixel_in_both_orders():
    # A capacitor photodiode of 20 fF and FD of 12 fF give 2 kT C_PD / (C_FD Ct), 657 uV at FD
    pixel = channel.reset_noise_variance(20e-15, 12e-15, 27.0)
    assert math.sqrt(pixel) == pytest.approx(657.01e-6, rel=1e-4)
    assert pixel == pytest.approx(2 * KT_27 * 20e-15 / (12e-15 * 32e-15), rel=1e-12)
    swapped = channel.reset_noise_variance(12e-15, 20e-15, 27.0)
    assert math.sqrt(swapped) == pytest.approx(394.21e-6, rel=1e-4)


def test_reset_noise_follows_temperature():
    cold = channel.reset_noise_variance(20e-15, 12e-15, -40.0)
    hot = channel.reset_noise_variance(20e-15, 12e-15, 85.0)
    assert hot / cold == pytest.approx(358.15 / 233.15, rel=1e-12)


def test_reset_noise_of_a_pinned_photodiode():
    # 0.3 fF left on PHOTO above pinning against 13.3 fF of FD: 117 uV at FD
    pinned = channel.reset_noise_variance(0.3e-15, 13.3e-15, 27.0)
    assert math.sqrt(pinned) == pytest.approx(117.24e-6, rel=1e-4)
    assert channel.reset_noise_variance(0.0, 13.3e-15, 27.0) == 0.0


@pytest.mark.parametrize("c_photo, c_fd", [(20e-15, -2e-15), (20e-15, 0.0), (-0.1e-15, 12e-15)])
def test_reset_noise_refuses_an_unphysical_capacitance(c_photo, c_fd):
    with pytest.raises(MeasureError):
        channel.reset_noise_variance(c_photo, c_fd, 27.0)


# Large-signal transfer
def test_held_output_adds_a_pedestal_linear_in_the_output():
    pedestals = [(0.0005, -0.37e-3), (1.2561, 0.41e-3)]
    for order in (pedestals, pedestals[::-1]):
        held = channel.held_output(np.array([0.0005, 1.2561, 0.62805 + 0.00025]), order)
        assert held[0] == pytest.approx(0.0005 - 0.37e-3, abs=1e-9)
        assert held[1] == pytest.approx(1.2561 + 0.41e-3, abs=1e-9)
        assert held[2] - 0.62830 == pytest.approx(0.02e-3, abs=1e-9)
    with pytest.raises(MeasureError):
        channel.held_output(np.array([0.5]), [(0.1, 1e-4), (0.1, 2e-4)])


def test_cds_output_on_a_compressing_curve():
    step = np.linspace(-0.005, 0.275, 561)
    curve = 3.99 * step - 0.2 * step ** 2
    output = channel.cds_output(step, curve, [0.0, 0.1, 0.25])
    assert output == pytest.approx([0.0, 0.397, 0.985], abs=1e-7)


@pytest.mark.parametrize("step", [[0.3], [-0.01], [float("nan")]])
def test_cds_output_refuses_a_step_off_the_curve(step):
    curve_step = np.linspace(-0.005, 0.275, 561)
    with pytest.raises(MeasureError):
        channel.cds_output(curve_step, 3.99 * curve_step, step)


def test_cds_output_refuses_a_garbled_curve():
    curve_step = np.linspace(-0.005, 0.275, 561)
    with pytest.raises(MeasureError):
        channel.cds_output(curve_step[::-1], 3.99 * curve_step, [0.1])
    with pytest.raises(MeasureError):
        channel.cds_output(curve_step, 3.99 * curve_step[:-1], [0.1])


def test_sweep_to_full_scale_light_reaches_full_scale_once():
    # A compressing pixel and a linear chain at gain 4
    full = channel.full_scale_light(PROBE, [pixel_swing(light) for light in PROBE], 3.99, 1.0)
    lights = np.array(command.light_sweep(full))
    step = np.linspace(-0.005, 0.275, 561)
    output = channel.cds_output(step, 3.99 * step, pixel_swing(lights))
    assert output[0] == pytest.approx(3.99 * 1.5e-3, rel=1e-6)
    assert output[-1] == pytest.approx(1.0, abs=1e-6)
    assert output[5] == pytest.approx(0.5, abs=0.01)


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


def test_light_sweep_runs_from_dark_to_full_scale():
    lights = command.light_sweep(1.2789e-9)
    assert len(lights) == 11
    assert lights[0] == 0.0
    assert lights[-1] == pytest.approx(1.2789e-9, rel=1e-12)
    assert np.diff(lights) == pytest.approx(np.full(10, 1.2789e-10), rel=1e-9)
    for top in (0.0, -1e-9, float("nan")):
        with pytest.raises(MeasureError):
            command.light_sweep(top)


def test_ramp_covers_each_gain_to_a_little_beyond_full_scale():
    assert command.ramp_cover(4) == pytest.approx((-0.005, 0.275), abs=1e-12)
    assert command.ramp_cover(1) == pytest.approx((-0.01, 0.55), abs=1e-12)


@pytest.mark.parametrize("leg", ["fall", "rise"])
def test_ramp_legs_lead_into_the_covered_steps(leg):
    corners, opening = command.ramp_corners(leg, -0.005, 0.275)
    times = [moment for moment, _ in corners]
    assert np.all(np.diff(times) > 0)
    assert corners[1] == (command.RAMP_JUMP, 0.0)
    # 0.28 V in 7 us leaves a lead of 40 mV at 40 mV/us on either end
    ramp = [step for moment, step in corners if command.RAMP_START <= moment <= command.RAMP_START + command.RAMP_TIME]
    expected = [-0.045, 0.315] if leg == "fall" else [0.315, -0.045]
    assert ramp == pytest.approx(expected, abs=1e-9)
    assert corners[-1][1] == pytest.approx(0.315 if leg == "fall" else 0.0, abs=1e-9)
    assert opening == pytest.approx(command.RAMP_START + command.RAMP_TIME + command.RAMP_DWELL, rel=1e-12)


def test_ramp_job_drives_the_column_below_its_reset_level():
    job = command.ramp_job(4, "fall", 0.8338)
    source = job["files"]["ramp.inc"]
    assert source.startswith("alter @vcol[pwl] = [ ")
    values = [float(field) for field in source.split("= [")[1].split("]")[0].split()]
    levels = values[1::2]
    assert levels[0] == pytest.approx(0.8338)
    assert min(levels) == pytest.approx(0.8338 - 0.315, abs=1e-9)
    assert max(levels) == pytest.approx(0.8338 + 0.045, abs=1e-9)
    assert job["params"]["g4"] == 1 and command.ramp_job(1, "rise", 0.8338)["params"]["g4"] == 0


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
