# Channel model bench

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks
import channel
import measure
from measure import MeasureError
from runs import Runs, say, setting

FULL_SCALE = channel.FULL_SCALE

# Overdrive of the slew run, twice gain 4's full-scale step at INP
OVERDRIVE = 0.5

# Probe of the pixel: a light for this fall of FD from VCLAMP, over the
# read sequence's integration of 158 cycles of 50 ns. The pixel runs measure
# the integration itself; this only aims the probe's light.
PROBE_FALL = 0.3
PROBE_INTEGRATION = 158 * 50e-9

# Decks run at once
WIDTH = 3


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def mid_step(gain):
    """Output step of a mid-scale read at this gain."""
    return channel.MID_SHARE * FULL_SCALE[gain]


# Model
def offset(gain):
    """INP's offset halfway through the mid-scale step at this gain."""
    return -mid_step(gain) / gain / 2


def gain_jobs(gain, loop=True):
    """Runs of the chain gain's blocks at one gain, at mid-scale levels.

    The small-signal terms (clamp, loop gain, match) are taken halfway
    through the mid-scale step, where a slope equals the step's secant to
    second order; the string and the hold pair are run across the whole step.
    """
    jobs = [blocks.loop_job(f"loop_g{gain}", "loop", gain, offset(gain))] if loop else []
    return jobs + [blocks.loop_job(f"transfer_g{gain}", "transfer", gain, offset(gain)),
                   blocks.clamp_job(gain, offset(gain)),
                   blocks.string_job(gain, mid_step(gain))]


def gain_terms(gain, loop, transfer, clamp, string, hold, vdd):
    fit = blocks.loop_fit(blocks.loop_result(*loop, f"loop_g{gain}", vdd), f"loop_g{gain}")
    transfer = blocks.transfer_terms(blocks.loop_result(*transfer, f"transfer_g{gain}", vdd), fit["crossover_hz"])
    return {"loop": fit, **transfer, **blocks.clamp_terms(clamp[0], gain, vdd),
            **blocks.string_terms(string[0], gain, mid_step(gain)),
            **blocks.hold_terms(hold[0], gain, mid_step(gain))}


def noise_figures(noise, gains):
    """CDS noise at gain 4 in uV, referred to the column by gain 4's chain gain."""
    chain = gains[4]
    return {"noise_uv": channel.input_noise(noise["output"], chain) * 1e6,
            "noise_column_uv": channel.input_noise(noise["column_output"], chain) * 1e6,
            "noise_amplifier_uv": channel.input_noise(noise["amplifier_output"], chain) * 1e6,
            "noise_output_uv": noise["output"] * 1e6,
            "noise_hold_only_uv": channel.input_noise(noise["hold_output"], chain) * 1e6}


def pixel_model(pixel, light, curve, follower):
    """FD's charge and the follower, with the dark column's steps and the probe's shared capacitance."""
    dark_step = pixel["fd_reset"] - pixel["fd_signal"]
    blocks.within("fd_dark_step", dark_step, -0.02, 0.02, "FD moves by more than a dark read should")
    model = {"integration": pixel["integration"], "fd_reset": pixel["fd_reset"], "fd_dark_step": dark_step,
             "col_dark_swing": pixel["col_reset"] - pixel["col_signal"], "levels": curve["levels"],
             "capacitances": curve["c_fd"], "gate": follower["gate"], "column": follower["column"]}
    # The probe column resets as the dark one, so its FD falls from the same level
    blocks.within("probe_fd_reset", pixel["probe_fd_reset"] - pixel["fd_reset"], -1e-3, 1e-3,
                  "the probe column's FD resets elsewhere than the dark column's")
    model["c_share"] = channel.shared_capacitance(model, light, pixel["probe_fd_signal"])
    return model


