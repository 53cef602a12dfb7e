# Channel model bench

import json
import math
import os
import re
import shutil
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
SEQUENCER = ROOT / "build" / "read_sequencer.vvp"

# Full scale of the CDS output at each gain and the clamp level, from the
# specification
FULL_SCALE = {1: 0.5, 4: 1.0}
VCLAMP = 1.8

# Mid-scale light as a share of the read bench's light, which gives full
# scale at gain 4
MID_LIGHT = 0.5

# Probe lights as shares of the mid-scale light, the last near gain 1's full
# scale, then the sweep from dark to each gain's full-scale light
PROBE_SHARES = (0.0, 1.0, 4.0)
LIGHT_STEPS = 10

# Decks run at once beside the transistor read
WIDTH = 2

# Column ramps of the ramp run, cycle 0 at 0.1 us
# Each leg holds COL at its reset level until RAMP_JUMP, jumps to its first
# level and ramps from RAMP_START. A lead of RAMP_LEAD at either end of the
# ramp lets the output's lag behind the ramp settle outside the covered steps.
RAMP_COVER = (-0.02, 1.1)
RAMP_REST = 3.55e-6
RAMP_JUMP = 3.6e-6
RAMP_START = 4.6e-6
RAMP_TIME = 9e-6
RAMP_LEAD = 1e-6
RAMP_DWELL = 1e-6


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

    def sequencer_files(self):
        """Wrapper and design of the co-simulated sequencer, for the run folder."""
        if not SEQUENCER.is_file():
            raise MeasureError(f"{SEQUENCER} is missing, build it with make")
        # Name the design relative to the run folder
        # ngspice lowercases d_cosim's sim_args, so an absolute path with a capital letter fails.
        wrapper = COSIM.read_text()
        design = f'sim_args=["$ROOT/build/{SEQUENCER.name}"]'
        if wrapper.count(design) != 1:
            raise MeasureError(f"{COSIM} has no single {design}")
        wrapper = wrapper.replace(design, f'sim_args=["{SEQUENCER.name}"]')
        return {COSIM.name: self.fill(wrapper), SEQUENCER.name: SEQUENCER}

    def start(self, name, deck, params=None, control=None, files=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* Inputs of the {name} run"]
        for key, value in (params or {}).items():
            lines.append(f".param {key} = {value:.9g}")
        for key, value in (control or {}).items():
            lines.append(f".csparam {key} = {value:.9g}")
        (folder / "inputs.inc").write_text("\n".join(lines) + "\n")
        # Copy the files given as paths, write the others
        for file_name, content in (files or {}).items():
            if isinstance(content, Path):
                shutil.copyfile(content, folder / file_name)
            else:
                (folder / file_name).write_text(content)
        (folder / "deck.sp").write_text(self.fill((DECKS / deck).read_text()))
        say(f"{name} run in {folder}")
        # Keep stderr apart, because its lines can land inside printed values
        log = open(folder / "ngspice.log", "w")
        errors = open(folder / "ngspice.err", "w")
        # Give ngspice ROOT for the fixtures' own includes, which the filled deck does not reach
        environment = {**os.environ, "ROOT": str(ROOT)}
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=errors,
                                   env=environment)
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

    def pool(self, jobs, width):
        """Results of the jobs in their order, with at most width running at once."""
        results = [None] * len(jobs)
        waiting = list(enumerate(jobs))
        active = {}
        while waiting or active:
            while waiting and len(active) < width:
                index, job = waiting.pop(0)
                active[index] = self.start(**job)
            ended = [index for index, handle in active.items() if handle["process"].poll() is not None]
            if not ended:
                time.sleep(0.2)
            for index in ended:
                results[index] = self.finish(active.pop(index))
        return results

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
        "fixture_pixel.inc": runs.fill(fixture),
        **runs.sequencer_files(),
    })
    edges = measure.require(values, ["tshr", "tshs", "ttx_reset", "ttx_transfer", "tclamp", "trst"], "pixel run")
    if not edges["ttx_reset"] < edges["trst"] < edges["tclamp"] < edges["tshr"] < edges["ttx_transfer"] < edges["tshs"]:
        raise MeasureError("pixel run: read edges are out of order")
    levels = measure.require(values, ["col_reset", "col_signal", "fd_reset", "fd_signal"], "pixel run")
    integration = edges["ttx_transfer"] - edges["ttx_reset"]
    mid = pixel_copy(light, integration, levels)
    return {"edges": edges, "integration": integration, "mid": mid, "controls": folder / "controls.txt"}


def pixel_copy(light, integration, levels):
    copy = {"light": light, "electrons": channel.electrons(light, integration)}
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


def replay_lines(pixel, vbn):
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
    return lines


