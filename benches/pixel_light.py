# Pixel response to light

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from measure import MeasureError, check_log, parse_scalars, require  # noqa: E402

ELECTRON_CHARGE = 1.602176634e-19
FULL_SCALE_G1_V = 0.5
FULL_SCALE_G4_V = 0.25
LINE_TOLERANCE_V = 0.005 * FULL_SCALE_G1_V
FD_WINDOW_V = 0.030
MIN_LIGHTS = 12
COPY = re.compile(r"^(light_na|swing_mv)_(\d+)$")


def light_points(values):
    """Lights in nA and column swings in V, dark first."""
    indices = {}
    for name in values:
        match = COPY.match(name)
        if match:
            indices.setdefault(match.group(1), set()).add(int(match.group(2)))
    lit, swung = indices.get("light_na", set()), indices.get("swing_mv", set())
    if lit != swung:
        raise MeasureError(f"copies {sorted(lit ^ swung)} lack a light or a swing")
    count = len(lit)
    if lit != set(range(count)):
        raise MeasureError(f"copies {sorted(lit)} are not numbered from 0 without a gap")
    if count < MIN_LIGHTS:
        raise MeasureError(f"{count} lights printed, {MIN_LIGHTS} or more needed")

    picked = require(values, [f"{kind}_{index}" for index in range(count) for kind in ("light_na", "swing_mv")])
    lights = np.array([picked[f"light_na_{index}"] for index in range(count)])
    swings = np.array([picked[f"swing_mv_{index}"] for index in range(count)]) * 1e-3
    if lights[0] != 0:
        raise MeasureError(f"the first light is {lights[0]:g} nA, not dark")
    if np.any(np.diff(lights) <= 0):
        raise MeasureError("lights do not rise from one copy to the next")
    return lights, swings


def linear_range(lights, swings, tolerance=LINE_TOLERANCE_V):
    """Top point, slope and offset of the longest run from dark that stays on its own line.

    Each candidate top point gets a fresh least-squares line through the points
    from dark up to it. The range ends at the last point before the first that
    misses, with no interpolation towards the miss.
    """
    top, line, miss = 1, np.polyfit(lights[:2], swings[:2], 1), None
    for candidate in range(2, len(lights)):
        fit = np.polyfit(lights[: candidate + 1], swings[: candidate + 1], 1)
        residual = swings[: candidate + 1] - np.polyval(fit, lights[: candidate + 1])
        worst = float(np.max(np.abs(residual)))
        if worst > tolerance:
            miss = (candidate, worst)
            break
        top, line = candidate, fit
    slope, offset = line
    if slope <= 0:
        raise MeasureError(f"column swing falls with light ({slope:g} V/nA)")
    return top, slope, offset, miss


def figures(values):
    operating = require(values, ["vclamp_v", "fd_reset_v", "col_reset_v", "vbn_v", "integration_us"])
    fd_offset = operating["fd_reset_v"] - operating["vclamp_v"]
    if abs(fd_offset) > FD_WINDOW_V:
        raise MeasureError(
            f"FD resets to {operating['fd_reset_v']:.4f} V, {fd_offset * 1e3:+.1f} mV from VCLAMP, "
            f"outside the {FD_WINDOW_V * 1e3:.0f} mV of a hard reset"
        )

    lights, swings = light_points(values)
    top, slope, offset, miss = linear_range(lights, swings)
    if miss is None:
        print("pixel_light: every light stays on the line, so the range is at least the top light's")
    else:
        candidate, worst = miss
        print(f"pixel_light: light {lights[candidate]:g} nA leaves the line by {worst * 1e3:.2f} mV")
    print(f"pixel_light: line holds from dark to {lights[top]:g} nA at {slope:.5g} V/nA")

    integration = operating["integration_us"] * 1e-6
    if integration <= 0:
        raise MeasureError(f"integration time is {integration:g} s")
    electrons_per_na = 1e-9 * integration / ELECTRON_CHARGE

    return {
        "swing_v": swings[top],
        "conversion_gain_uv_per_e": 1e6 * slope / electrons_per_na,
        "dark_g4_mv": 4 * abs(swings[0]) * 1e3,
        "fs_light_g4_na": (FULL_SCALE_G4_V - offset) / slope,
        "fs_light_g1_na": (FULL_SCALE_G1_V - offset) / slope,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    print(f"pixel_light: reading {log}")
    text = log.read_text()
    check_log(text, source=str(log))
    for name, value in figures(parse_scalars(text)).items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pixel_light: {error}", file=sys.stderr)
        sys.exit(1)
