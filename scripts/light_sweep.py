#!/usr/bin/env python3
# Light sweep of the whole channel

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError, endpoint_nonlinearity_pct, nonlinearity_pct, parse_scalars  # noqa: E402

CONFIG = "signoff/channel.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
ELECTRON = 1.602176634e-19
PIXEL_FIGURES = ["fs_light_g4_na", "fs_light_g1_na", "integration_us"]
READ_FIGURES = ["col_swing_mv", "cds_mv"]

# The deck's gain parameter is the GAIN pin, high for gain 4.
GAINS = [
    {"gain": 4, "param": 1, "full_scale_mv": 1000.0, "light": "fs_light_g4_na"},
    {"gain": 1, "param": 0, "full_scale_mv": 500.0, "light": "fs_light_g1_na"},
]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<changes>(?: [A-Za-z]\w*=\S+)*): (?P<summary>.*)")
VALUE = re.compile(r"([A-Za-z_]\w*)=(\S+)")
OTHER_LINES = re.compile(r"row \S+, |Not a sign-off\. ")


def spice_number(text):
    """Value of a number as ngspice reads it, with its scale suffix."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


# Output of signoff sim
def parse_sim(text, bench, folder=None):
    """Runs of one bench as dictionaries, and the lines that could not be read.

    signoff lists 30 figures of a run and counts the rest, so a run whose list
    is cut short takes the rest from its logs under folder, the --out of the run.
    """
    runs, unparsed = [], []
    for line in text.splitlines():
        if not line.strip() or OTHER_LINES.match(line):
            continue
        match = RUN_LINE.fullmatch(line.strip())
        if not match or match.group("bench") != bench:
            unparsed.append(line)
            continue
        changes = dict(VALUE.fullmatch(word).groups() for word in match.group("changes").split())
        summary, cut = re.subn(r" and \d+ more$", "", match.group("summary"))
        words = summary.split(", ")
        run = {"corner": match.group("corner"), "changes": changes, "values": {}, "fault": None, "folder": None}
        if all(VALUE.fullmatch(word) for word in words):
            run["values"] = dict(VALUE.fullmatch(word).groups() for word in words)
            if cut and folder is not None:
                point = re.sub(r"[^\w.+-]", "_", match.group("corner") + match.group("changes"))
                run["folder"] = Path(folder) / "spec" / bench / point
                add_logged(run)
        else:
            run["fault"] = summary
        runs.append(run)
    return runs, unparsed


def add_logged(run):
    """Figures of the deck's and the post script's logs that the listed summary left out."""
    for log in ("run.log", "post.log"):
        path = run["folder"] / log
        if path.is_file():
            for name, value in parse_scalars(path.read_text(errors="replace")).items():
                run["values"].setdefault(name, repr(value))


def figure(run, name):
    """One printed figure of a run as a finite number."""
    where = " ".join([run["corner"], *(f"{key}={value}" for key, value in run["changes"].items())])
    if run["fault"]:
        raise MeasureError(f"{where}: run failed ({run['fault']})")
    if name not in run["values"]:
        logged = f" (nor in the logs in {run['folder']})" if run["folder"] else ""
        raise MeasureError(f"{where}: no value for {name}{logged}")
    text = run["values"][name]
    if text == "none":
        raise MeasureError(f"{where}: {name} has no value")
    try:
        return spice_number(text)
    except MeasureError as error:
        raise MeasureError(f"{where}: {name} is garbled ({error})") from None


def pixel_scale(runs, corner):
    """Full-scale lights and integration time that the pixel bench printed at a corner."""
    found = [run for run in runs if run["corner"] == corner and not run["changes"]]
    if len(found) != 1:
        raise MeasureError(f"{corner}: {len(found)} pixel bench runs printed, one expected")
    scale = {name: figure(found[0], name) for name in PIXEL_FIGURES}
    for name, value in scale.items():
        if value <= 0:
            raise MeasureError(f"{corner}: pixel bench gives {name} = {value:g}")
    return scale


# Lights and electrons
def light_steps(full_scale_na, count):
    """Evenly spaced photocurrents in nA from dark to full scale."""
    if count < 3:
        raise MeasureError("a sweep needs three or more lights")
    return [full_scale_na * step / (count - 1) for step in range(count)]


def spice_light(light_na):
    return "0" if light_na == 0 else f"{light_na:.6g}n"


def electrons(photocurrent, integration):
    """Charge collected in one integration, in electrons, from amperes and seconds."""
    if photocurrent < 0 or integration <= 0:
        raise MeasureError(f"photocurrent {photocurrent:g} A over {integration:g} s gives no charge")
    return photocurrent * integration / ELECTRON


def match_reads(runs, corner, gain_param, lights_na):
    """Column swing and CDS output of each light, in the order of the lights."""
    reads, problems = [], []
    for light_na in lights_na:
        found = []
        for run in runs:
            if run["corner"] != corner or set(run["changes"]) != {"gain", "iphoto"}:
                continue
            if spice_number(run["changes"]["gain"]) != gain_param:
                continue
            if math.isclose(spice_number(run["changes"]["iphoto"]), light_na * 1e-9, rel_tol=1e-5, abs_tol=1e-18):
                found.append(run)
        try:
            if len(found) != 1:
                raise MeasureError(f"{corner} gain={gain_param} iphoto={spice_light(light_na)}: {len(found)} runs printed, one expected")
            reads.append({name: figure(found[0], name) for name in READ_FIGURES})
        except MeasureError as error:
            problems.append(str(error))
    if problems:
        raise MeasureError("; ".join(problems))
    return reads


# Figures of one gain
def line_deviations(signal, output):
    """Each point's deviation from the least-squares line."""
    signal = np.asarray(signal, dtype=float)
    output = np.asarray(output, dtype=float)
    slope, offset = np.polyfit(signal, output, 1)
    return output - (slope * signal + offset)