def lights_job(name, conditions, replay, edges, lights):
    lines = list(replay)
    samples = []
    for index, light in enumerate(lights):
        lines += [f"xlight{index} VDD 0 VCLAMP VBN EN ENB SEL RST TX CLAMP CLAMPB COL{index} PHOTO{index} pixel_column",
                  f"ccol{index} COL{index} 0 2p",
                  f"xpd{index} PHOTO{index} 0 photodiode cpd={{cpd}}",
                  f"iph{index} PHOTO{index} 0 pwl(0 0 {{tsupply}} 0 {{tsupply+0.5u}} {light:.9g})"]
        for quantity, node in (("col", f"COL{index}"), ("fd", f"xlight{index}.xpix.FD")):
            samples.append(f"meas tran {quantity}_r_{index} find v({node}) at={edges['tshr']:.9g}")
            samples.append(f"meas tran {quantity}_s_{index} find v({node}) at={edges['tshs']:.9g}")
    return {"name": name, "deck": "lights.sp", "params": conditions,
            "files": {"replay.inc": "\n".join(lines) + "\n", "samples.inc": "\n".join(samples) + "\n"}}


def light_copies(values, lights, integration, vdd, source):
    copies = []
    for index, light in enumerate(lights):
        level = measure.require(values, [f"col_r_{index}", f"col_s_{index}", f"fd_r_{index}", f"fd_s_{index}"],
                                source)
        levels = {"col_reset": level[f"col_r_{index}"], "col_signal": level[f"col_s_{index}"],
                  "fd_reset": level[f"fd_r_{index}"], "fd_signal": level[f"fd_s_{index}"]}
        copies.append(pixel_copy(light, integration, levels))
        check_pixel(copies[-1], vdd)
    return copies


def light_sweep(full_scale_light, steps=LIGHT_STEPS):
    """Evenly spaced lights from dark to the full-scale light."""
    if not full_scale_light > 0 or steps < 2:
        raise MeasureError("a light sweep needs a positive full-scale light and two or more steps")
    return [full_scale_light * index / steps for index in range(steps + 1)]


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


def chain_job(mid):
    # Step gain 1 by twice the mid-scale swing, its own mid-scale
    control = {"vreset_g4": mid["col_reset"], "dcol_g4": mid["swing"],
               "vreset_g1": mid["col_reset"], "dcol_g1": 2 * mid["swing"]}
    params = {"vreset": mid["col_reset"], "dcol": mid["swing"], "g4": 1}
    return {"name": "chain", "deck": "chain.sp", "params": params, "control": control}


