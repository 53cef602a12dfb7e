#!/usr/bin/env python3
# Datasheet waveform plots

import argparse
import pathlib
import sys

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: first line is not a vector header")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise ValueError(f"{path}: {len(names)} names but rows of another width")
    return {name: data[:, index] for index, name in enumerate(names)}


def plot_read(pyplot, wave, output):
    time_us = wave["time"] * 1e6
    figure, (analog, logic) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.6),
                                              gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(time_us, wave["v(COL)"], label="COL")
    analog.plot(time_us, wave["v(xdut.xana.OUTB)"], label="OUTB", linewidth=0.8)
    analog.plot(time_us, wave["v(HOLD_R)"], label="HOLD_R")
    analog.plot(time_us, wave["v(HOLD_S)"], label="HOLD_S")
    analog.set_ylabel("V")
    analog.legend(loc="lower left", fontsize=8, ncol=4)
    analog.grid(alpha=0.3)

    # Stack the controls as logic traces
    controls = ["EN", "RST", "TX", "SHR", "SHS", "VALID"]
    for offset, name in enumerate(controls):
        key = "v(VALID)" if name == "VALID" else f"v(xdut.{name})"
        level = wave[key] / max(np.max(wave[key]), 1e-9)
        logic.plot(time_us, 1.3 * offset + level, linewidth=0.9)
    logic.set_yticks([1.3 * offset + 0.5 for offset in range(len(controls))], controls)
    logic.set_xlabel("time (us)")
    logic.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_settling(pyplot, wave, start_us, output, title):
    time_us = wave["time"] * 1e6
    held = wave["v(HOLD_S)"]
    final = held[-1]
    figure, (full, zoom) = pyplot.subplots(1, 2, figsize=(7, 2.8))
    full.plot(time_us, held)
    full.set_xlabel("time (us)")
    full.set_ylabel("HOLD_S (V)")
    full.set_title(title, fontsize=9)
    full.grid(alpha=0.3)

    # Show the last 0.1 % band
    window = time_us >= start_us
    step = abs(final - held[np.argmin(abs(time_us - start_us))])
    zoom.plot(time_us[window] - start_us, (held[window] - final) * 1e3)
    band = 1e3 * 1e-3 * step
    zoom.axhline(band, color="gray", linestyle="--", linewidth=0.8)
    zoom.axhline(-band, color="gray", linestyle="--", linewidth=0.8)
    zoom.set_ylim(-8 * band, 8 * band)
    zoom.set_xlabel(f"time after {start_us:.1f} us (us)")
    zoom.set_ylabel("error (mV), 0.1 % band dashed")
    zoom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of signoff sim output (holds spec/BENCH/tt)")
    parser.add_argument("doc", help="folder for the PNG files")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    runs = pathlib.Path(args.runs) / "spec"
    doc = pathlib.Path(args.doc)

    # Read waveform, wake-up and 1 V step at tt
    print("plot: read waveform")
    plot_read(pyplot, read_wrdata(runs / "read/tt/read_waveform.txt"), doc / "read_waveform.png")
    print("plot: wake-up")
    wake = read_wrdata(runs / "wake/tt/wake_waveform.txt")
    half = 0.5 * np.max(wake["v(EN)"])
    edge_us = 1e6 * wake["time"][np.argmax(wake["v(EN)"] > half)]
    plot_settling(pyplot, wake, edge_us, doc / "wake_up.png",
                  "Wake-up, gain 4, mid-scale input, EN rises")
    print("plot: 1 V step")
    plot_settling(pyplot, read_wrdata(runs / "step/tt/step_waveform.txt"), 3.0,
                  doc / "step_response.png", "Column step of 250 mV at gain 4 (1 V output)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
