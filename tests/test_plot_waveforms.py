"""Waveform reader of the datasheet plots"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from plot_waveforms import read_wrdata  # noqa: E402


def test_reads_vectors_by_name():
    wave = read_wrdata(CASES / "wrdata_two_vectors.txt")
    assert list(wave) == ["time", "v(HOLD_S)", "v(EN)"]
    assert wave["time"][1] == pytest.approx(1e-9)
    assert wave["v(HOLD_S)"][2] == pytest.approx(1.3)
    assert wave["v(EN)"][0] == 0.0


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        read_wrdata(CASES / "wrdata_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "wrdata_missing.txt")