def chain_terms(values, folder, vdd):
    op = measure.require(values, ["vdd_v", "vbn_v"], "chain run")
    within("vbn_v", op["vbn_v"], 0.3, vdd - 0.5, "the amplifier bias is off")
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
                within(f"{tag}_{node}_{sample}", level[f"{tag}_{node}_{sample}"], 0.3, vdd - 0.3,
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


def ramp_corners(leg, low, high):
    """Times and column steps of one leg's source, and the time SHS opens.

    The falling leg takes COL from above the covered steps to below them and
    stays there. The rising leg returns, then goes back to the reset level,
    so that the two SHS openings give the pedestal at both ends.
    """
    rate = (high - low) / (RAMP_TIME - 2 * RAMP_LEAD)
    lead = rate * RAMP_LEAD
    first, last = {"fall": (low - lead, high + lead), "rise": (high + lead, low - lead)}[leg]
    end = RAMP_START + RAMP_TIME
    corners = [(0.0, 0.0), (RAMP_JUMP, 0.0), (RAMP_JUMP + 20e-9, first), (RAMP_START, first), (end, last)]
    if leg == "rise":
        corners.append((end + 20e-9, 0.0))
    return corners, end + RAMP_DWELL


def ramp_cover(gain):
    return tuple(share * FULL_SCALE[gain] / gain for share in RAMP_COVER)


def ramp_job(gain, leg, vreset):
    corners, opening = ramp_corners(leg, *ramp_cover(gain))
    source = " ".join(f"{moment:.9g} {vreset - step:.9g}" for moment, step in corners)
    return {"name": f"ramp_g{gain}_{leg}", "deck": "ramp.sp",
            "params": {"vreset": vreset, "g4": int(gain == 4), "shs_fall": opening},
            "control": {"tstart": RAMP_REST, "ttrack": opening - 20e-9, "theld": opening + 80e-9,
                        "tstop": opening + 100e-9},
            "files": {"ramp.inc": f"alter @vcol[pwl] = [ {source} ]\n"}}


def ramp_curve(gain, results, vdd):
    """CDS output against the column step, from the two legs at one gain."""
    legs = {}
    pedestals = []
    rest = []
    for leg, (values, folder) in results.items():
        source = f"ramp run g{gain} {leg}"
        level = measure.require(values, ["vbn_v", "inp_r", "outb_r", "col_r", "cds_start", "cds_track",
                                         "cds_held", "col_end"], source)
        within(f"{source} vbn_v", level["vbn_v"], 0.3, vdd - 0.5, "the amplifier bias is off")
        within(f"{source} inp_r", level["inp_r"] - VCLAMP, -0.1, 0.1, "INP is not clamped near VCLAMP")
        within(f"{source} outb_r", level["outb_r"] - VCLAMP, -0.2, 0.2, "the amplifier is not at its rest level")
        table = measure.read_table(folder / "ramp.txt")
        legs[leg] = measure.ramp_leg(table["time"], table["col"], table["cds"], RAMP_START,
                                     RAMP_START + RAMP_TIME, level["col_r"])
        pedestals.append((level["cds_track"], level["cds_held"] - level["cds_track"]))
        rest.append(level["cds_start"])
    step, tracked, lag = measure.ramp_transfer(legs["fall"], legs["rise"], *ramp_cover(gain))

    # Anchor the curve at the output held before the ramp
    # Leakage moves the output slowly while SHS stays closed, and the legs
    # reach each step at times whose mean is several microseconds after SHR.
    offset = float(np.mean(rest) - np.interp(0.0, step, tracked))
    output = channel.held_output(tracked + offset, pedestals)
    within(f"ramp lag at gain {gain}", float(np.max(np.abs(lag))), 0, 0.05 * FULL_SCALE[gain],
           "the ramp is too fast for the output to follow")
    within(f"ramp offset at gain {gain}", abs(offset), 0, 0.005 * FULL_SCALE[gain],
           "the output drifts while SHS is closed")
    inside = (step >= 0) & (step <= FULL_SCALE[gain] / gain)
    slope = np.gradient(output, step)[inside]
    within(f"ramp slope at gain {gain}", float(np.min(slope)), 0.5 * gain, 1.1 * gain,
           "the amplifier does not follow the column over full scale")
    within(f"ramp slope at gain {gain}", float(np.max(slope)), 0.5 * gain, 1.1 * gain,
           "the amplifier does not follow the column over full scale")
    return {"step": step, "output": output, "lag": float(np.max(np.abs(lag))), "offset": offset,
            "gain": float(np.polyfit(step[inside], output[inside], 1)[0])}


def noise_job(conditions, mid):
    params = {"cpd": conditions["cpd"], "fd_signal": mid["fd_signal"], "col_signal": mid["col_signal"]}
    return {"name": "noise", "deck": "noise.sp", "params": params}


def noise_terms(values, folder, vdd, interval, model_chain):
    op = measure.require(values, ["colp_v", "vbnp_v", "outba_v", "inpa_v", "vclamp_v"], "noise run")
    within("outba_v", op["outba_v"] - op["vclamp_v"], -0.2, 0.2, "the amplifier is not biased as in a read")
    within("colp_v", op["colp_v"], 0.3, vdd - 0.3, "the column is not biased")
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
                      files=runs.sequencer_files())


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

    # Pixel at the read's timing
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

    # Chain gains, probe lights and the first ramp
    replay = replay_lines(pixel, vbn)
    probe = [share * mid["light"] for share in PROBE_SHARES]
    legs = [(gain, leg) for gain in (4, 1) for leg in ("fall", "rise")]
    ramps = {}
    chained, probe_run, ramps[legs[0]] = runs.pool(
        [chain_job(mid), lights_job("lights_probe", conditions, replay, edges, probe),
         ramp_job(*legs[0], mid["col_reset"])], WIDTH)
    chain = chain_terms(*chained, runs.vdd)
    probed = light_copies(probe_run[0], probe, pixel["integration"], runs.vdd, "lights run of the probe")
    replayed = probed[PROBE_SHARES.index(1.0)]
    figure("replay_swing_mv", replayed["swing"] * 1e3)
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

    # Light sweeps to each gain's full scale, the noise run and the other ramps
    sweeps = {}
    for gain in (4, 1):
        top = channel.full_scale_light(probe, [copy["swing"] for copy in probed], gains[gain], FULL_SCALE[gain])
        sweeps[gain] = light_sweep(top)
        figure(f"full_scale_light_g{gain}_na", top * 1e9)
    jobs = [lights_job(f"lights_g{gain}", conditions, replay, edges, sweeps[gain]) for gain in (4, 1)]
    jobs += [noise_job(conditions, mid)] + [ramp_job(*leg, mid["col_reset"]) for leg in legs[1:]]
    results = runs.pool(jobs, WIDTH)
    copies = {gain: light_copies(values, sweeps[gain], pixel["integration"], runs.vdd, f"lights run at gain {gain}")
              for gain, (values, _) in zip((4, 1), results[:2])}
    noise_result = results[2]
    ramps.update(zip(legs[1:], results[3:]))

    # Follower transfer
    follower = follower_run(runs, conditions, vbn, copies[4] + copies[1] + [mid])
    midpoint = 0.5 * (mid["fd_reset"] + mid["fd_signal"])
    follower_gain = channel.follower_gain(follower["gate"], follower["column"], midpoint)
    within("follower_gain", follower_gain, 0.5, 1.0, "the source follower is not in saturation")
    figure("follower_gain", follower_gain)
    mid["follower_swing"] = float(channel.follower_level(follower["gate"], follower["column"], mid["fd_reset"])
                                  - channel.follower_level(follower["gate"], follower["column"], mid["fd_signal"]))
    figure("follower_swing_mv", mid["follower_swing"] * 1e3)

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

    noise = noise_terms(*noise_result, runs.vdd, interval, model_chain)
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

    # Reset noise that CDS leaves
    # FD and the photodiode side come from an AC run at FD's reset level, and
    # the charge over FD's swing gives their sum in the transient as a check.
    c_total = channel.total_capacitance(mid["electrons"], mid["fd_swing"])
    capacitance, _ = runs.run("capacitance", "capacitance.sp", params={"fd_dark": mid["fd_reset"]})
    capacitance = measure.require(capacitance, ["c_fd_ff", "c_photo_ff"], "capacitance run")
    c_fd, c_photo = capacitance["c_fd_ff"] * 1e-15, capacitance["c_photo_ff"] * 1e-15
    reset_fd = math.sqrt(channel.reset_noise_variance(c_photo, c_fd, float(setting("SIGNOFF_TEMP"))))
    reset_uv = 1e6 * reset_fd * follower_gain
    figure("c_total_ff", c_total * 1e15)
    figure("c_fd_ff", c_fd * 1e15)
    figure("c_photo_ff", c_photo * 1e15)
    figure("reset_noise_col_uv", reset_uv)
    figure("reset_noise_e", reset_uv / channel.conversion_gain_uv(mid["swing"], mid["electrons"]))

    # Channel transfer from the ramps
    transfers = {}
    for gain in (4, 1):
        transfers[gain] = ramp_curve(gain, {leg: ramps[(gain, leg)] for leg in ("fall", "rise")}, runs.vdd)
        figure(f"ramp_gain_g{gain}", transfers[gain]["gain"])
        figure(f"ramp_lag_g{gain}_mv", transfers[gain]["lag"] * 1e3)
        figure(f"ramp_offset_g{gain}_mv", transfers[gain]["offset"] * 1e3)

    # Nonlinearity
    # Each light's column step passes the channel's transfer from the ramps.
    # The figures take the sweep from dark to the full-scale light, against a
    # least-squares line or the line through its end points, as a share of
    # full scale.
    linearity = {}
    for gain in (4, 1):
        sweep = copies[gain]
        charge = np.array([copy["electrons"] for copy in sweep])
        swing = np.array([copy["swing"] for copy in sweep])
        output = channel.cds_output(transfers[gain]["step"], transfers[gain]["output"], swing)
        full = FULL_SCALE[gain]
        line = {
            "light": [copy["light"] for copy in sweep], "electrons": charge.tolist(), "swing": swing.tolist(),
            "cds": output.tolist(),
            "inl_pct": measure.nonlinearity_pct(charge, output, full),
            "inl_endpoint_pct": measure.endpoint_nonlinearity_pct(charge, output, full),
            "inl_channel_pct": measure.nonlinearity_pct(swing, output, full),
            "inl_pixel_pct": measure.nonlinearity_pct(charge, swing, full / gain),
        }
        linearity[gain] = line
        figure(f"inl_g{gain}_pct", line["inl_pct"])
        figure(f"inl_endpoint_g{gain}_pct", line["inl_endpoint_pct"])
        figure(f"inl_channel_g{gain}_pct", line["inl_channel_pct"])
        figure(f"inl_pixel_g{gain}_pct", line["inl_pixel_pct"])
        figure(f"inl_g{gain}_points", len(sweep))
        figure(f"inl_g{gain}_top_mv", output[-1] * 1e3)
    figure("dark_g4_mv", linearity[4]["cds"][0] * 1e3)
    figure("model_minutes", (time.monotonic() - started) / 60)

    # Data for the datasheet plots
    record = {
        "corner": corner, "folder": str(folder), "gains": gains, "chain": chain,
        "conversion_gain_uv_per_e": channel.conversion_gain_uv(mid["swing"], mid["electrons"]),
        "noise_uv": noise["output"] / gains[4] * 1e6, "reset_noise_uv": reset_uv, "mid": mid,
        "linearity": linearity, "full_scale": FULL_SCALE,
        "transfer": {gain: {"step": curve["step"].tolist(), "output": curve["output"].tolist()}
                     for gain, curve in transfers.items()},
        "follower": {"gate": follower["gate"].tolist(), "column": follower["column"].tolist()},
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
