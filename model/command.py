# Channel model bench

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel
import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
READ_BENCH = ROOT / "benches" / "read.sp"
READ_FIXTURE = ROOT / "benches" / "fixture_read.inc"
COSIM = ROOT / "spice" / "read_sequencer_cosim.spice"

# Full scale of the CDS output at each gain and the clamp level, from the
# specification
FULL_SCALE = {1: 0.5, 4: 1.0}
VCLAMP = 1.8

# Light levels as shares of the read bench's light, which gives full scale
# at gain 4
MID_LIGHT = 0.5
GAIN1_LIGHTS = [0.0, 0.5, 1.0, 2.0, 3.0, 4.0]
GAIN4_LIGHTS = [0.0, 0.25, 0.5, 0.75, 1.0]


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


# Deck preparation
class Runs:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.paths = {
            "$SIGNOFF_HEADER": header,
            "$SIGNOFF_NETLIST": netlist,
            "$PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
            "$ROOT": str(ROOT),
        }
        self.running = []

    def fill(self, text):
        for token, path in self.paths.items():
            text = text.replace(token, path)
        return text

    def start(self, name, deck, params=None, control=None, files=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* Inputs of the {name} run"]
        for key, value in (params or {}).items():
            lines.append(f".param {key} = {value:.9g}")
        for key, value in (control or {}).items():
            lines.append(f".csparam {key} = {value:.9g}")
        (folder / "inputs.inc").write_text("\n".join(lines) + "\n")
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        (folder / "deck.sp").write_text(self.fill((DECKS / deck).read_text()))
        say(f"{name} run in {folder}")
        # Keep stderr apart, because its lines can land inside printed values
        log = open(folder / "ngspice.log", "w")
        errors = open(folder / "ngspice.err", "w")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=errors)
        self.running.append(process)
        return {"name": name, "folder": folder, "process": process, "log": [log, errors],
                "started": time.monotonic()}

    def finish(self, handle):
        ended = handle["process"].poll() is not None
        code = handle["process"].wait()
        self.running.remove(handle["process"])
        for log in handle["log"]:
            log.close()
        name, folder = handle["name"], handle["folder"]
        elapsed = time.monotonic() - handle["started"]
        say(f"{name} run ended within {elapsed:.1f} s" if ended else f"{name} run took {elapsed:.1f} s")
        text = (folder / "ngspice.log").read_text(errors="replace")
        if code != 0:
            raise MeasureError(f"{name} run: ngspice exited with {code}, see {folder}/ngspice.log")
        measure.check_log(text, f"{name} run")
        measure.check_log((folder / "ngspice.err").read_text(errors="replace"), f"{name} run")
        return measure.parse_scalars(text), folder

    def run(self, name, deck, params=None, control=None, files=None):
        return self.finish(self.start(name, deck, params, control, files))

    def stop(self):
        for process in list(self.running):
            process.terminate()
            process.wait()


def read_params():
    """The read bench's parameters, so that both reads see the same conditions."""
    params = {}
    for line in READ_BENCH.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = spice_number(match.group(2))
    for name in ("iphoto", "cpd", "tpd"):
        if name not in params:
            raise MeasureError(f"read bench has no .param {name}")
    return params


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text, re.IGNORECASE)
    if not match:
        raise MeasureError(f"unreadable number {text}")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def within(name, value, low, high, what):
    if not low <= value <= high:
        raise MeasureError(f"{name} is {value:.4g}, outside {low:.4g} to {high:.4g}: {what}")


# Block runs
# Cases of the loop deck
LOOP_CASES = {1: "loop_g4", 2: "loop_g1", 3: "outa_closed", 4: "outb", 5: "string_a", 6: "string_b",
              7: "transfer"}