def sweep_figures(lights_na, swing_mv, cds_mv, integration_us, full_scale_mv):
    """Nonlinearity of the channel and of the whole, the dark level and each light's deviations."""
    if not len(lights_na) == len(swing_mv) == len(cds_mv):
        raise MeasureError("lights, swings and outputs differ in number")
    charge = [electrons(light * 1e-9, integration_us * 1e-6) for light in lights_na]
    dark = [cds for light, cds in zip(lights_na, cds_mv) if light == 0]
    if len(dark) != 1:
        raise MeasureError("the sweep needs one dark light")
    return {
        "electrons": charge,
        "channel_fit_pct": nonlinearity_pct(swing_mv, cds_mv, full_scale_mv),
        "channel_end_pct": endpoint_nonlinearity_pct(swing_mv, cds_mv, full_scale_mv),
        "whole_fit_pct": nonlinearity_pct(charge, cds_mv, full_scale_mv),
        "whole_end_pct": endpoint_nonlinearity_pct(charge, cds_mv, full_scale_mv),
        "dark_mv": dark[0],
        "channel_deviation_mv": line_deviations(swing_mv, cds_mv),
        "whole_deviation_mv": line_deviations(charge, cds_mv),
    }


def print_gain(corner, setting, lights_na, reads, scale):
    swing = [read["col_swing_mv"] for read in reads]
    cds = [read["cds_mv"] for read in reads]
    found = sweep_figures(lights_na, swing, cds, scale["integration_us"], setting["full_scale_mv"])
    print(f"{corner}, gain {setting['gain']}: full scale {setting['full_scale_mv']:g} mV at {lights_na[-1]:.4g} nA, "
          f"integration {scale['integration_us']:g} us")
    print(f"  {'light nA':>9} {'electrons':>10} {'swing mV':>9} {'CDS mV':>9} {'dev. channel mV':>16} {'dev. whole mV':>14}")
    for row in zip(lights_na, found["electrons"], swing, cds, found["channel_deviation_mv"], found["whole_deviation_mv"]):
        print(f"  {row[0]:9.4f} {row[1]:10.0f} {row[2]:9.3f} {row[3]:9.2f} {row[4]:16.3f} {row[5]:14.3f}")
    full = setting["full_scale_mv"]
    print(f"  nonlinearity of the channel, CDS output against column swing: {found['channel_fit_pct']:.3f} % of {full:g} mV "
          f"from the best-fit line, {found['channel_end_pct']:.3f} % from the endpoint line")
    print(f"  nonlinearity of the whole, CDS output against electrons: {found['whole_fit_pct']:.3f} % of {full:g} mV "
          f"from the best-fit line, {found['whole_end_pct']:.3f} % from the endpoint line")
    print(f"  dark level {found['dark_mv']:.2f} mV, top light {cds[-1]:.1f} mV ({100 * cds[-1] / full:.1f} % of full scale)")
    return found


