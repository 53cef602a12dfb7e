# Model block runs

import re

import numpy as np

import channel
import measure
from measure import MeasureError
from runs import ROOT, deck_params, element_value

READ_BENCH = ROOT / "benches" / "read.sp"
READ_FIXTURE = ROOT / "benches" / "fixture_read.inc"
BLOCK_FIXTURE = ROOT / "benches" / "fixture_block.inc"
STEP_BENCH = ROOT / "benches" / "step.sp"
WAKE_BENCH = ROOT / "benches" / "wake.sp"

# Clamp level and logic supply, from the specification
VCLAMP = 1.8

# FD levels of the capacitance run, from below gain 1's full scale to above reset
FD_LEVELS = np.arange(0.9, 2.001, 0.05)

def within(name, value, low, high, what):
    if not low <= value <= high:
        raise MeasureError(f"{name} is {value:.4g}, outside {low:.4g} to {high:.4g}: {what}")


def read_params():
    """The read bench's parameters, so that both reads see the same conditions."""
    return deck_params(READ_BENCH, ["iphoto", "cpd", "tpd"])


def bench_steps():
    """Column steps of the step and wake benches, and the step bench's edge."""
    step = deck_params(STEP_BENCH, ["dcol", "vreset"])
    wake = deck_params(WAKE_BENCH, ["dcol", "vreset"])
    # The fixture's column source: a ramp of 20 ns through rcol onto ccol
    column_tau = element_value(BLOCK_FIXTURE, "rcol") * element_value(BLOCK_FIXTURE, "ccol")
    return {"step": step["dcol"], "wake": wake["dcol"], "edge": 20e-9, "column_tau": column_tau}


# Amplifier loop
# Cases of the loop deck
LOOP_KINDS = {"loop": 1, "outa_closed": 3, "outb": 4, "string_a": 5, "string_b": 6, "transfer": 7}


def loop_job(name, kind, gain, offset):
    return {"name": f"loop_{name}", "deck": "loop.sp",
            "params": {"kind": LOOP_KINDS[kind], "g4": int(gain == 4), "vin": offset}}


def loop_result(values, folder, name, vdd, awake=True):
    op = measure.require(values, ["outa_v", "outb_v", "vclamp_v", "vbn_v"], f"loop run {name}")
    if awake:
        within(f"{name} vbn_v", op["vbn_v"], 0.3, vdd - 0.5, "the amplifier bias is off")
        for node in ("outa_v", "outb_v"):
            within(f"{name} {node}", op[node], 0.3, vdd - 0.3, "an amplifier output is at a rail")
    table = measure.read_table(folder / "loop_ac.txt")
    return {"op": op, "frequency": table["frequency"], "ratio": table["ratio_re"] + 1j * table["ratio_im"]}


def loop_fit(result, name):
    fit = measure.loop_parameters(result["frequency"], -result["ratio"])
    if fit["gain_dc"] < 100:
        raise MeasureError(f"loop run {name}: loop gain is below 40 dB")
    fit["pole_hz"], fit["second_pole_hz"] = measure.two_pole_loop(fit["gain_dc"], fit["crossover_hz"],
                                                                  fit["margin_deg"])
    fit["op"] = result["op"]
    return fit


def transfer_terms(result, crossover):
    """Output match at low frequency, and how far OUTB departs from it up to crossover."""
    frequency, ratio = result["frequency"], result["ratio"]
    match = float(abs(ratio[0]))
    below = frequency <= crossover
    if below.sum() < 3:
        raise MeasureError("transfer run: fewer than three points below crossover")
    return {"match": match,
            "magnitude_pct": float(100 * np.max(np.abs(np.abs(ratio[below]) / match - 1))),
            "phase_deg": float(np.degrees(np.angle(ratio[below][-1])))}


def impedance(result):
    return {**measure.impedance_parameters(result["frequency"], result["ratio"]), "op": result["op"]}


# Clamp, string and hold pair
def clamp_job(gain, offset):
    return {"name": f"clamp_g{gain}", "deck": "clamp.sp", "params": {"g4": int(gain == 4), "vin": offset}}


