"""Pixel response to light"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pixel_light.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import pixel_light  # noqa: E402
from measure import MeasureError  # noqa: E402

LIGHTS_NA = np.arange(13) * 0.3
DARK_MV = 1.5
SLOPE_MV_PER_NA = 190.0


def straight_swings_mv():
    return DARK_MV + SLOPE_MV_PER_NA * LIGHTS_NA


def log_text(swings_mv, lights_na=LIGHTS_NA, fd_reset=1.8, vclamp=1.8):
    lines = [
        "Circuit: * Pixel bench",
        f"vclamp_v            =  {vclamp:.6e}",
        f"fd_reset_v          =  {fd_reset:.6e}",
        "col_reset_v         =  8.363219e-01",
        "vbn_v               =  6.102000e-01",
        "integration_us      =  7.900100e+00",
    ]
    for index, (light, swing) in enumerate(zip(lights_na, swings_mv)):
        lines.append(f"light_na_{index} = {light:.10e}")
        lines.append(f"swing_mv_{index} = {swing:.10e}")
    return "\n".join(lines) + "\n"


def values_of(text):
    return pixel_light.parse_scalars(text)


# Straight response
def test_straight_line_gives_its_full_scale_lights():
    print("checking a straight response")
    result = pixel_light.figures(values_of(log_text(straight_swings_mv())))
    assert result["swing_v"] == pytest.approx((DARK_MV + SLOPE_MV_PER_NA * 3.6) * 1e-3, rel=1e-6)
    assert result["fs_light_g4_na"] == pytest.approx((250 - DARK_MV) / SLOPE_MV_PER_NA, rel=1e-6)
    assert result["fs_light_g1_na"] == pytest.approx((500 - DARK_MV) / SLOPE_MV_PER_NA, rel=1e-6)
    assert result["dark_g4_mv"] == pytest.approx(4 * DARK_MV, rel=1e-9)


def test_conversion_gain_from_the_slope():
    print("checking the conversion gain")
    result = pixel_light.figures(values_of(log_text(straight_swings_mv())))
    # 190 mV per nA over 7.9001 us is 190e-3 V per 49,309 electrons
    electrons = 1e-9 * 7.9001e-6 / 1.602176634e-19
    assert result["conversion_gain_uv_per_e"] == pytest.approx(190e-3 / electrons * 1e6, rel=1e-9)
    assert result["conversion_gain_uv_per_e"] == pytest.approx(3.853, abs=1e-3)


def test_dark_level_is_a_magnitude():
    print("checking a dark swing below zero")
    swings = straight_swings_mv() - 2 * DARK_MV
    result = pixel_light.figures(values_of(log_text(swings)))
    assert result["dark_g4_mv"] == pytest.approx(4 * DARK_MV, rel=1e-9)
    assert result["fs_light_g4_na"] == pytest.approx((250 + DARK_MV) / SLOPE_MV_PER_NA, rel=1e-6)


# Compression above the linear range
@pytest.mark.parametrize("sign", [-1, 1])
def test_range_ends_before_the_first_point_off_the_line(sign):
    print(f"checking a 10 mV step of sign {sign:+d} at light 9")
    swings = straight_swings_mv()
    swings[9:] += sign * 10.0
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    top, slope, offset, miss = pixel_light.endpoint_range(lights, points)
    assert top == 8
    assert miss[0] == 9
    # The line to the stepped light 9 passes light 8 by 10 * 8 / 9 mV
    assert miss[1] == pytest.approx(80.0 / 9 * 1e-3, rel=1e-6)
    assert miss[2] == 8
    assert slope == pytest.approx(SLOPE_MV_PER_NA * 1e-3, rel=1e-6)
    result = pixel_light.figures(values_of(log_text(swings)))
    assert result["swing_endpoint_v"] == pytest.approx(swings[8] * 1e-3, rel=1e-9)


def refitted_top(lights, points, tolerance=pixel_light.LINE_TOLERANCE_V):
    """Top point under a least-squares line refitted at each candidate."""
    top = 1
    for candidate in range(2, len(lights)):
        fit = np.polyfit(lights[: candidate + 1], points[: candidate + 1], 1)
        if np.max(np.abs(points[: candidate + 1] - np.polyval(fit, lights[: candidate + 1]))) > tolerance:
            break
        top = candidate
    return top


def test_bend_that_a_refitted_line_passes_misses_the_endpoint_line():
    print("checking a bend of 2 mV per nA squared")
    # The endpoint line to point k passes point j of -c x^2, spaced h, by
    # c h^2 j (k - j), here 0.18 j (k - j) mV: 2.16 mV at k = 7 (j = 3 or 4)
    # and 2.88 mV at k = 8 (j = 4). A refitted line misses by 0.03 k (k - 1)
    # mV and holds to k = 9.
    swings = straight_swings_mv() - 2.0 * LIGHTS_NA**2
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    top, _, _, miss = pixel_light.endpoint_range(lights, points)
    assert refitted_top(lights, points) == 9
    assert top == 7
    assert miss[0] == 8
    assert miss[1] == pytest.approx(2.88e-3, rel=1e-6)
    assert miss[2] == 4
    result = pixel_light.figures(values_of(log_text(swings)))
    assert result["swing_endpoint_v"] == pytest.approx(swings[7] * 1e-3, rel=1e-9)


def test_last_light_that_a_refitted_line_passes_misses_the_endpoint_line():
    print("checking the last light 3.0 mV below the line")
    # The endpoint line to the lowered point 12 passes point 11 by 3.0 * 11 / 12
    # = 2.75 mV, while a refitted line leaves 0.7253 * 3.0 = 2.18 mV.
    swings = straight_swings_mv()
    swings[12] -= 3.0
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    top, _, _, miss = pixel_light.endpoint_range(lights, points)
    assert refitted_top(lights, points) == 12
    assert top == 11
    assert miss == (12, pytest.approx(2.75e-3, rel=1e-6), 11)


def test_tolerance_is_half_a_percent_of_the_gain_one_scale():
    # With only the last of 13 points off the line by d, the endpoint line
    # passes point 11 by 11 d / 12, so 2.70 mV (2.475) stays inside 2.5 mV and
    # 2.80 mV (2.567) falls outside.
    for offset_mv, top in [(2.70, 12), (2.80, 11)]:
        print(f"checking the last light {offset_mv} mV off the line")
        swings = straight_swings_mv()
        swings[12] -= offset_mv
        lights, points = pixel_light.light_points(values_of(log_text(swings)))
        assert pixel_light.endpoint_range(lights, points)[0] == top


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("bumps, worst", [((2.9, 2.7), 5), ((2.7, 2.9), 6)], ids=["first_worse", "second_worse"])
def test_miss_names_the_worst_point_in_either_order(sign, bumps, worst):
    print(f"checking lights 5 and 6 off by {bumps} mV, sign {sign:+d}")
    # Candidates 5 and 6 pass, as their lines run through the bumps. The line
    # to point 7 is the straight one, off both bumps by their full size.
    swings = straight_swings_mv()
    swings[5] += sign * bumps[0]
    swings[6] += sign * bumps[1]
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    top, _, _, miss = pixel_light.endpoint_range(lights, points)
    assert top == 6
    assert miss == (7, pytest.approx(2.9e-3, rel=1e-6), worst)


# Operating point and input faults
def test_soft_reset_voids_the_figures():
    print("checking FD 40 mV above VCLAMP")
    with pytest.raises(MeasureError, match="hard reset"):
        pixel_light.figures(values_of(log_text(straight_swings_mv(), fd_reset=1.84)))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("swing_mv_5 =", "swung_5 =", "5"),
        ("swing_mv_3 = 1.", "swing_mv_3 = nan # 1.", "nan"),
        ("swing_mv_4 = ", "swing_mv_4 = 1.0.3e+01 # ", "4"),
    ],
    ids=["missing", "nan", "unreadable"],
)
def test_garbled_swing_fails(old, new, message):
    print(f"checking a log with {new!r} for {old!r}")
    text = log_text(straight_swings_mv()).replace(old, new)
    assert text != log_text(straight_swings_mv())
    with pytest.raises(MeasureError, match=message):
        pixel_light.figures(values_of(text))


def test_too_few_lights_fail():
    print("checking eleven lights")
    with pytest.raises(MeasureError, match="12 or more"):
        pixel_light.figures(values_of(log_text(straight_swings_mv()[:11], LIGHTS_NA[:11])))


def test_first_light_must_be_dark():
    print("checking a light list that starts above dark")
    with pytest.raises(MeasureError, match="not dark"):
        pixel_light.figures(values_of(log_text(straight_swings_mv(), LIGHTS_NA + 0.1)))


def test_falling_lights_fail():
    print("checking lights out of order")
    lights = LIGHTS_NA.copy()
    lights[[6, 7]] = lights[[7, 6]]
    with pytest.raises(MeasureError, match="do not rise"):
        pixel_light.figures(values_of(log_text(straight_swings_mv(), lights)))


@pytest.mark.parametrize(
    "lights, swings",
    [
        ([0.0, 0.3, 0.6], [1e-3, 2e-3]),
        ([0.0, 0.3, 0.6], [1e-3, float("nan"), 3e-3]),
        ([0.0, 0.6, 0.3], [1e-3, 2e-3, 3e-3]),
        ([0.0], [1e-3]),
    ],
    ids=["lengths", "nan", "order", "one_point"],
)
def test_linear_range_refuses_garbled_points(lights, swings):
    print(f"checking endpoint_range and fitted_range on {lights} and {swings}")
    with pytest.raises(MeasureError):
        pixel_light.endpoint_range(np.array(lights), np.array(swings))
    with pytest.raises(MeasureError):
        pixel_light.fitted_range(np.array(lights), np.array(swings))


@pytest.mark.parametrize("name", ["vbn_v", "integration_us"])
def test_missing_operating_point_fails(name):
    print(f"checking a log without {name}")
    text = log_text(straight_swings_mv()).replace(f"{name} ", "unnamed ")
    with pytest.raises(MeasureError, match=name):
        pixel_light.figures(values_of(text))


# Script as signoff runs it
def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_script_prints_figures(tmp_path):
    print("running the script on a straight response")
    (tmp_path / "run.log").write_text(log_text(straight_swings_mv()))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = pixel_light.parse_scalars(result.stdout)
    assert printed["dark_g4_mv"] == pytest.approx(6.0, rel=1e-5)
    assert printed["fs_light_g4_na"] == pytest.approx((250 - DARK_MV) / SLOPE_MV_PER_NA, rel=1e-5)


def test_script_fails_without_a_log(tmp_path):
    print("running the script with no run.log")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize(
    "text",
    ["Error: no such vector col3\n" + log_text(straight_swings_mv()), "garbled \x01\x02 output\n"],
    ids=["ngspice_error", "garbled"],
)
def test_script_fails_on_a_bad_log(tmp_path, text):
    print("running the script on a bad run.log")
    (tmp_path / "run.log").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


# Line fitted once
def test_fitted_line_ends_where_the_swing_leaves_it_beyond_full_scale():
    print("checking a straight line that drops 10 mV beyond light 10")
    # The lights reach 0.5 V first at light 9 (514.5 mV), so the line is
    # fitted on the straight lights 0 to 9 and lights 11 and 12 lie 10 mV off.
    swings = straight_swings_mv()
    swings[11:] -= 10.0
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    top, slope, offset, miss = pixel_light.fitted_range(lights, points)
    assert top == 10
    assert miss == (11, pytest.approx(10e-3, rel=1e-6))
    assert slope == pytest.approx(SLOPE_MV_PER_NA * 1e-3, rel=1e-9)
    assert offset == pytest.approx(DARK_MV * 1e-3, rel=1e-9)
    result = pixel_light.figures(values_of(log_text(swings)))
    assert result["swing_v"] == pytest.approx(swings[10] * 1e-3, rel=1e-9)


def test_fitted_line_is_fitted_once_not_per_light():
    print("checking a dark point 6 mV above a straight line")
    # Fitted once on lights 0 to 9, the line follows a raised dark point by
    # its leverage h = 1/10 + 4.5^2 / 82.5 = 0.3455, so 6 (1 - h) = 3.93 mV
    # stays at dark and the range ends there. A line refitted at each light
    # would have started with two points on it.
    swings = straight_swings_mv()
    swings[0] += 6.0
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    top, _, _, miss = pixel_light.fitted_range(lights, points)
    assert top == 0
    assert miss == (0, pytest.approx(6.0 * (1 - 0.1 - 4.5**2 / 82.5) * 1e-3, rel=1e-6))


@pytest.mark.parametrize("scale", [0.5, 1.0])
def test_fitted_line_needs_full_scale(scale):
    print(f"checking swings scaled by {scale}")
    swings = straight_swings_mv() * scale * 0.7
    lights, points = pixel_light.light_points(values_of(log_text(swings)))
    with pytest.raises(MeasureError, match="reaches"):
        pixel_light.fitted_range(lights, points)