def loop_run(runs):
    results = {}
    for kind, name in LOOP_CASES.items():
        values, folder = runs.run(f"loop_{name}", "loop.sp", params={"kind": kind})
        op = measure.require(values, ["outa_v", "outb_v", "vclamp_v", "vbn_v"], f"loop run {name}")
        if kind not in (5, 6):
            for node in ("outa_v", "outb_v"):
                within(f"{name} {node}", op[node] - op["vclamp_v"], -0.2, 0.2,
                       "the amplifier is not at its rest level")
            within(f"{name} vbn_v", op["vbn_v"], 0.3, runs.vdd - 0.5, "the amplifier bias is off")
        table = measure.read_table(folder / "loop_ac.txt")
        results[name] = {"op": op, "frequency": table["frequency"],
                         "ratio": table["ratio_re"] + 1j * table["ratio_im"]}
    frequency = results["loop_g4"]["frequency"]
    loops = {}
    for gain in (4, 1):
        fit = measure.loop_parameters(frequency, -results[f"loop_g{gain}"]["ratio"])
        if fit["gain_dc"] < 100:
            raise MeasureError(f"loop run: loop gain at gain {gain} is below 40 dB")
        fit["pole_hz"], fit["second_pole_hz"] = measure.two_pole_loop(fit["gain_dc"], fit["crossover_hz"],
                                                                      fit["margin_deg"])
        loops[gain] = fit

    # OUTA sits inside the loop, so its impedance is given closed, as a load sees it
    output_a = {"resistance": abs(results["outa_closed"]["ratio"][0]),
                "string": measure.impedance_parameters(frequency, results["string_a"]["ratio"])["resistance"]}
    output_b = measure.impedance_parameters(frequency, results["outb"]["ratio"])
    output_b["string"] = measure.impedance_parameters(frequency, results["string_b"]["ratio"])["resistance"]
    conductance = 1 / output_b["resistance"] - 1 / output_b["string"]
    output_b["own"] = 1 / conductance if conductance > 0 else math.inf
    transfer = measure.output_transfer(frequency, results["transfer"]["ratio"], output_b["tau"],
                                       (1e4, loops[4]["crossover_hz"] / 4))
    return {"op": results["loop_g4"]["op"], "loops": loops, "output_a": output_a, "output_b": output_b,
            "transfer": transfer}


