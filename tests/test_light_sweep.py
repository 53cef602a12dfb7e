"""Light sweep of the whole channel"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import light_sweep  # noqa: E402
from light_sweep import MeasureError  # noqa: E402


# Output of signoff sim
def test_reads_a_captured_read_sweep():
    runs, unparsed = light_sweep.parse_sim((CASES / "light_sweep_read.txt").read_text(), "read")
    assert unparsed == []
    assert [run["changes"] for run in runs] == [{"gain": "0.0", "iphoto": "0.0"}, {"gain": "0.0", "iphoto": "2.58n"}]
    reads = light_sweep.match_reads(runs, "tt", 0, [0.0, 2.58])
    assert reads[0] == {"col_swing_mv": 1.5007, "cds_mv": 1.498}
    assert reads[1] == {"col_swing_mv": 495.01, "cds_mv": 494.06}


def test_reads_lights_in_the_order_asked():
    runs, _ = light_sweep.parse_sim((CASES / "light_sweep_read.txt").read_text(), "read")
    reads = light_sweep.match_reads(runs, "tt", 0, [2.58, 0.0])
    assert [read["cds_mv"] for read in reads] == [494.06, 1.498]


def test_other_gain_or_light_is_not_taken():
    runs, _ = light_sweep.parse_sim((CASES / "light_sweep_read.txt").read_text(), "read")
    with pytest.raises(MeasureError, match="0 runs printed"):
        light_sweep.match_reads(runs, "tt", 1, [0.0, 2.58])
    with pytest.raises(MeasureError, match="0 runs printed"):
        light_sweep.match_reads(runs, "tt", 0, [0.0, 1.29])
    with pytest.raises(MeasureError, match="0 runs printed"):
        light_sweep.match_reads(runs, "fast_hot", 0, [0.0, 2.58])


def test_reads_the_pixel_scale_from_the_post_log():
    folder = CASES / "light_sweep_pixel"
    runs, unparsed = light_sweep.parse_sim((folder / "output.txt").read_text(), "pixel", folder)
    assert unparsed == []
    scale = light_sweep.pixel_scale(runs, "tt")
    assert scale == {"fs_light_g4_na": 1.29659, "fs_light_g1_na": 2.605, "integration_us": 7.9001}


def test_cut_summary_takes_the_rest_from_the_log():
    folder = CASES / "light_sweep_pixel_unscaled"
    runs, unparsed = light_sweep.parse_sim((folder / "output.txt").read_text(), "pixel", folder)
    assert unparsed == []
    assert light_sweep.figure(runs[0], "integration_us") == 7.9001
    assert light_sweep.figure(runs[0], "swing_mv_12") == pytest.approx(684.9038, rel=1e-9)
    assert light_sweep.figure(runs[0], "swing_mv_1") == 59.846


def test_cut_summary_without_its_log_has_no_value():
    folder = CASES / "light_sweep_pixel_unscaled"
    runs, _ = light_sweep.parse_sim((folder / "output.txt").read_text(), "pixel", CASES / "light_sweep_nowhere")
    assert light_sweep.figure(runs[0], "integration_us") == 7.9001
    with pytest.raises(MeasureError, match="no value for swing_mv_12 .nor in the logs"):
        light_sweep.figure(runs[0], "swing_mv_12")


def test_pixel_bench_without_the_scale_fails():
    folder = CASES / "light_sweep_pixel_unscaled"
    runs, _ = light_sweep.parse_sim((folder / "output.txt").read_text(), "pixel", folder)
    with pytest.raises(MeasureError, match="no value for fs_light_g4_na"):
        light_sweep.pixel_scale(runs, "tt")
    with pytest.raises(MeasureError, match="0 pixel bench runs"):
        light_sweep.pixel_scale(runs, "slow_cold")


def test_failed_missing_and_garbled_values_fail():
    runs, unparsed = light_sweep.parse_sim((CASES / "light_sweep_faults.txt").read_text(), "read")
    assert unparsed == ["signoff: ngspice stopped after 600 s"]
    failed, blank, garbled, ranged, short = runs
    with pytest.raises(MeasureError, match="run failed .*Timestep too small"):
        light_sweep.figure(failed, "cds_mv")
    with pytest.raises(MeasureError, match="cds_mv has no value"):
        light_sweep.figure(blank, "cds_mv")
    with pytest.raises(MeasureError, match="cds_mv is garbled"):
        light_sweep.figure(garbled, "cds_mv")
    with pytest.raises(MeasureError, match="cds_mv is garbled"):
        light_sweep.figure(ranged, "cds_mv")
    with pytest.raises(MeasureError, match="no value for col_swing_mv"):
        light_sweep.figure(short, "col_swing_mv")
    assert light_sweep.figure(short, "cds_mv") == 412.15
    with pytest.raises(MeasureError, match="run failed.*cds_mv has no value.*garbled.*garbled.*no value for col_swing_mv"):
        light_sweep.match_reads(runs, "tt", 1, [0.0, 0.129, 0.258, 0.387, 0.516])


def test_line_of_another_bench_is_unparsed():
    _, unparsed = light_sweep.parse_sim((CASES / "light_sweep_read.txt").read_text(), "pixel")
    assert len(unparsed) == 2


def test_spice_numbers():
    assert light_sweep.spice_number("2.58n") == pytest.approx(2.58e-9, rel=1e-12, abs=0)
    assert light_sweep.spice_number("0.0") == 0.0
    assert light_sweep.spice_number("1.5Meg") == 1.5e6
    assert light_sweep.spice_number("-3m") == -3e-3
    assert light_sweep.spice_number("1.1053e-05") == 1.1053e-05
    for text in ["1.2.3", "none", "n", "", "nan"]:
        with pytest.raises(MeasureError):
            light_sweep.spice_number(text)


# Lights and electrons
def test_lights_from_dark_to_full_scale():
    lights = light_sweep.light_steps(1.29, 11)
    assert len(lights) == 11
    assert lights[0] == 0.0
    assert lights[-1] == pytest.approx(1.29, rel=1e-12)
    assert np.diff(lights) == pytest.approx([0.129] * 10, rel=1e-9)
    assert [light_sweep.spice_light(light) for light in lights[:3]] == ["0", "0.129n", "0.258n"]
    with pytest.raises(MeasureError):
        light_sweep.light_steps(1.29, 2)


def test_electron_count():
    assert light_sweep.electrons(1.602176634e-10, 1e-6) == pytest.approx(1000, rel=1e-9)
    assert light_sweep.electrons(1.29e-9, 7.9e-6) == pytest.approx(63607, abs=1)
    assert light_sweep.electrons(0.0, 7.9e-6) == 0.0
    with pytest.raises(MeasureError):
        light_sweep.electrons(-1e-9, 7.9e-6)
    with pytest.raises(MeasureError):
        light_sweep.electrons(1e-9, 0.0)


# Figures of one gain
# The swing bows by a quarter of bow_mv at mid light and the CDS output follows
# it at 4 times, so the channel is straight and the whole carries the bow.
LIGHTS_NA = [0.0, 0.5, 1.0, 1.5, 2.0]


def bowed_sweep(bow_mv):
    swing = [0.0, 100.0, 200.0 + bow_mv / 4, 300.0, 400.0]
    return swing, [5.0 + 4 * value for value in swing]


@pytest.mark.parametrize("bow_mv", [10.0, -10.0])
def test_figures_with_a_known_bow(bow_mv):
    found = light_sweep.sweep_figures(LIGHTS_NA, *bowed_sweep(bow_mv), 7.9, 1000.0)
    assert found["channel_fit_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["channel_end_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["whole_end_pct"] == pytest.approx(1.0, rel=1e-9)
    assert found["whole_fit_pct"] == pytest.approx(0.8, rel=1e-9)
    assert found["dark_mv"] == 5.0
    assert found["electrons"][4] == pytest.approx(2e-9 * 7.9e-6 / 1.602176634e-19, rel=1e-12)
    assert found["whole_deviation_mv"] == pytest.approx(np.sign(bow_mv) * np.array([-2.0, -2.0, 8.0, -2.0, -2.0]), abs=1e-9)


def test_figures_are_shares_of_the_gain_full_scale():
    found = light_sweep.sweep_figures(LIGHTS_NA, *bowed_sweep(10.0), 7.9, 500.0)
    assert found["whole_end_pct"] == pytest.approx(2.0, rel=1e-9)
    assert found["whole_fit_pct"] == pytest.approx(1.6, rel=1e-9)


def test_figures_do_not_depend_on_the_order_of_lights():
    swing, output = bowed_sweep(10.0)
    found = light_sweep.sweep_figures(LIGHTS_NA[::-1], swing[::-1], output[::-1], 7.9, 1000.0)
    assert found["whole_end_pct"] == pytest.approx(1.0, rel=1e-9)
    assert found["whole_fit_pct"] == pytest.approx(0.8, rel=1e-9)
    assert found["dark_mv"] == 5.0


def test_channel_bow_shows_against_the_swing():
    swing, output = bowed_sweep(0.0)
    output[1] -= 6.0
    found = light_sweep.sweep_figures(LIGHTS_NA, swing, output, 7.9, 1000.0)
    assert found["channel_end_pct"] == pytest.approx(0.6, rel=1e-9)
    assert found["channel_deviation_mv"][1] < 0


def test_sweep_without_dark_or_with_unequal_lists_fails():
    with pytest.raises(MeasureError, match="dark"):
        light_sweep.sweep_figures([0.5, 1.0, 1.5], [100.0, 200.0, 300.0], [405.0, 805.0, 1205.0], 7.9, 1000.0)
    swing, output = bowed_sweep(10.0)
    with pytest.raises(MeasureError, match="differ in number"):
        light_sweep.sweep_figures(LIGHTS_NA, swing[:4], output, 7.9, 1000.0)