# Simulation
def signoff_sim(bench, corners, folder, jobs, conditions=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               *(word for condition in conditions for word in ("--at", condition)), "--out", str(folder), "-j", str(jobs)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout, end="", flush=True)
    runs, unparsed = parse_sim(done.stdout, bench, ROOT / folder)
    problems = [f"unparsed line: {line}" for line in unparsed]

    # A failed row exits with 1, which the figures judge; other codes mean signoff did not run.
    if done.returncode not in (0, 1):
        problems.append(f"signoff sim {bench} exited with {done.returncode}")
    return runs, problems


def main():
    parser = argparse.ArgumentParser(description="Read bench at evenly spaced lights from dark to each gain's full scale")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--lights", type=int, default=11)
    parser.add_argument("--out", default="build/light_sweep")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()
    corners = args.corners.split(",")
    out = Path(args.out)
    failures = []
    summary = []

    # Take each corner's full-scale lights from the pixel bench
    print(f"light sweep: pixel bench at {', '.join(corners)}", flush=True)
    runs, problems = signoff_sim("pixel", corners, out / "pixel", args.jobs)
    failures += problems
    scales = {}
    for corner in corners:
        try:
            scales[corner] = pixel_scale(runs, corner)
        except MeasureError as error:
            failures.append(f"pixel bench: {error}")
    print()

    # Read at each light, one signoff run per corner and gain
    for corner in corners:
        if corner not in scales:
            print(f"light sweep: {corner} left out, the pixel bench gave no full-scale light\n")
            continue
        scale = scales[corner]
        for setting in GAINS:
            lights = light_steps(scale[setting["light"]], args.lights)
            print(f"light sweep: read bench at {corner}, gain {setting['gain']}, {len(lights)} lights", flush=True)
            runs, problems = signoff_sim("read", [corner], out / corner / f"gain{setting['gain']}", args.jobs,
                                         [f"iphoto={','.join(map(spice_light, lights))}", f"gain={setting['param']}"])
            failures += problems
            print()
            try:
                reads = match_reads(runs, corner, setting["param"], lights)
                found = print_gain(corner, setting, lights, reads, scale)
                summary.append((corner, setting["gain"], found))
            except MeasureError as error:
                failures.append(f"read bench: {error}")
                print(f"{corner}, gain {setting['gain']}: no figures ({error})")
            print(flush=True)

    # Summarise the figures and the failures
    print("Nonlinearity in % of each gain's full scale, best-fit and endpoint lines, and the dark level")
    print(f"  {'corner':<10} {'gain':>4} {'channel fit':>12} {'channel end':>12} {'whole fit':>10} {'whole end':>10} {'dark mV':>8}")
    for corner, gain, found in summary:
        print(f"  {corner:<10} {gain:>4} {found['channel_fit_pct']:12.3f} {found['channel_end_pct']:12.3f} "
              f"{found['whole_fit_pct']:10.3f} {found['whole_end_pct']:10.3f} {found['dark_mv']:8.2f}")
    if failures:
        print(f"light sweep FAILED, {len(failures)} failures:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    print(f"light sweep: {len(summary)} sweeps of {args.lights} lights, no failures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
