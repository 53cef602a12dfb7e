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


def sweep_noise(record):
    """Signal and column-referred noise at each simulated light of both sweeps."""
    read_uv = record["noise_uv"]
    reset_uv = record["reset_noise_uv"]
    points = []
    for gain, line in record["linearity"].items():
        charge = np.array(line["electrons"], dtype=float)
        swing = np.array(line["swing"], dtype=float)
        if len(charge) < 3 or len(swing) != len(charge) or charge[0] != 0:
            raise measure.MeasureError(f"gain {gain} sweep does not start at dark with three or more lights")

        # Pass shot noise through the sweep's own slope at each light
        slope_uv = 1e6 * np.gradient(swing, charge)
        for n, s, g in zip(charge[1:], swing[1:] - swing[0], slope_uv[1:]):
            shot = g * np.sqrt(n)
            points.append((n, 1e3 * s, shot, float(np.sqrt(shot ** 2 + read_uv ** 2 + reset_uv ** 2)), gain))
    points.sort()
    if any(signal <= 0 for _, signal, _, _, _ in points):
        raise measure.MeasureError("a lit point has no column signal above dark")
    return points


def ptc(record, data, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from matplotlib.ticker import NullFormatter, ScalarFormatter

    points = sweep_noise(record)
    read_uv = record["noise_uv"]
    reset_uv = record["reset_noise_uv"]
    gain_uv = record["conversion_gain_uv_per_e"]
    signal_mv = np.array([point[1] for point in points])
    shot_uv = np.array([point[2] for point in points])
    total_uv = np.array([point[3] for point in points])
    source = f"model run {record['folder']} at {record['corner']}, commit {commit()}"
    write_csv(data, ["electrons", "signal_mv", "shot_uv", "read_uv", "reset_uv", "total_uv", "sweep_gain"],
              [[f"{n:.6g}", f"{s:.6g}", f"{h:.6g}", f"{read_uv:.6g}", f"{reset_uv:.6g}", f"{v:.6g}", g]
               for n, s, h, v, g in points], source)

    # Plot the simulated lights on log axes
    floor_uv = np.hypot(read_uv, reset_uv)
    span = np.array([signal_mv[0], signal_mv[-1]])
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    axes.loglog(signal_mv, total_uv, "o-", markersize=3, label="total")
    axes.loglog(signal_mv, shot_uv, "s--", markersize=3, label="photodiode shot noise")
    axes.loglog(span, [read_uv] * 2, ":", label=f"CDS read noise, .noise ({read_uv:.0f} uV)")
    axes.loglog(span, [reset_uv] * 2, "-.", label=f"uncancelled reset noise ({reset_uv:.0f} uV)")
    axes.loglog(span, [floor_uv] * 2, color="grey", linewidth=0.8, label="floor, read and reset")
    for axis, ticks in ((axes.xaxis, (10, 20, 50, 100, 200, 500, 1000)),
                        (axes.yaxis, (100, 200, 300, 500, 1000, 2000, 3000))):
        axis.set_ticks(ticks)
        axis.set_major_formatter(ScalarFormatter())
        axis.set_minor_formatter(NullFormatter())
    axes.set_xlim(0.8 * signal_mv[0], 1.25 * signal_mv[-1])
    axes.set_ylim(0.8 * min(read_uv, reset_uv, shot_uv[0]), 1.25 * total_uv[-1])
    axes.set_xlabel("column signal above dark (mV)")
    axes.set_ylabel("noise, column-referred (uV rms)")
    axes.set_title(f"Photon transfer at {record['corner']}, {gain_uv:.2f} uV/e- at mid-scale", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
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
        charge = np.array(line["electrons"], dtype=float)
        output = np.array(line["cds"], dtype=float)
        full_scale = record["full_scale"][gain]
        slope, offset = np.polyfit(charge, output, 1)
        deviation = 100 * (output - (slope * charge + offset)) / full_scale
        for n, v, d in zip(charge, output, deviation):
            rows.append([gain, f"{n:.6g}", f"{v * 1e3:.6g}", f"{d:.6g}"])
        top.plot(charge, output * 1e3, "o-", markersize=3,
                 label=f"gain {gain}, {line['inl_pct']:.2f} % of {full_scale} V "
                       f"({line['inl_endpoint_pct']:.2f} % end points)")
        bottom.plot(charge, deviation, "o-", markersize=3, label=f"gain {gain}")
    source = f"model run {record['folder']} at {record['corner']}, commit {commit()}"
    write_csv(data, ["gain", "electrons", "cds_mv", "deviation_pct_fs"], rows, source)
    top.set_ylabel("CDS output (mV)")
    top.set_title(f"CDS linearity from the model, {record['corner']}", fontsize=9)
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("signal charge (electrons)")
    bottom.set_ylabel("deviation from the\nleast-squares line (% of full scale)", fontsize=8)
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
