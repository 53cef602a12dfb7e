"""Channel model deck runs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

# Comparisons name abs, since rel alone keeps pytest.approx's floor of 1e-12


# Numbers with scale suffixes
@pytest.mark.parametrize("text, value", [
    ("20f", 20e-15), ("20F", 20e-15), ("0.512n", 0.512e-9), ("1.0u", 1e-6), ("2.5p", 2.5e-12),
    ("3m", 3e-3), ("2meg", 2e6), ("2MEG", 2e6), ("10k", 1e4), ("1.5g", 1.5e9), ("2t", 2e12),
    ("-3.3", -3.3), (".5u", 0.5e-6), ("2.2e-3", 2.2e-3), ("1e-15", 1e-15), ("0", 0.0),
])
def test_spice_numbers(text, value):
    assert runs.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_femto_is_not_atto_or_pico():
    # A femtofarad photodiode read 1000 times too small or large fails here
    assert runs.spice_number("20f") / 1e-15 == pytest.approx(20.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["n12", "", "f", "meg"])
def test_unreadable_numbers_fail(text):
    with pytest.raises(MeasureError):
        runs.spice_number(text)


# Deck parameters and elements
def test_deck_params_of_a_deck(tmp_path):
    deck = tmp_path / "read.sp"
    deck.write_text("* Read\n.param cpd = 20f\n.PARAM iphoto=0.525n\n.param tpd = 1.0u\n"
                    ".param gain = {2 * tgain}\nrcol a b 10k\n")
    params = runs.deck_params(deck, ["cpd", "iphoto", "tpd"])
    assert params["cpd"] == pytest.approx(20e-15, rel=1e-12, abs=0)
    assert params["iphoto"] == pytest.approx(0.525e-9, rel=1e-12, abs=0)
    assert params["tpd"] == pytest.approx(1e-6, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="vreset"):
        runs.deck_params(deck, ["cpd", "vreset"])


def test_element_value_of_a_fixture(tmp_path):
    fixture = tmp_path / "fixture.inc"
    fixture.write_text("* Fixture\nvcol col_src 0 pwl(0 1 1n 0)\nrcol col_src COL 10k\nccol COL 0 2p\n"
                       "cload OUT 0 1p\ncload2 OUT 0 1p\n")
    assert runs.element_value(fixture, "rcol") == pytest.approx(1e4, rel=1e-12, abs=0)
    assert runs.element_value(fixture, "CCOL") == pytest.approx(2e-12, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        runs.element_value(fixture, "rload")


def test_element_value_refuses_a_repeated_name(tmp_path):
    fixture = tmp_path / "fixture.inc"
    fixture.write_text("ccol COL 0 2p\nccol COL 0 3p\n")
    with pytest.raises(MeasureError, match="single"):
        runs.element_value(fixture, "ccol")


# Run folders
def test_fill_replaces_the_signoff_paths(tmp_path):
    run = runs.Runs(tmp_path, "/kit/header.spice", "/tree/netlist.spice")
    text = run.fill(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $ROOT/benches/x.inc\n")
    assert text == f".include /kit/header.spice\n.include /tree/netlist.spice\n.include {runs.ROOT}/benches/x.inc\n"


def test_bench_deck_includes_the_signoff_files_after_its_title(tmp_path):
    bench = tmp_path / "step.sp"
    bench.write_text("* Step bench\n.param dcol = 0.25\n.end\n")
    deck = runs.Runs(tmp_path, "h", "n").bench_deck(bench)
    assert deck.splitlines() == ["* Step bench", ".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST",
                                 ".param dcol = 0.25", ".end"]


def test_sequencer_files_fail_without_the_design(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "SEQUENCER", tmp_path / "read_sequencer.vvp")
    with pytest.raises(MeasureError, match="read_sequencer.vvp is missing"):
        runs.Runs(tmp_path, "unused", "unused").sequencer_files()


def test_sequencer_files_name_the_design_relative_to_the_run(tmp_path, monkeypatch):
    design = tmp_path / "read_sequencer.vvp"
    design.write_bytes(b"#! vvp\n")
    wrapper = tmp_path / "cosim.spice"
    wrapper.write_text('* Wrapper\nadut [a] [b] dut\n.model dut d_cosim simulation="ivlng" '
                       'sim_args=["$ROOT/build/read_sequencer.vvp"]\n')
    monkeypatch.setattr(runs, "SEQUENCER", design)
    monkeypatch.setattr(runs, "COSIM", wrapper)
    files = runs.Runs(tmp_path, "unused", "unused").sequencer_files()
    assert 'sim_args=["read_sequencer.vvp"]' in files["cosim.spice"]
    assert files["read_sequencer.vvp"] == design