def clamp_terms(values, gain, vdd):
    source = f"clamp run at gain {gain}"
    op = measure.require(values, ["outa_v", "vclamp_v", "vbn_v", "c_clamp_ff", "c_input_ff"], source)
    within(f"{source} vbn_v", op["vbn_v"], 0.3, vdd - 0.5, "the amplifier bias is off")
    within(f"{source} outa_v", op["outa_v"], 0.3, vdd - 0.3, "the loop output is at a rail")
    c_clamp, c_input = op["c_clamp_ff"] * 1e-15, op["c_input_ff"] * 1e-15
    return {"c_clamp": c_clamp, "c_input": c_input, "attenuation": channel.clamp_attenuation(c_clamp, c_input)}


def string_job(gain, output_step):
    return {"name": f"string_g{gain}", "deck": "string.sp", "params": {"g4": int(gain == 4)},
            "control": {"outa_low": VCLAMP - output_step, "outa_high": VCLAMP, "outa_step": output_step / 50}}


def string_terms(values, gain, output_step):
    level = measure.require(values, ["fb_low", "fb_high", "outa_low_v", "outa_high_v"], f"string run at gain {gain}")
    ratio = channel.string_ratio(level["fb_low"], level["fb_high"], level["outa_low_v"], level["outa_high_v"])
    within(f"string ratio at gain {gain}", ratio, 0.5 / gain, 1.5 / gain, "the tap switch is not on its tap")
    return {"ratio": ratio}


def hold_job(gain, output_step, resistance):
    params = {"vreset": VCLAMP, "vsignal": VCLAMP - output_step, "rout": resistance}
    return {"name": f"hold_g{gain}", "deck": "hold.sp", "params": params}


def hold_terms(values, gain, output_step):
    level = measure.require(values, ["hold_r", "hold_s", "out_reset", "out_signal"], f"hold run at gain {gain}")
    within(f"hold run at gain {gain} out_signal", level["out_reset"] - level["out_signal"], 0.99 * output_step,
           1.01 * output_step, "the output stand-in did not reach its levels")
    return {"hold": channel.hold_gain(level["hold_r"], level["hold_s"], VCLAMP, VCLAMP - output_step)}


# Slew and start-up
def slew_job(overdrive):
    return {"name": "slew", "deck": "slew.sp", "params": {"overdrive": overdrive}}


def slew_terms(values):
    level = measure.require(values, ["outb_v", "c_load_ff", "peak_current", "outb_start", "outb_end"], "slew run")
    within("slew run outb_v", level["outb_v"] - VCLAMP, -0.2, 0.2, "the amplifier is not at its rest level")
    if level["outb_start"] - level["outb_end"] < 0.5:
        raise MeasureError("slew run: the overdriven output did not move")
    load = level["c_load_ff"] * 1e-15
    return {"peak_current": level["peak_current"], "load": load, "outb_v": level["outb_v"],
            "slew_rate": channel.slew_rate(level["peak_current"], load)}


def startup_job():
    return {"name": "startup", "deck": "startup.sp"}


def startup_terms(values, folder, vdd):
    level = measure.require(values, ["ten", "tbias", "vbn_v"], "start-up run")
    within("start-up run vbn_v", level["vbn_v"], 0.3, vdd - 0.5, "the amplifier bias is off")
    wave = measure.read_table(folder / "bias_wave.txt")
    settled = measure.settling_time(wave["time"], wave["v(vbn)"], level["ten"], 0.01 * level["vbn_v"],
                                    level["vbn_v"])
    return {"start_us": (level["tbias"] - level["ten"]) * 1e6, "settled_us": settled * 1e6, "vbn_v": level["vbn_v"]}


