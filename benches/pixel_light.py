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


def checked_points(lights, swings):
    lights, swings = np.asarray(lights, dtype=float), np.asarray(swings, dtype=float)
    if lights.shape != swings.shape or lights.ndim != 1 or len(lights) < 2:
        raise MeasureError("lights and swings are not two lists of the same length, two or more")
    if not (np.all(np.isfinite(lights)) and np.all(np.isfinite(swings))):
        raise MeasureError("a light or a swing is not finite")
    if np.any(np.diff(lights) <= 0):
        raise MeasureError("lights do not rise from one copy to the next")
    return lights, swings


def fitted_range(lights, swings, full_scale=FULL_SCALE_G1_V, tolerance=LINE_TOLERANCE_V):
    """Top point, slope, offset and first miss of the run from dark that stays on one fitted line.

    The least-squares line is fitted once, from dark to the first light whose
    swing reaches full scale, the range over which the nonlinearity rows take
    their line. Every light, beyond full scale too, is judged against it, and
    the range ends at the last light before the first that lies off it by
    more than the tolerance, with no interpolation towards the miss.
    """
    lights, swings = checked_points(lights, swings)
    reaching = np.flatnonzero(swings >= full_scale)
    if len(reaching) == 0:
        raise MeasureError(f"no light reaches {full_scale:g} V of swing, so the line has no range")
    end = int(reaching[0])
    if end < 1:
        raise MeasureError("the dark swing already reaches full scale")
    slope, offset = np.polyfit(lights[: end + 1], swings[: end + 1], 1)
    if slope <= 0:
        raise MeasureError(f"column swing falls with light ({slope:g} V/nA)")

    # Judge every light against the one line
    residual = np.abs(swings - (offset + slope * lights))
    off = np.flatnonzero(residual > tolerance)
    if len(off) == 0:
        return len(lights) - 1, slope, offset, None
    first = int(off[0])
    return max(first - 1, 0), slope, offset, (first, float(residual[first]))


def endpoint_range(lights, swings, tolerance=LINE_TOLERANCE_V):
    """Top point, slope, offset and first miss of the run from dark that stays on its endpoint line.

    Each candidate top point is judged against the line through dark and
    itself. The range ends at the last point before the first candidate whose
    range has a point off that line by more than the tolerance, with no
    interpolation towards the miss. The slope and offset are the least-squares
    line over the range.
    """
    lights, swings = checked_points(lights, swings)
    top, miss = 1, None
    for candidate in range(2, len(lights)):
        # Draw the endpoint line through dark and the candidate
        rise = (swings[candidate] - swings[0]) / (lights[candidate] - lights[0])
        line = swings[0] + rise * (lights[: candidate + 1] - lights[0])
        residual = np.abs(swings[: candidate + 1] - line)
        worst = int(np.argmax(residual))
        if residual[worst] > tolerance:
            miss = (candidate, float(residual[worst]), worst)
            break
        top = candidate
    slope, offset = np.polyfit(lights[: top + 1], swings[: top + 1], 1)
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
    top, slope, offset, miss = fitted_range(lights, swings)
    if miss is None:
        print("pixel_light: every light stays on the fitted line, so the range is at least the top light's")
    else:
        light, worst = miss
        print(f"pixel_light: light {lights[light]:g} nA lies {worst * 1e3:.2f} mV off the fitted line")
    print(f"pixel_light: fitted line holds from dark to {lights[top]:g} nA at {slope:.5g} V/nA")

    # Report the range against the endpoint line as well
    end_top, _, _, end_miss = endpoint_range(lights, swings)
    if end_miss is not None:
        candidate, worst, point = end_miss
        print(
            f"pixel_light: on the endpoint line from dark to {lights[candidate]:g} nA, "
            f"light {lights[point]:g} nA lies {worst * 1e3:.2f} mV off"
        )
    print(f"pixel_light: endpoint line holds from dark to {lights[end_top]:g} nA")

    integration = operating["integration_us"] * 1e-6
    if integration <= 0:
        raise MeasureError(f"integration time is {integration:g} s")
    electrons_per_na = 1e-9 * integration / ELECTRON_CHARGE

    return {
        "swing_v": swings[top],
        "swing_endpoint_v": swings[end_top],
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