def pixel_run(runs, conditions, vbn):
    fixture = READ_FIXTURE.read_text()
    fixture, count = re.subn(r"^(xdut\s.*\s)readout_channel\s*$", r"\1pixel_channel", fixture, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("read fixture has no single xdut readout_channel line")
    light = MID_LIGHT * conditions["iphoto"]
    params = {**conditions, "iphoto": light, "vbn": vbn}
    values, folder = runs.run("pixel", "pixel.sp", params=params, control={"tpd": conditions["tpd"]}, files={
        "fixture_pixel.inc": fixture,
        "read_sequencer_cosim.spice": runs.fill(COSIM.read_text()),
    })
    edges = measure.require(values, ["tshr", "tshs", "ttx_reset", "ttx_transfer", "tclamp", "trst"], "pixel run")
    if not edges["ttx_reset"] < edges["trst"] < edges["tclamp"] < edges["tshr"] < edges["ttx_transfer"] < edges["tshs"]:
        raise MeasureError("pixel run: read edges are out of order")
    levels = measure.require(values, ["col_reset", "col_signal", "fd_reset", "fd_signal"], "pixel run")
    integration = edges["ttx_transfer"] - edges["ttx_reset"]
    mid = pixel_copy(MID_LIGHT, light, integration, levels)
    return {"edges": edges, "integration": integration, "mid": mid, "controls": folder / "controls.txt"}


def pixel_copy(share, light, integration, levels):
    copy = {"share": share, "light": light, "electrons": channel.electrons(light, integration)}
    copy.update(levels)
    copy["swing"] = copy["col_reset"] - copy["col_signal"]
    copy["fd_swing"] = copy["fd_reset"] - copy["fd_signal"]
    return copy


def check_pixel(copy, vdd):
    within("col_reset", copy["col_reset"], 0.3, vdd - 0.3, "the column is not biased")
    within("fd_reset", copy["fd_reset"], 0.5, vdd, "the floating diffusion lies outside its reset range")


def replay_source(name, node, time_points, values, tolerance=2e-5):
    """PWL source through the corners of a recorded waveform."""
    keep = measure.corner_points(time_points, values, tolerance)
    pairs = [f"{time_points[index]:.6e} {values[index]:.6e}" for index in keep]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def lights_run(runs, conditions, vbn, pixel):
    table = measure.read_table(pixel["controls"])
    nodes = {"v(vdd)": "VDD", "v(vclamp)": "VCLAMP", "v(xdut.en)": "EN", "v(xdut.enb)": "ENB",
             "v(xdut.sel)": "SEL", "v(xdut.rst)": "RST", "v(xdut.tx)": "TX", "v(xdut.clamp)": "CLAMP",
             "v(xdut.clampb)": "CLAMPB"}
    lines = ["* Controls and supplies of the pixel run"]
    for vector, node in nodes.items():
        if vector not in table:
            raise MeasureError(f"pixel run: no {vector} in the recorded controls")
        lines.append(replay_source(f"v{node.lower()}", node, table["time"], table[vector]))
    lines.append(f"vbn VBN 0 {vbn:.9g}")
    samples = []
    shares = sorted(set(GAIN1_LIGHTS) | set(GAIN4_LIGHTS))
    for index, share in enumerate(shares):
        light = share * conditions["iphoto"]
        lines += [f"xlight{index} VDD 0 VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL{index} PHOTO{index} pixel_column",
                  f"ccol{index} COL{index} 0 2p",
                  f"cpd{index} PHOTO{index} 0 {{cpd}}",
                  f"iph{index} PHOTO{index} 0 pwl(0 0 {{tsupply}} 0 {{tsupply+0.5u}} {light:.9g})"]
        for quantity, node in (("col", f"COL{index}"), ("fd", f"xlight{index}.xpix.FD")):
            samples.append(f"meas tran {quantity}_r_{index} find v({node}) at={pixel['edges']['tshr']:.9g}")
            samples.append(f"meas tran {quantity}_s_{index} find v({node}) at={pixel['edges']['tshs']:.9g}")
    values, _ = runs.run("lights", "lights.sp", params=conditions, files={
        "replay.inc": "\n".join(lines) + "\n", "samples.inc": "\n".join(samples) + "\n"})
    copies = []
    for index, share in enumerate(shares):
        level = measure.require(values, [f"col_r_{index}", f"col_s_{index}", f"fd_r_{index}", f"fd_s_{index}"],
                                "lights run")
        levels = {"col_reset": level[f"col_r_{index}"], "col_signal": level[f"col_s_{index}"],
                  "fd_reset": level[f"fd_r_{index}"], "fd_signal": level[f"fd_s_{index}"]}
        copies.append(pixel_copy(share, share * conditions["iphoto"], pixel["integration"], levels))
        check_pixel(copies[-1], runs.vdd)
    return copies


def follower_run(runs, conditions, vbn, copies):
    low = min(copy["fd_signal"] for copy in copies) - 0.1
    high = max(copy["fd_reset"] for copy in copies) + 0.1
    step = 1e-3
    control = {"fd_start": low, "fd_stop": high, "fd_step": step}
    values, folder = runs.run("follower", "follower.sp",
                              params={"vbn": vbn, "cpd": conditions["cpd"], "fd_start": low},
                              control=control)
    table = measure.read_table(folder / "follower.txt")
    gate = table["v-sweep"]
    column = table["column"]
    if len(gate) < 10 or abs(gate[0] - low) > 2 * step or abs(gate[-1] - high) > 2 * step:
        raise MeasureError("follower run: the sweep did not cover the floating diffusion range")
    return {"gate": gate, "column": column}


def chain_run(runs, mid, gain1_mid):
    control = {"vreset_g4": mid["col_reset"], "dcol_g4": mid["swing"],
               "vreset_g1": gain1_mid["col_reset"], "dcol_g1": gain1_mid["swing"]}
    params = {"vreset": mid["col_reset"], "dcol": mid["swing"], "g4": 1}
    values, folder = runs.run("chain", "chain.sp", params=params, control=control)
    op = measure.require(values, ["vdd_v", "vbn_v"], "chain run")
    within("vbn_v", op["vbn_v"], 0.3, runs.vdd - 0.5, "the amplifier bias is off")
    wave = measure.read_table(folder / "bias_wave.txt")
    enable = measure.crossing(wave["time"], wave["v(en)"], op["vdd_v"] / 2)
    startup = measure.settling_time(wave["time"], wave["v(vbn)"], enable, 0.01 * op["vbn_v"], op["vbn_v"])
    terms = {"startup_us": startup * 1e6, "vbn_v": op["vbn_v"]}
    for gain in (4, 1):
        tag = f"g{gain}"
        names = [f"{tag}_{node}_{sample}" for node in ("col", "inp", "inm", "outa", "outb", "hold")
                 for sample in ("r", "s")]
        level = measure.require(values, names, "chain run")
        for node in ("outa", "outb"):
            for sample in ("r", "s"):
                within(f"{tag}_{node}_{sample}", level[f"{tag}_{node}_{sample}"], 0.3, runs.vdd - 0.3,
                       "an amplifier output is at a rail")
        within(f"{tag}_inp_r", level[f"{tag}_inp_r"] - VCLAMP, -0.1, 0.1, "INP is not clamped near VCLAMP")

        def step(node):
            return level[f"{tag}_{node}_r"] - level[f"{tag}_{node}_s"]

        if step("col") <= 0 or step("outa") <= 0:
            raise MeasureError(f"chain run at gain {gain}: the column step did not reach OUTA")
        terms[gain] = {
            "attenuation": step("inp") / step("col"),
            "ratio": step("inm") / step("outa"),
            "outa_gain": step("outa") / step("inp"),
            "match": step("outb") / step("outa"),
            "hold": step("hold") / step("outb"),
            "step": step("col"),
            "direct": step("hold") / step("col"),
            "outb_reset": level[f"{tag}_outb_r"],
            "outb_signal": level[f"{tag}_outb_s"],
            "inp_reset": level[f"{tag}_inp_r"],
        }
    return terms


def noise_run(runs, conditions, mid, interval, model_chain):
    params = {"cpd": conditions["cpd"], "fd_signal": mid["fd_signal"], "col_signal": mid["col_signal"]}
    values, folder = runs.run("noise", "noise.sp", params=params)
    op = measure.require(values, ["colp_v", "vbnp_v", "outba_v", "inpa_v", "vclamp_v"], "noise run")
    within("outba_v", op["outba_v"] - op["vclamp_v"], -0.2, 0.2, "the amplifier is not biased as in a read")
    within("colp_v", op["colp_v"], 0.3, runs.vdd - 0.3, "the column is not biased")
    column = measure.read_table(folder / "noise_column.txt")
    amplifier = measure.read_table(folder / "noise_amplifier.txt")
    frequency = column["frequency"]
    if len(frequency) != len(amplifier["frequency"]) or np.max(np.abs(frequency / amplifier["frequency"] - 1)) > 1e-9:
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


def start_read(runs, conditions, light):
    params = {**conditions, "iphoto": light}
    return runs.start("read", "read.sp", params=params,
                      files={"read_sequencer_cosim.spice": runs.fill(COSIM.read_text())})


def finish_read(runs, handle):
    values, _ = runs.finish(handle)
    return measure.require(values, ["hold_r", "hold_s", "col_reset", "col_signal", "fd_reset", "fd_signal",
                                    "outb_reset", "outb_signal", "inp_reset", "inp_signal", "tshr", "tshs"],
                           "read run")


# Model
def main(runs):
    started = time.monotonic()
    corner = setting("SIGNOFF_CORNER")
    folder = runs.folder
    runs.vdd = float(setting("SIGNOFF_VDD"))
    say(f"corner {corner}, VDD {runs.vdd} V, {setting('SIGNOFF_TEMP')} C, runs in {folder}")
    conditions = read_params()
    read = start_read(runs, conditions, MID_LIGHT * conditions["iphoto"])

    # Amplifier loop and bias level
    loop = loop_run(runs)
    vbn = loop["op"]["vbn_v"]
    figure("vbn_v", vbn)
    figure("outb_rest_v", loop["op"]["outb_v"])

    # Pixel at the read's timing, then the light sweep
    pixel = pixel_run(runs, conditions, vbn)
    edges = pixel["edges"]
    interval = edges["tshs"] - edges["tshr"]
    mid = pixel["mid"]
    figure("integration_us", pixel["integration"] * 1e6)
    figure("cds_interval_us", interval * 1e6)
    figure("mid_electrons", mid["electrons"])
    figure("fd_reset_v", mid["fd_reset"])
    figure("col_reset_v", mid["col_reset"])
    figure("pixel_swing_mv", mid["swing"] * 1e3)
    figure("fd_swing_mv", mid["fd_swing"] * 1e3)
    figure("conversion_gain_uv_per_e", channel.conversion_gain_uv(mid["swing"], mid["electrons"]))
    figure("fd_conversion_gain_uv_per_e", channel.conversion_gain_uv(mid["fd_swing"], mid["electrons"]))
    check_pixel(mid, runs.vdd)
    copies = lights_run(runs, conditions, vbn, pixel)
    replayed = next(copy for copy in copies if copy["share"] == MID_LIGHT)
    figure("replay_swing_mv", replayed["swing"] * 1e3)
    gain1_mid = next(copy for copy in copies if copy["share"] == 2 * MID_LIGHT)

    # Follower transfer
    follower = follower_run(runs, conditions, vbn, copies + [mid])
    midpoint = 0.5 * (mid["fd_reset"] + mid["fd_signal"])
    follower_gain = channel.follower_gain(follower["gate"], follower["column"], midpoint)
    within("follower_gain", follower_gain, 0.5, 1.0, "the source follower is not in saturation")
    figure("follower_gain", follower_gain)
    mid["follower_swing"] = float(channel.follower_level(follower["gate"], follower["column"], mid["fd_reset"])
                                  - channel.follower_level(follower["gate"], follower["column"], mid["fd_signal"]))
    figure("follower_swing_mv", mid["follower_swing"] * 1e3)

    # Chain gains
    chain = chain_run(runs, mid, gain1_mid)
    figure("bias_startup_us", chain["startup_us"])
    gains = {}
    for gain in (4, 1):
        term = chain[gain]
        fit = loop["loops"][gain]
        gains[gain] = channel.chain_gain(term["attenuation"], term["ratio"], fit["gain_dc"],
                                         term["match"], term["hold"])
        figure(f"chain_inp_reset_g{gain}_v", term["inp_reset"])
        figure(f"chain_outb_reset_g{gain}_v", term["outb_reset"])
        figure(f"chain_outb_signal_g{gain}_v", term["outb_signal"])
        figure(f"clamp_attenuation_g{gain}", term["attenuation"])
        figure(f"string_ratio_g{gain}", term["ratio"])
        figure(f"loop_gain_g{gain}_db", 20 * math.log10(fit["gain_dc"]))
        figure(f"open_loop_gain_g{gain}_db", 20 * math.log10(fit["gain_dc"] / term["ratio"]))
        figure(f"loop_pole_g{gain}_hz", fit["pole_hz"])
        figure(f"crossover_g{gain}_mhz", fit["crossover_hz"] / 1e6)
        figure(f"second_pole_g{gain}_mhz", fit["second_pole_hz"] / 1e6)
        figure(f"phase_margin_g{gain}_deg", fit["margin_deg"])
        figure(f"closed_loop_g{gain}", channel.closed_loop_gain(term["ratio"], fit["gain_dc"]))
        figure(f"closed_loop_chain_g{gain}", term["outa_gain"])
        figure(f"output_match_g{gain}", term["match"])
        figure(f"hold_gain_g{gain}", term["hold"])
        figure(f"chain_gain_g{gain}", gains[gain])
        figure(f"chain_gain_direct_g{gain}", term["direct"])
        figure(f"gain_error_g{gain}_pct", channel.gain_error_pct(gains[gain], gain))
    figure("outa_closed_loop_res_ohm", loop["output_a"]["resistance"])
    figure("outb_res_mohm", loop["output_b"]["own"] / 1e6)
    figure("string_res_a_kohm", loop["output_a"]["string"] / 1e3)
    figure("string_res_b_kohm", loop["output_b"]["string"] / 1e3)
    figure("outb_tau_ns", loop["output_b"]["tau"] * 1e9)
    figure("transfer_tau_zero_ns", loop["transfer"]["tau_zero"] * 1e9)
    figure("transfer_tau_pole_ns", loop["transfer"]["tau_pole"] * 1e9)
    figure("transfer_match", loop["transfer"]["match"])

    # Settling and wake-up at gain 4
    fit = loop["loops"][4]
    dynamics = (chain[4]["ratio"], fit["gain_dc"], fit["pole_hz"], fit["second_pole_hz"],
                loop["transfer"]["tau_zero"], loop["transfer"]["tau_pole"])
    settling = channel.settling_us(*dynamics)
    figure("settling_us", settling)
    figure("wake_us", chain["startup_us"] + settling)

    # CDS noise at gain 4
    scale = chain[4]["attenuation"] * chain[4]["match"] * chain[4]["hold"]

    def model_chain(frequency):
        return scale * channel.response(frequency, *dynamics)

    noise = noise_run(runs, conditions, mid, interval, model_chain)
    figure("noise_col_v", noise["op"]["colp_v"])
    figure("noise_outb_v", noise["op"]["outba_v"])
    figure("noise_uv", noise["output"] / gains[4] * 1e6)
    figure("noise_column_uv", noise["column_output"] / gains[4] * 1e6)
    figure("noise_amplifier_uv", noise["amplifier_output"] / gains[4] * 1e6)
    figure("noise_output_uv", noise["output"] * 1e6)
    figure("noise_hold_only_uv", noise["hold_output"] / gains[4] * 1e6)

    # Mid-scale CDS output against a transistor read
    model_cds = gains[4] * mid["swing"]
    read = finish_read(runs, read)
    read_cds = read["hold_r"] - read["hold_s"]
    figure("read_col_swing_mv", (read["col_reset"] - read["col_signal"]) * 1e3)
    figure("read_fd_swing_mv", (read["fd_reset"] - read["fd_signal"]) * 1e3)
    figure("read_outb_swing_mv", (read["outb_reset"] - read["outb_signal"]) * 1e3)
    figure("read_cds_mv", read_cds * 1e3)
    figure("model_cds_mv", model_cds * 1e3)
    figure("cds_diff_pct_fs", measure.agreement_pct(model_cds, read_cds, FULL_SCALE[4]))

    # Nonlinearity
    # The floating diffusion swing of each light passes the follower's DC
    # curve and the chain gain. The figure is the largest deviation of that
    # CDS output from the least-squares line through the sweep points from
    # dark up to the last one within full scale, as a share of full scale.
    linearity = {}
    for gain, shares in ((1, GAIN1_LIGHTS), (4, GAIN4_LIGHTS)):
        points = [copy for copy in copies if copy["share"] in shares]
        charge = np.array([copy["electrons"] for copy in points])
        column = np.array([copy["swing"] for copy in points])
        reset = channel.follower_level(follower["gate"], follower["column"], [copy["fd_reset"] for copy in points])
        signal = channel.follower_level(follower["gate"], follower["column"], [copy["fd_signal"] for copy in points])
        output = gains[gain] * (reset - signal)
        inside = output <= FULL_SCALE[gain]
        last = np.nonzero(inside)[0][-1] + 1 if inside.any() else 0
        if last < 3:
            raise MeasureError(f"fewer than three light points lie within full scale at gain {gain}")
        linearity[gain] = {"electrons": charge.tolist(), "cds": output.tolist(), "points": int(last),
                           "inl_pct": measure.nonlinearity_pct(charge[:last], output[:last], FULL_SCALE[gain])}
        figure(f"inl_g{gain}_pct", linearity[gain]["inl_pct"])
        figure(f"inl_g{gain}_top_mv", output[last - 1] * 1e3)
        figure(f"inl_g{gain}_column_pct",
               measure.nonlinearity_pct(charge[:last], gains[gain] * column[:last], FULL_SCALE[gain]))
    figure("model_minutes", (time.monotonic() - started) / 60)

    # Data for the datasheet plots
    record = {
        "corner": corner, "folder": str(folder), "gains": gains, "chain": chain,
        "conversion_gain_uv_per_e": channel.conversion_gain_uv(mid["swing"], mid["electrons"]),
        "noise_uv": noise["output"] / gains[4] * 1e6, "mid": mid, "copies": copies, "linearity": linearity,
        "full_scale": FULL_SCALE, "follower": {"gate": follower["gate"].tolist(),
                                               "column": follower["column"].tolist()},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    runs = None
    try:
        runs = Runs(setting("SIGNOFF_DIR"), setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))
        main(runs)
    except MeasureError as error:
        print(f"model: FAILED: {error}", flush=True)
        if runs:
            runs.stop()
        sys.exit(1)
