# Channel model measurements

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eEdD][-+]?\d+)?"
SCALAR = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r"|-?nan|-?inf)(?:\s.*)?$", re.IGNORECASE)
TROUBLE = re.compile(r"\berror\b|\bfailed\b|\babort|\bsingular\b|timestep too small", re.IGNORECASE)


class MeasureError(RuntimeError):
    pass


# Scalars printed by ngspice
def parse_scalars(text):
    values = {}
    for line in text.splitlines():
        match = SCALAR.match(line)
        if not match:
            continue
        value = float(match.group(2).replace("d", "e").replace("D", "e"))
        values[match.group(1).lower()] = value
    return values


def check_log(text, source="ngspice"):
    # ngspice warns when one way to the operating point fails and goes on
    # with the next, so warnings are left to the checks on the results
    for line in text.splitlines():
        if line.lstrip().lower().startswith("warning"):
            continue
        if TROUBLE.search(line):
            raise MeasureError(f"{source}: {line.strip()}")


def require(values, names, source="ngspice"):
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    picked = {}
    for name in names:
        value = values[name.lower()]
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {value}")
        picked[name] = value
    return picked


# Tables written by wrdata with wr_singlescale and wr_vecnames
def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): rows[:, column] for column, name in enumerate(header)}


# Waveform corners
def corner_points(time, value, tolerance):
    """Indices of a polyline that follows the waveform within tolerance."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = {0, len(value) - 1}
    spans = [(0, len(value) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = int(inner[worst])
            keep.add(split)
            spans += [(first, split), (split, last)]
    return np.array(sorted(keep))


# Crossings and settling
def crossing(x, y, level):
    """First x at which y crosses level, linearly interpolated."""
    above = y >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if len(change) == 0:
        raise MeasureError(f"no crossing of {level:g}")
    index = change[0]
    return x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])


def settling_time(time, value, start, band, final=None):
    """Time from start until value last leaves the band about its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final is None:
        final = value[-1]
    if band <= 0:
        raise MeasureError("settling band must be positive")
    if start < time[0] or start >= time[-1]:
        raise MeasureError("settling start lies outside the waveform")
    outside = np.abs(value - final) > band
    outside[time < start] = True
    if outside[-1]:
        raise MeasureError("waveform has not settled by its end")
    last = np.nonzero(outside)[0][-1]
    deviation = np.abs(value - final) - band
    t0, t1 = time[last], time[last + 1]
    d0, d1 = deviation[last], deviation[last + 1]
    crossed = t0 + d0 * (t1 - t0) / (d0 - d1) if d0 != d1 else t1
    return max(crossed, start) - start


# Loop gain and impedance from an AC sweep
def loop_parameters(frequency, loop_gain):
    """DC gain, crossover and phase margin of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    gain_dc = magnitude[0]
    if gain_dc <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    log_f = np.log10(frequency)
    crossover = 10 ** crossing(log_f, -np.log10(magnitude), 0.0)
    below = frequency <= crossover
    if np.max(magnitude[below][1:] / magnitude[below][:-1]) > 1.05:
        raise MeasureError("loop gain rises with frequency below its crossover")
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 4:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    margin = 180 + math.degrees(np.interp(math.log10(crossover), log_f, phase))
    return {"gain_dc": gain_dc, "crossover_hz": crossover, "margin_deg": margin}


def two_pole_loop(gain_dc, crossover, margin):
    """Poles of a two-pole loop with this DC gain, crossover and margin."""
    if not 0 < margin < 90:
        raise MeasureError(f"phase margin {margin:.1f} deg leaves no two-pole loop")
    first = crossover / gain_dc
    for _ in range(50):
        lag = 180 - margin - math.degrees(math.atan(crossover / first))
        if lag <= 0:
            raise MeasureError(f"phase margin {margin:.1f} deg leaves no second pole")
        second = crossover / math.tan(math.radians(lag))
        flat = gain_dc / math.sqrt(1 + (crossover / second) ** 2)
        first = crossover / math.sqrt(flat ** 2 - 1)
    return first, second


def output_transfer(frequency, ratio, tau_pole, band):
    """Match and lead of OUTB over OUTA as m (1 + s tz) / (1 + s tp), tp given."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    match = abs(ratio[0])
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise MeasureError("too few points to fit the output transfer")
    omega = 2 * math.pi * frequency[inside]
    lead = (ratio[inside] / match * (1 + 1j * omega * tau_pole) - 1).imag
    tau_zero = float(np.sum(omega * lead) / np.sum(omega ** 2))
    if tau_zero <= 0:
        raise MeasureError("output transfer gives a negative time constant")
    return {"match": match, "tau_zero": tau_zero, "tau_pole": tau_pole}


def impedance_parameters(frequency, impedance):
    """Low-frequency resistance and the time constant of a one-pole impedance."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    resistance = magnitude[0]
    if resistance <= 0:
        raise MeasureError("impedance is zero at the lowest frequency")
    corner = 10 ** crossing(np.log10(frequency), -magnitude, -resistance / math.sqrt(2))
    return {"resistance": resistance, "tau": 1 / (2 * math.pi * corner)}


# CDS noise
def cds_weight(frequency, interval):
    """4 sin^2(pi f T), replaced by its mean of 2 above 2/T."""
    frequency = np.asarray(frequency, dtype=float)
    weight = 4 * np.sin(math.pi * frequency * interval) ** 2
    return np.where(frequency < 2 / interval, weight, 2.0)


def cds_noise(frequency, density, interval):
    """RMS of the CDS difference from a one-sided density in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density is negative or not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not increasing")
    if interval <= 0:
        raise MeasureError("CDS interval must be positive")
    weighted = density * cds_weight(frequency, interval)
    return math.sqrt(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(frequency)))


# Nonlinearity and agreement
def matched_points(first, second, minimum, what):
    """Two equally long arrays of finite numbers, at least minimum long."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if len(first) < minimum or len(first) != len(second):
        raise MeasureError(f"{what} needs {minimum} or more matched points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what} holds a value that is not finite")
    return first, second


def _line_points(signal, output, full_scale):
    signal, output = matched_points(signal, output, 3, "nonlinearity")
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    return signal, output


def nonlinearity_pct(signal, output, full_scale):
    """Largest deviation from the least-squares line, share of full scale."""
    signal, output = _line_points(signal, output, full_scale)
    slope, offset = np.polyfit(signal, output, 1)
    residual = output - (slope * signal + offset)
    return 100 * np.max(np.abs(residual)) / full_scale


def endpoint_nonlinearity_pct(signal, output, full_scale):
    """Largest deviation from the line through the first and last points, share of full scale."""
    signal, output = _line_points(signal, output, full_scale)
    order = np.argsort(signal)
    signal, output = signal[order], output[order]
    if signal[-1] == signal[0]:
        raise MeasureError("the end points of the nonlinearity share one signal")
    slope = (output[-1] - output[0]) / (signal[-1] - signal[0])
    residual = output - (output[0] + slope * (signal - signal[0]))
    return 100 * np.max(np.abs(residual)) / full_scale


def agreement_pct(model, transistor, full_scale):
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    return 100 * abs(model - transistor) / full_scale