def removed_terms(pixel, terms, light):
    """Model's mid-scale CDS output with each term set to its ideal value in turn."""
    term = terms[4]
    swing = channel.column_swing(pixel, light)
    product = {"attenuation": term["attenuation"], "ratio": term["ratio"], "loop": term["loop"]["gain_dc"],
               "match": term["match"], "hold": term["hold"]}
    ideal = {"attenuation": 1.0, "ratio": 0.25, "loop": math.inf, "match": 1.0, "hold": 1.0}
    outputs = {}
    for name in product:
        values = {**product, name: ideal[name]}
        outputs[name] = channel.chain_gain(values["attenuation"], values["ratio"], values["loop"], values["match"],
                                           values["hold"]) * swing
    gain = channel.chain_gain(*product.values())
    outputs["shared_capacitance"] = gain * channel.column_swing({**pixel, "c_share": 0.0}, light)
    outputs["dark_step"] = gain * channel.column_swing({**pixel, "fd_dark_step": 0.0, "col_dark_swing": 0.0}, light)
    flat = np.full_like(pixel["capacitances"], np.interp(pixel["fd_reset"], pixel["levels"], pixel["capacitances"]))
    outputs["capacitance_curve"] = gain * channel.column_swing({**pixel, "capacitances": flat}, light)
    unity = {**pixel, "column": pixel["gate"] - pixel["fd_reset"] + channel.follower_level(
        pixel["gate"], pixel["column"], pixel["fd_reset"])}
    outputs["follower"] = gain * channel.column_swing(unity, light)
    return outputs


