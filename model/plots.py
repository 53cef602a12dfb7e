# Photon transfer and linearity plots

import csv
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure

ROOT = Path(__file__).resolve().parent.parent


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "model", "xschem", "layout", "spice"],
                             cwd=ROOT, capture_output=True, text=True)
    name = result.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if changed.stdout.strip() else "")


def load(path):
    record = json.loads(Path(path).read_text())
    print(f"model data from {path}: corner {record['corner']}, run folder {record['folder']}, commit {commit()}")
    return record


def write_csv(path, header, rows, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {source}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def ptc(record, data, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Signal and shot noise through the pixel's own transfer
    # The light sweep gives the column swing at each charge, and the shot
    # noise passes with the local conversion gain, interpolated between the
    # slopes of the sweep's segments.
    copies = sorted(record["copies"], key=lambda copy: copy["electrons"])
    swept = np.array([copy["electrons"] for copy in copies])
    swing = np.array([copy["swing"] for copy in copies])
    slope_uv = 1e6 * np.diff(swing) / np.diff(swept)
    read_uv = record["noise_uv"]
    gain_uv = record["conversion_gain_uv_per_e"]
    charge = np.logspace(1, np.log10(swept[-1]), 80)
    signal_mv = 1e3 * (np.interp(charge, swept, swing) - swing[0])
    middle = 0.5 * (swept[1:] + swept[:-1])
    shot_uv = np.interp(charge, middle, slope_uv) * np.sqrt(charge)
    total_uv = np.hypot(read_uv, shot_uv)
    source = f"model run {record['folder']} at {record['corner']}, commit {commit()}"
    write_csv(data, ["electrons", "signal_mv", "shot_uv", "read_uv", "total_uv"],
              [[f"{n:.6g}", f"{s:.6g}", f"{h:.6g}", f"{read_uv:.6g}", f"{t:.6g}"]
               for n, s, h, t in zip(charge, signal_mv, shot_uv, total_uv)], source)

    # Plot on log axes
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    axes.loglog(signal_mv, total_uv, label="total")
    axes.loglog(signal_mv, shot_uv, "--", label="photodiode shot noise")
    axes.loglog(signal_mv, np.full_like(signal_mv, read_uv), ":", label="CDS read noise (model)")
    axes.set_xlabel("column signal above dark (mV)")
    axes.set_ylabel("noise, column-referred (uV rms)")
    axes.set_title(f"Photon transfer at {record['corner']}, {gain_uv:.2f} uV/e- at mid-scale", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)
    print(f"wrote {image}")


def linearity(record, data, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Each gain against its own least-squares line
    rows = []
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), dpi=100, sharex=True)
    for gain in ("1", "4"):
        line = record["linearity"][gain]
        charge = np.array(line["electrons"])
        output = np.array(line["cds"])
        used = line["points"]
        slope, offset = np.polyfit(charge[:used], output[:used], 1)
        deviation = output - (slope * charge + offset)
        full_scale = record["full_scale"][gain]
        for n, v, d in zip(charge, output, deviation):
            rows.append([gain, f"{n:.6g}", f"{v * 1e3:.6g}", f"{100 * d / full_scale:.6g}"])
        top.plot(charge, output * 1e3, "o-", label=f"gain {gain}, INL {line['inl_pct']:.2f} % of {full_scale} V")
        bottom.plot(charge[:used], 100 * deviation[:used] / full_scale, "o-", label=f"gain {gain}")
    source = f"model run {record['folder']} at {record['corner']}, commit {commit()}"
    write_csv(data, ["gain", "electrons", "cds_mv", "deviation_pct_fs"], rows, source)
    top.set_ylabel("CDS output (mV)")
    top.set_title(f"CDS linearity from the model, {record['corner']}", fontsize=9)
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("signal charge (electrons)")
    bottom.set_ylabel("deviation (% of full scale)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)
    print(f"wrote {image}")


if __name__ == "__main__":
    try:
        kind, source, data, image = sys.argv[1:5]
        record = load(source)
        {"ptc": ptc, "linearity": linearity}[kind](record, Path(data), image)
    except (ValueError, KeyError, OSError, measure.MeasureError) as error:
        print(f"plots: FAILED: {error!r}")
        sys.exit(1)