# Pixel
def pixel_job(runs, conditions, vbn, probe):
    fixture = READ_FIXTURE.read_text()
    fixture, count = re.subn(r"^(xdut\s.*\s)readout_channel\s*$", r"\1pixel_channel", fixture, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("read fixture has no single xdut readout_channel line")
    params = {**conditions, "iphoto": 0.0, "probe": probe, "vbn": vbn}
    return {"name": "pixel", "deck": "pixel.sp", "params": params, "control": {"tpd": conditions["tpd"]},
            "files": {"fixture_pixel.inc": runs.fill(fixture), **runs.sequencer_files()}}


def pixel_terms(values, folder, vdd):
    """The dark column's levels and edges, and the probe column's FD levels."""
    edges = measure.require(values, ["tshr", "tshs", "ttx_reset", "ttx_transfer", "tclamp", "trst"], "pixel run")
    if not edges["ttx_reset"] < edges["trst"] < edges["tclamp"] < edges["tshr"] < edges["ttx_transfer"] < edges["tshs"]:
        raise MeasureError("pixel run: read edges are out of order")
    names = ["col_reset", "col_signal", "fd_reset", "fd_signal", "probe_fd_reset", "probe_fd_signal"]
    levels = measure.require(values, names, "pixel run")
    within("col_reset", levels["col_reset"], 0.3, vdd - 0.3, "the column is not biased")
    within("fd_reset", levels["fd_reset"], 0.5, vdd, "the floating diffusion lies outside its reset range")
    return {"edges": edges, "integration": edges["ttx_transfer"] - edges["ttx_reset"], **levels,
            "controls": folder / "controls.txt"}


def capacitance_job(fd_reset):
    """FD and the photodiode side at FD's reset level, as the noise bench takes them."""
    return {"name": "capacitance", "deck": "capacitance.sp", "params": {"fd_dark": fd_reset}}


def capacitance_terms(values):
    level = measure.require(values, ["c_fd_ff", "c_photo_ff"], "capacitance run")
    c_fd, c_photo = level["c_fd_ff"] * 1e-15, level["c_photo_ff"] * 1e-15
    if not 0.5e-15 < c_fd < 200e-15 or not 0 <= c_photo < 100e-15:
        raise MeasureError("capacitance run: FD's or PHOTO's capacitance is not physical")
    return {"c_fd": c_fd, "c_photo": c_photo}


def fd_curve_job():
    copies, lines = [], []
    for index, level in enumerate(FD_LEVELS):
        copies += [f"vhold{index} HOLD{index} 0 {level:.6g}",
                   f"xcopy{index} VDD HIGH DRAIN PHOTO_HOLD HOLD{index} FD{index} fd_copy"]
        lines += [f"let fd_ac = mag(v(FD{index}))", f"let c_fd_{index} = 1e15 / (2 * pi * 100e3 * fd_ac[1])",
                  f"print c_fd_{index}"]
    return {"name": "fd_curve", "deck": "fd_curve.sp",
            "files": {"copies.inc": "\n".join(copies) + "\n", "levels.inc": "\n".join(lines) + "\n"}}


def fd_curve_terms(values):
    names = [f"c_fd_{index}" for index in range(len(FD_LEVELS))]
    level = measure.require(values, names, "FD curve run")
    c_fd = np.array([level[name] for name in names]) * 1e-15
    if np.any(c_fd < 0.5e-15) or np.any(c_fd > 200e-15):
        raise MeasureError("FD curve run: FD's capacitance is not physical")
    return {"levels": FD_LEVELS.copy(), "c_fd": c_fd}


def follower_job(conditions, vbn):
    low, high, step = float(FD_LEVELS[0]), float(FD_LEVELS[-1]), 1e-3
    return {"name": "follower", "deck": "follower.sp",
            "params": {"vbn": vbn, "cpd": conditions["cpd"], "fd_start": low},
            "control": {"fd_start": low, "fd_stop": high, "fd_step": step}}


def follower_terms(folder):
    table = measure.read_table(folder / "follower.txt")
    gate, column = table["v-sweep"], table["column"]
    if len(gate) < 10 or abs(gate[0] - FD_LEVELS[0]) > 2e-3 or abs(gate[-1] - FD_LEVELS[-1]) > 2e-3:
        raise MeasureError("follower run: the sweep did not cover the floating diffusion range")
    return {"gate": gate, "column": column}


# Transistor runs that the model is judged against
def replay_source(name, node, time_points, values, tolerance=2e-5):
    """PWL source through the corners of a recorded waveform."""
    keep = measure.corner_points(time_points, values, tolerance)
    pairs = [f"{time_points[index]:.6e} {values[index]:.6e}" for index in keep]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def replay_lines(controls):
    table = measure.read_table(controls)
    nodes = ["VDD", "EN", "ENB", "SEL", "RST", "TX", "CLAMP", "CLAMPB", "SHR", "SHRB", "SHS", "SHSB", "G4", "G4B"]
    lines = ["* Supply and controls of the pixel run"]
    for node in nodes:
        vector = "v(vdd)" if node == "VDD" else f"v(xdut.{node.lower()})"
        if vector not in table:
            raise MeasureError(f"pixel run: no {vector} in the recorded controls")
        lines.append(replay_source(f"v{node.lower()}", node, table["time"], table[vector]))
    return lines


def read_job(conditions, pixel, light):
    params = {"cpd": conditions["cpd"], "iphoto": light, "tsupply": conditions.get("tsupply", 0.0)}
    return {"name": "read", "deck": "read.sp", "params": params,
            "files": {"replay.inc": "\n".join(replay_lines(pixel["controls"])) + "\n"}}


def read_terms(values):
    return measure.require(values, ["hold_r", "hold_s", "col_reset", "col_signal", "fd_reset", "fd_signal",
                                    "outb_reset", "outb_signal", "inp_reset", "inp_signal", "tshr", "tshs"],
                           "read run")


def bench_job(runs, name, bench):
    return {"name": name, "deck": runs.bench_deck(bench)}


def step_terms(values):
    level = measure.require(values, ["step_v", "settle_us"], "step run")
    return level


def wake_terms(values):
    return measure.require(values, ["signal_v", "time_us"], "wake run")


# Noise
def noise_job(conditions, fd_signal, col_signal):
    params = {"cpd": conditions["cpd"], "fd_signal": fd_signal, "col_signal": col_signal}
    return {"name": "noise", "deck": "noise.sp", "params": params}


def noise_terms(values, folder, vdd, interval, model_chain):
    op = measure.require(values, ["colp_v", "vbnp_v", "outba_v", "inpa_v", "vclamp_v"], "noise run")
    within("outba_v", op["outba_v"] - op["vclamp_v"], -0.2, 0.2, "the amplifier is not biased as in a read")
    within("colp_v", op["colp_v"], 0.3, vdd - 0.3, "the column is not biased")
    column = measure.read_table(folder / "noise_column.txt")
    amplifier = measure.read_table(folder / "noise_amplifier.txt")
    frequency = column["frequency"]
    if len(frequency) != len(amplifier["frequency"]) or not np.allclose(frequency, amplifier["frequency"], rtol=1e-9,
                                                                        atol=0):
        raise MeasureError("noise run: the two sweeps have different frequencies")
    chain = model_chain(frequency)
    density = channel.output_density(column["column_density"], amplifier["amplifier_density"], chain)
    column_only = channel.output_density(column["column_density"], 0, chain)
    amplifier_only = channel.output_density(0, amplifier["amplifier_density"], chain)
    return {
        "op": op,
        "frequency": frequency,
        "column_density": column["column_density"],
        "amplifier_density": amplifier["amplifier_density"],
        "output": measure.cds_noise(frequency, density, interval),
        "column_output": measure.cds_noise(frequency, column_only, interval),
        "amplifier_output": measure.cds_noise(frequency, amplifier_only, interval),
        "hold_output": measure.cds_noise(frequency, amplifier["hold_density"], interval),
    }


# Large-signal transfer
# The static run covers a little beyond each gain's range at either end
STATIC_COVER = (-0.02, 1.1)
STATIC_POINTS = 1100


def static_job(gain, full_scale):
    low, high = (VCLAMP - share * full_scale / gain for share in reversed(STATIC_COVER))
    return {"name": f"static_g{gain}", "deck": "static.sp", "params": {"g4": int(gain == 4)},
            "control": {"vref_low": low, "vref_high": high, "vref_step": (high - low) / STATIC_POINTS}}


def static_terms(folder, gain, vdd):
    table = measure.read_table(folder / "static.txt")
    inp, outb = table["inp"], table["outb"]
    if len(inp) < STATIC_POINTS // 2:
        raise MeasureError(f"static run at gain {gain}: the sweep stopped short")
    within(f"static run at gain {gain} OUTB at rest", float(np.interp(VCLAMP, inp, outb)) - VCLAMP, -0.2, 0.2,
           "the amplifier is not at its rest level")
    if np.min(outb) < 0.3 or np.max(outb) > vdd - 0.3:
        raise MeasureError(f"static run at gain {gain}: OUTB reaches a rail within the range")
    return {"inp": inp, "outb": outb}