def main(runs):
    started = time.monotonic()
    corner = setting("SIGNOFF_CORNER")
    folder = runs.folder
    vdd = float(setting("SIGNOFF_VDD"))
    temperature = float(setting("SIGNOFF_TEMP"))
    say(f"corner {corner}, VDD {vdd} V, {temperature} C, runs in {folder}")
    conditions = blocks.read_params()
    steps = blocks.bench_steps()

    # Bias level and FD's curve, which the pixel run needs
    first_loop, curve_run = runs.pool([blocks.loop_job("loop_g4", "loop", 4, offset(4)), blocks.fd_curve_job()],
                                      WIDTH)
    vbn = blocks.loop_result(*first_loop, "loop_g4", vdd)["op"]["vbn_v"]
    figure("vbn_v", vbn)
    curve = blocks.fd_curve_terms(curve_run[0])
    probe = channel.probe_light(curve["levels"], curve["c_fd"], blocks.VCLAMP, PROBE_FALL, PROBE_INTEGRATION)

    # The long runs: the pixel, and the transistor step and wake
    long = [runs.start(**blocks.pixel_job(runs, conditions, vbn, probe)),
            runs.start(**blocks.bench_job(runs, "step", blocks.STEP_BENCH)),
            runs.start(**blocks.bench_job(runs, "wake", blocks.WAKE_BENCH))]

    # Beside them, the chain gain's blocks and the follower
    jobs = gain_jobs(4, loop=False) + gain_jobs(1) + [blocks.loop_job("outb", "outb", 4, 0.0),
                                                       blocks.follower_job(conditions, vbn)]
    results = runs.pool(jobs, WIDTH - 1)
    outb = blocks.impedance(blocks.loop_result(*results[-2], "outb", vdd))
    follower = blocks.follower_terms(results[-1][1])
    holds = runs.pool([blocks.hold_job(gain, mid_step(gain), outb["resistance"]) for gain in (4, 1)], WIDTH - 1)
    terms = {4: gain_terms(4, first_loop, *results[0:3], holds[0], vdd),
             1: gain_terms(1, *results[3:7], holds[1], vdd)}
    pixel = blocks.pixel_terms(*runs.finish(long[0]), vdd)

    # Chain gains
    gains = {}
    for gain in (4, 1):
        term = terms[gain]
        fit = term["loop"]
        gains[gain] = channel.chain_gain(term["attenuation"], term["ratio"], fit["gain_dc"], term["match"],
                                         term["hold"])
        # Operating point of the gain runs, halfway through the mid-scale step
        figure(f"loop_outa_g{gain}_v", fit["op"]["outa_v"])
        figure(f"loop_outb_g{gain}_v", fit["op"]["outb_v"])
        figure(f"c_clamp_g{gain}_ff", term["c_clamp"] * 1e15)
        figure(f"c_input_g{gain}_ff", term["c_input"] * 1e15)
        figure(f"clamp_attenuation_g{gain}", term["attenuation"])
        figure(f"string_ratio_g{gain}", term["ratio"])
        figure(f"loop_gain_g{gain}_db", 20 * math.log10(fit["gain_dc"]))
        figure(f"open_loop_gain_g{gain}_db", 20 * math.log10(fit["gain_dc"] / term["ratio"]))
        figure(f"loop_pole_g{gain}_hz", fit["pole_hz"])
        figure(f"crossover_g{gain}_mhz", fit["crossover_hz"] / 1e6)
        figure(f"second_pole_g{gain}_mhz", fit["second_pole_hz"] / 1e6)
        figure(f"phase_margin_g{gain}_deg", fit["margin_deg"])
        figure(f"closed_loop_g{gain}", channel.closed_loop_gain(term["ratio"], fit["gain_dc"]))
        figure(f"output_match_g{gain}", term["match"])
        figure(f"transfer_magnitude_g{gain}_pct", term["magnitude_pct"])
        figure(f"transfer_phase_g{gain}_deg", term["phase_deg"])
        figure(f"hold_gain_g{gain}", term["hold"])
        figure(f"chain_gain_g{gain}", gains[gain])
        figure(f"gain_error_g{gain}_pct", channel.gain_error_pct(gains[gain], gain))
    figure("outb_rest_v", outb["op"]["outb_v"])
    figure("outb_res_kohm", outb["resistance"] / 1e3)
    figure("outb_tau_ns", outb["tau"] * 1e9)

    # Pixel from FD's charge and the follower
    model = pixel_model(pixel, probe, curve, follower)
    edges = pixel["edges"]
    interval = channel.cds_interval(edges)
    figure("integration_us", model["integration"] * 1e6)
    figure("cds_interval_us", interval * 1e6)
    figure("fd_reset_v", model["fd_reset"])
    figure("fd_dark_step_mv", model["fd_dark_step"] * 1e3)
    figure("col_reset_v", pixel["col_reset"])
    figure("col_dark_swing_mv", model["col_dark_swing"] * 1e3)
    figure("c_fd_reset_ff", float(np.interp(model["fd_reset"], curve["levels"], curve["c_fd"])) * 1e15)
    figure("c_share_ff", model["c_share"] * 1e15)
    figure("probe_light_na", probe * 1e9)
    figure("probe_fd_swing_mv", (pixel["probe_fd_reset"] - pixel["probe_fd_signal"]) * 1e3)

    # Mid-scale light at this corner, for half of gain 4's full scale
    light = channel.mid_scale_light(model, gains[4])
    mid_swing = channel.column_swing(model, light)
    mid_electrons = channel.electrons(light, model["integration"])
    fd_signal = channel.fd_signal_level(model, light)
    col_signal = float(channel.follower_level(follower["gate"], follower["column"], fd_signal))
    conversion_gain = channel.conversion_gain_uv(mid_swing, mid_electrons)
    figure("mid_light_na", light * 1e9)
    figure("mid_light_share_of_probe", light / probe)
    figure("mid_electrons", mid_electrons)
    figure("pixel_swing_mv", mid_swing * 1e3)
    figure("fd_swing_mv", (model["fd_reset"] - fd_signal) * 1e3)
    figure("conversion_gain_uv_per_e", conversion_gain)
    follower_gain = channel.follower_gain(follower["gate"], follower["column"], 0.5 * (model["fd_reset"] + fd_signal))
    blocks.within("follower_gain", follower_gain, 0.5, 1.0, "the source follower is not in saturation")
    figure("follower_gain", follower_gain)

    # Transistor read at that light, with the noise and static runs beside it
    read = runs.start(**blocks.read_job(conditions, pixel, light))
    final = {"step": -terms[4]["attenuation"] * steps["step"], "wake": -terms[4]["attenuation"] * steps["wake"]}
    jobs = [blocks.noise_job(conditions, fd_signal, col_signal), blocks.capacitance_job(model["fd_reset"])]
    jobs += [blocks.static_job(gain, FULL_SCALE[gain]) for gain in (4, 1)]
    jobs += [blocks.loop_job("loop_step", "loop", 4, final["step"]), blocks.loop_job("loop_wake", "loop", 4, final["wake"]),
             blocks.slew_job(OVERDRIVE), blocks.startup_job()]
    results = runs.pool(jobs, WIDTH - 1)
    noise_result = results[0]
    capacitance = blocks.capacitance_terms(results[1][0])
    statics = {gain: blocks.static_terms(result[1], gain, vdd) for gain, result in zip((4, 1), results[2:4])}
    loops = {name: blocks.loop_fit(blocks.loop_result(*result, name, vdd), name)
             for name, result in (("step", results[4]), ("wake", results[5]))}
    slew = blocks.slew_terms(results[6][0])
    startup = blocks.startup_terms(*results[7], vdd)
    step_run = blocks.step_terms(runs.finish(long[1])[0])
    wake_run = blocks.wake_terms(runs.finish(long[2])[0])

    # Settling and wake-up at gain 4 against the transistor runs
    figure("slew_outb_rest_v", slew["outb_v"])
    figure("peak_current_ua", slew["peak_current"] * 1e6)
    figure("hold_load_pf", slew["load"] * 1e12)
    figure("slew_rate_v_per_us", slew["slew_rate"] / 1e6)
    figure("startup_vbn_v", startup["vbn_v"])
    figure("bias_start_us", startup["start_us"])
    figure("bias_settled_us", startup["settled_us"])
    ratio = terms[4]["ratio"]
    step_loop = (ratio, loops["step"]["gain_dc"], loops["step"]["pole_hz"], loops["step"]["second_pole_hz"],
                 steps["column_tau"])
    wake_loop = (ratio, loops["wake"]["gain_dc"], loops["wake"]["pole_hz"], loops["wake"]["second_pole_hz"], 0.0)
    settling = channel.settling_us(step_loop, gains[4] * steps["step"], slew["slew_rate"], steps["edge"])
    wake = channel.wake_us(startup["start_us"], wake_loop, gains[4] * steps["wake"], slew["slew_rate"])
    figure("step_linear_slope_v_per_us", channel.peak_slope(step_loop, gains[4] * steps["step"], steps["edge"]) / 1e6)
    figure("wake_linear_slope_v_per_us", channel.peak_slope(wake_loop, gains[4] * steps["wake"]) / 1e6)
    figure("settling_us", settling)
    figure("step_run_us", step_run["settle_us"])
    figure("settling_diff_pct", 100 * abs(settling / step_run["settle_us"] - 1))
    figure("wake_us", wake)
    figure("wake_run_us", wake_run["time_us"])
    figure("wake_diff_pct", 100 * abs(wake / wake_run["time_us"] - 1))

    # CDS noise at gain 4
    term = terms[4]
    noise_loop = (ratio, term["loop"]["gain_dc"], term["loop"]["pole_hz"], term["loop"]["second_pole_hz"], 0.0)

    def model_chain(frequency):
        return channel.chain_response(frequency, term["attenuation"], term["match"], term["hold"], noise_loop)

    noise = blocks.noise_terms(*noise_result, vdd, interval, model_chain)
    figure("noise_col_v", noise["op"]["colp_v"])
    figure("noise_outb_v", noise["op"]["outba_v"])
    noises = noise_figures(noise, gains)
    for name, value in noises.items():
        figure(name, value)

    # Reset noise that CDS leaves
    # FD and the photodiode side come from an AC run at FD's reset level, as
    # in the noise bench.
    figure("c_fd_ff", capacitance["c_fd"] * 1e15)
    figure("c_photo_ff", capacitance["c_photo"] * 1e15)
    reset_fd = math.sqrt(channel.reset_noise_variance(capacitance["c_photo"], capacitance["c_fd"], temperature))
    reset_uv = 1e6 * reset_fd * follower_gain
    figure("reset_noise_col_uv", reset_uv)
    figure("reset_noise_e", reset_uv / conversion_gain)

    # Channel transfer from the static runs
    transfers = {}
    for gain in (4, 1):
        step, output = channel.static_transfer(statics[gain]["inp"], statics[gain]["outb"], terms[gain]["attenuation"],
                                               terms[gain]["hold"])
        transfers[gain] = {"step": step, "output": output}
        inside = (step >= 0) & (step <= FULL_SCALE[gain] / gain)
        figure(f"static_gain_g{gain}", float(np.polyfit(step[inside], output[inside], 1)[0]))
        figure(f"static_outb_low_g{gain}_v", float(np.min(statics[gain]["outb"])))

    # Nonlinearity
    # Each light's column swing, from FD's charge and the follower, passes
    # the channel's static transfer. The figures take the sweep from
    # dark to the full-scale light, against a least-squares line or the line
    # through its end points, as a share of full scale.
    linearity = {}
    for gain in (4, 1):
        lights = channel.sweep_lights(model, gain, gains[gain])
        top = lights[-1]
        charge = np.array([channel.electrons(each, model["integration"]) for each in lights])
        swing = np.array([channel.column_swing(model, each) for each in lights])
        output = channel.cds_output(transfers[gain]["step"], transfers[gain]["output"], swing)
        full = FULL_SCALE[gain]
        line = {
            "light": lights, "electrons": charge.tolist(), "swing": swing.tolist(), "cds": output.tolist(),
            "inl_pct": measure.nonlinearity_pct(charge, output, full),
            "inl_endpoint_pct": measure.endpoint_nonlinearity_pct(charge, output, full),
            "inl_channel_pct": measure.nonlinearity_pct(swing, output, full),
            "inl_pixel_pct": measure.nonlinearity_pct(charge, swing, full / gain),
        }
        linearity[gain] = line
        figure(f"full_scale_light_g{gain}_na", top * 1e9)
        figure(f"inl_g{gain}_pct", line["inl_pct"])
        figure(f"inl_endpoint_g{gain}_pct", line["inl_endpoint_pct"])
        figure(f"inl_channel_g{gain}_pct", line["inl_channel_pct"])
        figure(f"inl_pixel_g{gain}_pct", line["inl_pixel_pct"])
        figure(f"inl_g{gain}_points", len(lights))
        figure(f"inl_g{gain}_top_mv", output[-1] * 1e3)
    figure("dark_g4_mv", linearity[4]["cds"][0] * 1e3)

    # Mid-scale CDS output against the transistor read
    model_cds = channel.model_cds(model, gains[4], light)
    read = blocks.read_terms(runs.finish(read)[0])
    read_cds = read["hold_r"] - read["hold_s"]
    read_swing = read["col_reset"] - read["col_signal"]
    figure("read_col_swing_mv", read_swing * 1e3)
    figure("read_fd_swing_mv", (read["fd_reset"] - read["fd_signal"]) * 1e3)
    figure("read_outb_swing_mv", (read["outb_reset"] - read["outb_signal"]) * 1e3)
    figure("read_cds_mv", read_cds * 1e3)
    figure("model_cds_mv", model_cds * 1e3)
    figure("pixel_swing_diff_pct", 100 * abs(mid_swing / read_swing - 1))
    figure("chain_gain_diff_pct", 100 * abs(gains[4] / (read_cds / read_swing) - 1))
    figure("cds_diff_pct_fs", measure.agreement_pct(model_cds, read_cds, FULL_SCALE[4]))
    for name, output in removed_terms(model, terms, light).items():
        figure(f"cds_diff_without_{name}_pct_fs", measure.agreement_pct(output, read_cds, FULL_SCALE[4]))
    figure("model_minutes", (time.monotonic() - started) / 60)

    # Data for the datasheet plots
    record = {
        "corner": corner, "folder": str(folder), "gains": gains,
        "terms": {gain: {key: value for key, value in term.items() if key != "loop"} for gain, term in terms.items()},
        "conversion_gain_uv_per_e": conversion_gain, "noise_uv": noises["noise_uv"],
        "reset_noise_uv": reset_uv, "linearity": linearity, "full_scale": FULL_SCALE,
        "transfer": {gain: {"step": curve["step"].tolist(), "output": curve["output"].tolist()}
                     for gain, curve in transfers.items()},
        "follower": {"gate": follower["gate"].tolist(), "column": follower["column"].tolist()},
        "dynamics": {"settling_us": settling, "step_run_us": step_run["settle_us"], "wake_us": wake,
                     "wake_run_us": wake_run["time_us"]},
        "agreement": {"model_cds": model_cds, "read_cds": read_cds, "light": light},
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
