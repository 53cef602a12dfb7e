"""Channel model block runs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Comparisons name abs, since rel alone keeps pytest.approx's floor of 1e-12

VDD = 3.3


def write_table(path, names, columns):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# Operating-point windows
def test_operating_point_window():
    blocks.within("vbn_v", 0.61, 0.3, 2.8, "bias off")
    with pytest.raises(MeasureError, match="bias off"):
        blocks.within("vbn_v", 0.01, 0.3, 2.8, "bias off")


# Amplifier loop
# model_loop_ac.txt holds the ratio that loop.sp writes for a two-pole loop
# of 2500 with poles at 540 Hz and 8 MHz, the loop gain negated.
def loop_run(tmp_path, **changes):
    values = measure.parse_scalars((CASES / "model_loop.log").read_text())
    values.update(changes)
    (tmp_path / "loop_ac.txt").write_text((CASES / "model_loop_ac.txt").read_text())
    return values, tmp_path


def test_loop_result_reads_its_operating_point_and_ratio(tmp_path):
    result = blocks.loop_result(*loop_run(tmp_path), "loop_g4", VDD)
    assert result["op"]["vbn_v"] == pytest.approx(0.61134, rel=1e-9, abs=0)
    assert len(result["frequency"]) == 81
    s = 1j * result["frequency"][0]
    assert result["ratio"][0] == pytest.approx(-2500 / ((1 + s / 540) * (1 + s / 8e6)), rel=1e-9, abs=0)


def test_loop_fit_recovers_the_two_poles(tmp_path):
    fit = blocks.loop_fit(blocks.loop_result(*loop_run(tmp_path), "loop_g4", VDD), "loop_g4")
    # 2500 at 10 Hz is 2500 / sqrt(1 + (10/540)^2)
    assert fit["gain_dc"] == pytest.approx(2500 / math.sqrt(1 + (10 / 540) ** 2), rel=1e-6, abs=0)
    assert fit["pole_hz"] == pytest.approx(540.0, rel=0.01, abs=0)
    assert fit["second_pole_hz"] == pytest.approx(8e6, rel=0.01, abs=0)
    assert fit["op"]["outa_v"] == pytest.approx(1.7375, rel=1e-9, abs=0)


@pytest.mark.parametrize("changes, message", [
    ({"vbn_v": 0.05}, "bias is off"),
    ({"outa_v": 3.25}, "at a rail"),
    ({"outb_v": 0.1}, "at a rail"),
])
def test_loop_result_refuses_an_operating_point_that_is_off(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        blocks.loop_result(*loop_run(tmp_path, **changes), "loop_g4", VDD)


def test_asleep_loop_skips_the_windows(tmp_path):
    result = blocks.loop_result(*loop_run(tmp_path, vbn_v=0.0, outa_v=0.0), "loop_wake", VDD, awake=False)
    assert result["op"]["vbn_v"] == 0.0


def test_loop_run_without_its_table_fails(tmp_path):
    values = measure.parse_scalars((CASES / "model_loop.log").read_text())
    with pytest.raises(OSError):
        blocks.loop_result(values, tmp_path, "loop_g4", VDD)


def test_loop_below_40_db_fails(tmp_path):
    frequency = np.logspace(1, 9, 81)
    s = 1j * frequency
    ratio = -50 / ((1 + s / 540) * (1 + s / 8e6))
    write_table(tmp_path / "loop_ac.txt", ["frequency", "ratio_re", "ratio_im"], [frequency, ratio.real, ratio.imag])
    values = measure.parse_scalars((CASES / "model_loop.log").read_text())
    with pytest.raises(MeasureError, match="40 dB"):
        blocks.loop_fit(blocks.loop_result(values, tmp_path, "loop_g4", VDD), "loop_g4")


def test_transfer_terms_of_a_lead():
    # OUTB over OUTA as 1.0008 (1 + s 100 ns) / (1 + s 87 ns), up to 1 MHz
    frequency = np.array([10.0, 1e3, 1e5, 1e6, 3e6])
    s = 2j * math.pi * frequency
    ratio = 1.0008 * (1 + s * 100e-9) / (1 + s * 87e-9)
    terms = blocks.transfer_terms({"frequency": frequency, "ratio": ratio}, 1.2e6)
    omega = 2 * math.pi * 1e6
    assert terms["match"] == pytest.approx(abs(ratio[0]), rel=1e-12, abs=0)
    lead = math.hypot(1, omega * 100e-9) / math.hypot(1, omega * 87e-9)
    assert terms["magnitude_pct"] == pytest.approx(100 * (lead * 1.0008 / abs(ratio[0]) - 1), rel=1e-6, abs=0)
    phase = math.degrees(math.atan(omega * 100e-9) - math.atan(omega * 87e-9))
    assert terms["phase_deg"] == pytest.approx(phase, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        blocks.transfer_terms({"frequency": frequency, "ratio": ratio}, 500.0)


# Clamp, string and hold pair
def clamp_values(**changes):
    text = "outa_v = 1.7375\nvclamp_v = 1.8\nvbn_v = 0.61134\nc_clamp_ff = 1960.2\nc_input_ff = 1965.0\n"
    return {**measure.parse_scalars(text), **changes}


def test_clamp_terms_read_femtofarads():
    terms = blocks.clamp_terms(clamp_values(), 4, VDD)
    assert terms["c_clamp"] == pytest.approx(1.9602e-12, rel=1e-12, abs=0)
    assert terms["c_input"] == pytest.approx(1.965e-12, rel=1e-12, abs=0)
    assert terms["attenuation"] == pytest.approx(1960.2 / 1965.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("changes, message", [({"vbn_v": 0.1}, "bias is off"), ({"outa_v": 3.2}, "rail")])
def test_clamp_terms_refuse_an_operating_point_that_is_off(changes, message):
    with pytest.raises(MeasureError, match=message):
        blocks.clamp_terms(clamp_values(**changes), 4, VDD)


def test_clamp_run_without_its_capacitances_fails():
    values = clamp_values()
    del values["c_input_ff"]
    with pytest.raises(MeasureError, match="c_input_ff"):
        blocks.clamp_terms(values, 4, VDD)


def test_string_terms_at_both_gains():
    # Gain 4: the tap moves 125.1 mV for 500 mV at OUTA; gain 1: 499.6 mV for 500 mV
    four = {"fb_low": 1.6749, "fb_high": 1.8, "outa_low_v": 1.3, "outa_high_v": 1.8}
    assert blocks.string_terms(four, 4, 0.5)["ratio"] == pytest.approx(0.2502, rel=1e-9, abs=0)
    one = {"fb_low": 1.3004, "fb_high": 1.8, "outa_low_v": 1.3, "outa_high_v": 1.8}
    assert blocks.string_terms(one, 1, 0.5)["ratio"] == pytest.approx(0.9992, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="tap"):
        blocks.string_terms(one, 4, 0.5)


def test_hold_terms_take_the_held_step_over_the_output_step():
    level = {"hold_r": 1.7998, "hold_s": 1.7998 - 0.4996, "out_reset": 1.8, "out_signal": 1.3}
    assert blocks.hold_terms(level, 4, 0.5)["hold"] == pytest.approx(0.9992, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="did not reach"):
        blocks.hold_terms({**level, "out_signal": 1.4}, 4, 0.5)


# Slew and start-up
def test_slew_terms_read_the_load_in_femtofarads():
    level = {"outb_v": 1.8, "c_load_ff": 2000.0, "peak_current": 10e-6, "outb_start": 1.8, "outb_end": 0.9}
    terms = blocks.slew_terms(level)
    assert terms["load"] == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert terms["slew_rate"] == pytest.approx(5e6, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="rest level"):
        blocks.slew_terms({**level, "outb_v": 2.1})
    with pytest.raises(MeasureError, match="did not move"):
        blocks.slew_terms({**level, "outb_end": 1.5})


def test_startup_terms_of_an_exponential_bias(tmp_path):
    # EN rises at 100 ns and VBN rises from 300 ns with 50 ns, so the bias
    # crosses half its level 0.2 us + 50 ns ln 2 after EN, and comes within
    # 1 % 0.2 us + 50 ns ln 100 after EN
    tau, vbn = 50e-9, 0.61134
    time = np.arange(0, 1101) * 1e-9
    enable = np.clip((time - 99.5e-9) / 1e-9, 0, 1) * 3.3
    bias = np.where(time < 300e-9, 0.0, vbn * (1 - np.exp(-(time - 300e-9) / tau)))
    write_table(tmp_path / "bias_wave.txt", ["time", "v(en)", "v(vbn)"], [time, enable, bias])
    level = {"ten": 100e-9, "tbias": 300e-9 + tau * math.log(2), "vbn_v": vbn}
    terms = blocks.startup_terms(level, tmp_path, VDD)
    assert terms["start_us"] == pytest.approx(0.2 + 0.05 * math.log(2), rel=1e-9, abs=0)
    assert terms["settled_us"] == pytest.approx(0.2 + 0.05 * math.log(100), rel=1e-4, abs=0)
    with pytest.raises(MeasureError, match="bias is off"):
        blocks.startup_terms({**level, "vbn_v": 0.1}, tmp_path, VDD)


# Pixel
EDGES = {"ttx_reset": 1.06e-6, "trst": 8.93e-6, "tclamp": 8.94e-6, "tshr": 8.955e-6, "ttx_transfer": 8.96e-6,
         "tshs": 11.005e-6}
LEVELS = {"col_reset": 0.8338, "col_signal": 0.7071, "fd_reset": 1.7718, "fd_signal": 1.6183,
          "probe_fd_reset": 1.7719, "probe_fd_signal": 1.4731}


def test_pixel_terms_take_the_integration_from_the_transfer_gate(tmp_path):
    terms = blocks.pixel_terms({**EDGES, **LEVELS}, tmp_path, VDD)
    assert terms["integration"] == pytest.approx(7.9e-6, rel=1e-9, abs=0)
    assert terms["col_signal"] == pytest.approx(0.7071, rel=1e-12, abs=0)
    assert terms["probe_fd_signal"] == pytest.approx(1.4731, rel=1e-12, abs=0)
    assert terms["controls"] == tmp_path / "controls.txt"


@pytest.mark.parametrize("changes, message", [
    ({"tshs": 8.95e-6}, "out of order"),
    ({"trst": 0.5e-6}, "out of order"),
    ({"col_reset": 3.1}, "not biased"),
    ({"fd_reset": 0.3}, "reset range"),
])
def test_pixel_terms_refuse_a_read_that_is_off(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        blocks.pixel_terms({**EDGES, **LEVELS, **changes}, tmp_path, VDD)


def test_capacitance_terms_read_femtofarads():
    terms = blocks.capacitance_terms({"c_fd_ff": 13.3, "c_photo_ff": 0.3})
    assert terms["c_fd"] == pytest.approx(13.3e-15, rel=1e-12, abs=0)
    assert terms["c_photo"] == pytest.approx(0.3e-15, rel=1e-12, abs=0)
    for c_fd, c_photo in ((0.1, 0.3), (300.0, 0.3), (13.3, 300.0), (13.3, -0.1)):
        with pytest.raises(MeasureError, match="not physical"):
            blocks.capacitance_terms({"c_fd_ff": c_fd, "c_photo_ff": c_photo})


def test_fd_curve_terms_at_each_level():
    count = len(blocks.FD_LEVELS)
    values = {f"c_fd_{index}": 14.4 - 4.0 * (level - 0.9) for index, level in enumerate(blocks.FD_LEVELS)}
    terms = blocks.fd_curve_terms(values)
    assert len(terms["levels"]) == count and len(terms["c_fd"]) == count
    assert terms["c_fd"][0] == pytest.approx(14.4e-15, rel=1e-12, abs=0)
    assert terms["c_fd"][-1] == pytest.approx(10.0e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="not physical"):
        blocks.fd_curve_terms({**values, "c_fd_3": 0.1})
    with pytest.raises(MeasureError, match="not physical"):
        blocks.fd_curve_terms({**values, "c_fd_3": 300.0})
    del values[f"c_fd_{count - 1}"]
    with pytest.raises(MeasureError):
        blocks.fd_curve_terms(values)


def test_fd_curve_job_probes_each_level():
    job = blocks.fd_curve_job()
    copies = job["files"]["copies.inc"].splitlines()
    assert len(copies) == 2 * len(blocks.FD_LEVELS)
    assert copies[0] == "vhold0 HOLD0 0 0.9"
    assert job["files"]["levels.inc"].count("print c_fd_") == len(blocks.FD_LEVELS)


def test_follower_terms_cover_the_fd_range(tmp_path):
    gate = np.arange(0.9, 2.0005, 1e-3)
    write_table(tmp_path / "follower.txt", ["v-sweep", "column"], [gate, 0.85 * gate - 0.62])
    terms = blocks.follower_terms(tmp_path)
    assert terms["column"][0] == pytest.approx(0.85 * 0.9 - 0.62, rel=1e-9, abs=0)
    write_table(tmp_path / "follower.txt", ["v-sweep", "column"], [gate[:800], 0.85 * gate[:800] - 0.62])
    with pytest.raises(MeasureError, match="did not cover"):
        blocks.follower_terms(tmp_path)


# Noise
def noise_run(tmp_path, column=4e-17, amplifier=1e-17, top=100e6):
    frequency = np.linspace(top / 10000, top, 10000)
    write_table(tmp_path / "noise_column.txt", ["frequency", "column_density"],
                [frequency, np.full(len(frequency), column)])
    write_table(tmp_path / "noise_amplifier.txt", ["frequency", "amplifier_density", "hold_density"],
                [frequency, np.full(len(frequency), amplifier), np.full(len(frequency), 1e-18)])
    op = {"colp_v": 0.7071, "vbnp_v": 0.61134, "outba_v": 1.7999, "inpa_v": 1.8, "vclamp_v": 1.8}
    return op, tmp_path


def chain_of(frequency):
    return np.full(len(frequency), 3.99 * np.exp(0.3j))


def test_noise_terms_add_both_densities_through_the_chain(tmp_path):
    # White noise to 100 MHz gives a CDS variance of 2 x 100 MHz x its density
    # The sweep starts at 10 kHz, below which the weight holds 55 Hz of the 200 MHz
    terms = blocks.noise_terms(*noise_run(tmp_path), VDD, 2.05e-6, chain_of)
    assert terms["output"] == pytest.approx(3.99 * math.sqrt(2 * 100e6 * 5e-17), rel=1e-4, abs=0)
    assert terms["column_output"] == pytest.approx(3.99 * math.sqrt(2 * 100e6 * 4e-17), rel=1e-4, abs=0)
    assert terms["amplifier_output"] == pytest.approx(3.99 * math.sqrt(2 * 100e6 * 1e-17), rel=1e-4, abs=0)
    assert terms["hold_output"] == pytest.approx(math.sqrt(2 * 100e6 * 1e-18), rel=1e-4, abs=0)


@pytest.mark.parametrize("changes, message", [({"outba_v": 1.5}, "not biased as in a read"),
                                              ({"colp_v": 0.1}, "column is not biased")])
def test_noise_terms_refuse_an_operating_point_that_is_off(tmp_path, changes, message):
    op, folder = noise_run(tmp_path)
    with pytest.raises(MeasureError, match=message):
        blocks.noise_terms({**op, **changes}, folder, VDD, 2.05e-6, chain_of)


def test_noise_sweeps_on_different_frequencies_fail(tmp_path):
    op, folder = noise_run(tmp_path)
    frequency = np.linspace(9e3, 90e6, 10000)
    write_table(folder / "noise_column.txt", ["frequency", "column_density"],
                [frequency, np.full(len(frequency), 4e-17)])
    with pytest.raises(MeasureError, match="different frequencies"):
        blocks.noise_terms(op, folder, VDD, 2.05e-6, chain_of)


# Static transfer
def test_static_job_sweeps_inp_beyond_each_gains_range():
    job = blocks.static_job(4, 1.0)
    control = job["control"]
    assert control["vref_high"] == pytest.approx(1.8 + 0.005, rel=1e-12, abs=0)
    assert control["vref_low"] == pytest.approx(1.8 - 0.275, rel=1e-12, abs=0)
    assert control["vref_step"] == pytest.approx(0.28 / blocks.STATIC_POINTS, rel=1e-9, abs=0)
    assert job["params"]["g4"] == 1
    gain_1 = blocks.static_job(1, 0.5)["control"]
    assert gain_1["vref_low"] == pytest.approx(1.8 - 0.55, rel=1e-12, abs=0)
    assert blocks.static_job(1, 0.5)["params"]["g4"] == 0


def static_run(tmp_path, outb):
    inp = np.linspace(1.525, 1.805, blocks.STATIC_POINTS + 1)
    write_table(tmp_path / "static.txt", ["inp", "outb"], [inp, outb(inp)])
    return tmp_path


def test_static_terms_read_the_sweep(tmp_path):
    terms = blocks.static_terms(static_run(tmp_path, lambda inp: 1.8 + 4 * (inp - 1.8)), 4, VDD)
    assert terms["outb"][0] == pytest.approx(1.8 - 4 * 0.275, rel=1e-9, abs=0)


@pytest.mark.parametrize("outb, message", [
    (lambda inp: 1.6 + 4 * (inp - 1.8), "rest level"),
    (lambda inp: np.maximum(1.8 + 8 * (inp - 1.8), 0.1), "rail"),
])
def test_static_terms_refuse_an_amplifier_off_its_range(tmp_path, outb, message):
    with pytest.raises(MeasureError, match=message):
        blocks.static_terms(static_run(tmp_path, outb), 4, VDD)


# Replayed controls and bench inputs
def test_replay_source_keeps_the_corners():
    time = np.linspace(0, 1e-6, 1001)
    value = np.clip((time - 0.2e-6) / 10e-9, 0, 1) * 3.3
    source = blocks.replay_source("vrst", "RST", time, value)
    assert source.splitlines()[0] == "vrst RST 0 pwl("
    assert source.splitlines()[-1] == "+ )"
    pairs = " ".join(line[2:] for line in source.splitlines()[1:-1]).split()
    points = np.array(pairs, dtype=float).reshape(-1, 2)
    assert len(points) == 4
    assert np.interp(time, points[:, 0], points[:, 1]) == pytest.approx(value, abs=1e-4)


def test_bench_inputs_are_physical():
    params = blocks.read_params()
    assert 1e-15 < params["cpd"] < 1e-12 and 1e-12 < params["iphoto"] < 1e-6 and 1e-9 < params["tpd"] < 1e-3
    steps = blocks.bench_steps()
    assert 0 < steps["wake"] < steps["step"] <= 0.5
    # The fixture's column source: 10 kohm onto 2 pF
    assert 1e-9 < steps["column_tau"] < 1e-6
