"""Channel model measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Comparisons name abs, since rel alone keeps pytest.approx's floor of 1e-12


# ngspice output
def test_scalars_from_meas_and_print_lines():
    values = measure.parse_scalars((CASES / "model_meas.log").read_text())
    assert values["tshr"] == pytest.approx(8.955238e-06, rel=1e-9, abs=0)
    assert values["col_reset"] - values["col_signal"] == pytest.approx(0.128868, rel=1e-9, abs=0)
    assert values["ivdd"] == pytest.approx(-1.3025e-04, rel=1e-9, abs=0)
    assert values["swing_v"] == pytest.approx(0.128868, rel=1e-9, abs=0)
    assert "v(outa4)" not in values


def test_require_names_a_missing_value():
    values = measure.parse_scalars((CASES / "model_meas.log").read_text())
    with pytest.raises(MeasureError, match="fd_reset"):
        measure.require(values, ["tshr", "fd_reset"])


def test_require_refuses_nan():
    values = measure.parse_scalars("vbn_v = nan\n")
    with pytest.raises(MeasureError, match="nan"):
        measure.require(values, ["vbn_v"])


def test_failed_measure_stops_the_run():
    text = (CASES / "model_meas_failed.log").read_text()
    with pytest.raises(MeasureError, match="out of interval"):
        measure.check_log(text)


def test_stepping_warning_is_not_an_error():
    measure.check_log((CASES / "model_meas.log").read_text())


def test_table_columns_by_name():
    table = measure.read_table(CASES / "model_wrdata.txt")
    assert list(table) == ["frequency", "t4_re", "t4_im"]
    assert table["frequency"][-1] == 1e3
    assert table["t4_im"][1] == pytest.approx(-461.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["model_wrdata_garbled.txt", "model_wrdata_nan.txt"])
def test_bad_table_fails(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "absent.txt")


# Settling from a waveform
def exponential(tau, start, final, initial=0.0):
    time = np.linspace(0, 20 * tau + start, 200001)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0)])
def test_settling_of_a_rising_and_a_falling_step(initial, final):
    tau = 100e-9
    time, value = exponential(tau, 1e-6, final, initial)
    settle = measure.settling_time(time, value, 1e-6, 1e-3)
    assert settle == pytest.approx(tau * math.log(1000), rel=1e-3, abs=0)


def test_settling_counts_from_its_start():
    tau = 100e-9
    time, value = exponential(tau, 1e-6, 1.0)
    settle = measure.settling_time(time, value, 0.5e-6, 1e-3)
    assert settle == pytest.approx(0.5e-6 + tau * math.log(1000), rel=1e-4, abs=0)


def test_settling_takes_the_last_exit_from_the_band():
    time = np.linspace(0, 10e-6, 10001)
    value = np.ones_like(time)
    value[(time > 1e-6) & (time < 2e-6)] = 5.0
    value[(time > 6e-6) & (time < 6.5e-6)] = 1.01
    assert measure.settling_time(time, value, 0.0, 1e-3) == pytest.approx(6.5e-6, abs=2e-9)
    value[(time > 6e-6) & (time < 6.5e-6)] = 1.0
    assert measure.settling_time(time, value, 0.0, 1e-3) == pytest.approx(2e-6, abs=2e-9)


def test_unsettled_waveform_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(time, np.sin(2e7 * time), 0.0, 1e-3, final=0.0)


def test_settling_start_outside_the_waveform_fails():
    time, value = exponential(1e-7, 1e-6, 1.0)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value, time[-1] + 1e-6, 1e-3)


def test_crossing_is_interpolated_and_needs_a_crossing():
    x = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(x, np.array([0.0, 1.0, 3.0]), 2.0) == pytest.approx(1.5, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        measure.crossing(x, np.array([0.0, 1.0, 3.0]), 4.0)


# Loop gain and poles from an AC sweep
def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


FREQUENCY = np.logspace(1, 9, 801)


def test_loop_crossover_and_margin_of_a_two_pole_loop():
    loop = measure.loop_parameters(FREQUENCY, two_pole(FREQUENCY, 2500.0, 540.0, 8e6))
    assert loop["gain_dc"] == pytest.approx(abs(two_pole(10.0, 2500.0, 540.0, 8e6)), rel=1e-9, abs=0)
    crossover = loop["crossover_hz"]
    assert abs(two_pole(crossover, 2500.0, 540.0, 8e6)) == pytest.approx(1.0, rel=1e-3, abs=0)
    expected = 180 - math.degrees(math.atan(crossover / 540.0) + math.atan(crossover / 8e6))
    assert loop["margin_deg"] == pytest.approx(expected, abs=0.05)


def test_poles_are_recovered_from_gain_crossover_and_margin():
    loop = measure.loop_parameters(FREQUENCY, two_pole(FREQUENCY, 2500.0, 540.0, 8e6))
    first, second = measure.two_pole_loop(loop["gain_dc"], loop["crossover_hz"], loop["margin_deg"])
    assert first == pytest.approx(540.0, rel=0.01, abs=0)
    assert second == pytest.approx(8e6, rel=0.01, abs=0)


def test_swapped_poles_give_the_same_loop():
    one = measure.loop_parameters(FREQUENCY, two_pole(FREQUENCY, 2500.0, 540.0, 8e6))
    other = measure.loop_parameters(FREQUENCY, two_pole(FREQUENCY, 2500.0, 8e6, 540.0))
    assert one["margin_deg"] == pytest.approx(other["margin_deg"], rel=1e-9, abs=0)


def test_inverted_loop_gain_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.loop_parameters(FREQUENCY, -two_pole(FREQUENCY, 2500.0, 540.0, 8e6))


def test_loop_gain_below_one_fails():
    with pytest.raises(MeasureError):
        measure.loop_parameters(FREQUENCY, two_pole(FREQUENCY, 0.5, 540.0, 8e6))


def test_impedance_resistance_and_time_constant():
    resistance, capacitance = 49.8e3, 1.75e-12
    impedance = resistance / (1 + 2j * math.pi * FREQUENCY * resistance * capacitance)
    fit = measure.impedance_parameters(FREQUENCY, impedance)
    assert fit["resistance"] == pytest.approx(resistance, rel=1e-4, abs=0)
    assert fit["tau"] == pytest.approx(resistance * capacitance, rel=5e-3, abs=0)


def test_output_transfer_lead():
    s = 2j * math.pi * FREQUENCY
    ratio = 1.0002 * (1 + s * 100e-9) / (1 + s * 87e-9)
    fit = measure.output_transfer(FREQUENCY, ratio, 87e-9, (1e4, 3e5))
    assert fit["match"] == pytest.approx(1.0002, rel=1e-6, abs=0)
    assert fit["tau_zero"] == pytest.approx(100e-9, rel=1e-3, abs=0)
    with pytest.raises(MeasureError, match="negative"):
        measure.output_transfer(FREQUENCY, np.conj(ratio) * (1 - s * 300e-9), 87e-9, (1e4, 3e5))


# CDS noise integral
def pole_density(frequency, density, corner):
    return density / (1 + (frequency / corner) ** 2)


@pytest.mark.parametrize("corner", [1e3, 10e6])
def test_cds_noise_of_a_band_limited_white_noise(corner):
    frequency = np.logspace(0, 11, 2201)
    density, interval = 1e-15, 2.05e-6
    expected = math.sqrt(math.pi * corner * density * (1 - math.exp(-2 * math.pi * corner * interval)))
    result = measure.cds_noise(frequency, pole_density(frequency, density, corner), interval)
    assert result == pytest.approx(expected, rel=0.02, abs=0)


def test_cds_difference_of_fast_noise_is_twice_one_sample():
    frequency = np.logspace(0, 11, 2201)
    density, corner = 1e-15, 10e6
    single = math.sqrt(density * corner * math.pi / 2)
    result = measure.cds_noise(frequency, pole_density(frequency, density, corner), 2.05e-6)
    assert result ** 2 == pytest.approx(2 * single ** 2, rel=0.02, abs=0)


def test_cds_noise_of_white_noise_is_twice_its_band():
    # The weight averages 2 over whole periods of 1/T, so white noise to
    # 100 MHz gives 2 x 100 MHz x the density
    frequency = np.linspace(0, 100e6, 10001)
    density = np.full(len(frequency), 5e-17)
    result = measure.cds_noise(frequency, density, 2.05e-6)
    assert result == pytest.approx(math.sqrt(2 * 100e6 * 5e-17), rel=1e-4, abs=0)


def test_cds_weight_follows_the_interval():
    interval = 2e-6
    assert measure.cds_weight(np.array([0.25 / interval]), interval)[0] == pytest.approx(2.0, rel=1e-12, abs=0)
    assert measure.cds_weight(np.array([0.5 / interval]), interval)[0] == pytest.approx(4.0, rel=1e-12, abs=0)
    assert measure.cds_weight(np.array([1.0 / interval]), interval)[0] == pytest.approx(0.0, abs=1e-12)
    assert measure.cds_weight(np.array([3.0 / interval]), interval)[0] == 2.0


@pytest.mark.parametrize("density, frequency, interval", [
    (np.array([1e-15, -1e-15, 1e-15]), np.array([1.0, 2.0, 3.0]), 2e-6),
    (np.array([1e-15, 1e-15, 1e-15]), np.array([1.0, 3.0, 2.0]), 2e-6),
    (np.array([1e-15, np.nan, 1e-15]), np.array([1.0, 2.0, 3.0]), 2e-6),
    (np.array([1e-15, 1e-15, 1e-15]), np.array([1.0, 2.0, 3.0]), 0.0),
])
def test_cds_noise_refuses_bad_input(density, frequency, interval):
    with pytest.raises(MeasureError):
        measure.cds_noise(frequency, density, interval)


# Nonlinearity and agreement
@pytest.mark.parametrize("position", [1, 3])
@pytest.mark.parametrize("bump", [0.01, -0.01])
def test_nonlinearity_of_one_bumped_point(position, bump):
    signal = np.arange(5.0)
    output = 0.1 * signal
    output[position] += bump
    spread = np.sum((signal - signal.mean()) ** 2)
    leverage = 1 / 5 + (signal[position] - signal.mean()) ** 2 / spread
    expected = 100 * abs(bump) * (1 - leverage) / 0.5
    assert measure.nonlinearity_pct(signal, output, 0.5) == pytest.approx(expected, rel=1e-9, abs=0)


def test_straight_line_has_no_nonlinearity():
    signal = np.linspace(0, 5e4, 6)
    assert measure.nonlinearity_pct(signal, 3e-3 + 9.9e-6 * signal, 0.5) == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_is_a_share_of_full_scale():
    signal = np.arange(5.0)
    output = signal ** 2
    assert measure.nonlinearity_pct(signal, output, 1.0) == pytest.approx(
        2 * measure.nonlinearity_pct(signal, output, 2.0), rel=1e-12, abs=0)


def test_nonlinearity_needs_three_points():
    with pytest.raises(MeasureError):
        measure.nonlinearity_pct(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5)


def test_agreement_in_both_orders():
    assert measure.agreement_pct(0.5021, 0.5000, 1.0) == pytest.approx(0.21, rel=1e-9, abs=0)
    assert measure.agreement_pct(0.5000, 0.5021, 1.0) == pytest.approx(0.21, rel=1e-9, abs=0)
    assert measure.agreement_pct(0.5021, 0.5000, 0.5) == pytest.approx(0.42, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.agreement_pct(0.5, 0.5, 0.0)


def test_corner_points_follow_the_waveform():
    time = np.linspace(0, 1e-6, 5001)
    value = np.where(time < 0.3e-6, 0.0, 3.3 * (1 - np.exp(-(time - 0.3e-6) / 20e-9)))
    keep = measure.corner_points(time, value, 1e-4)
    assert len(keep) < 200
    assert np.max(np.abs(np.interp(time, time[keep], value[keep]) - value)) <= 1e-4


def test_endpoint_nonlinearity_of_a_bow():
    signal = np.linspace(0, 1, 11)
    output = 0.5 * signal - 0.02 * signal * (1 - signal)
    # The end points lie on the ideal line, so the bow's middle is the figure
    assert measure.endpoint_nonlinearity_pct(signal, output, 0.5) == pytest.approx(100 * 0.005 / 0.5, rel=1e-9, abs=0)
    assert measure.endpoint_nonlinearity_pct(signal[::-1], output[::-1], 0.5) == pytest.approx(1.0, rel=1e-9, abs=0)
    assert measure.nonlinearity_pct(signal, output, 0.5) < 1.0


def test_endpoint_nonlinearity_needs_distinct_ends():
    with pytest.raises(MeasureError):
        measure.endpoint_nonlinearity_pct(np.zeros(4), np.arange(4.0), 0.5)


