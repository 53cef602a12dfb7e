# Model deck runs

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
COSIM = ROOT / "spice" / "read_sequencer_cosim.spice"
SEQUENCER = ROOT / "build" / "read_sequencer.vvp"


def say(text):
    print(f"model: {text}", flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$", text, re.IGNORECASE)
    if not match:
        raise MeasureError(f"unreadable number {text}")
    # Refuse letters that are no scale here, such as ngspice's atto and mil
    suffix = ((match.group(2) or "") + match.group(3)).lower()
    if (match.group(3) and not match.group(2)) or suffix.startswith("mil"):
        raise MeasureError(f"unknown scale in {text}")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def deck_params(path, names):
    """A deck's .param values, for the names given."""
    params = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = spice_number(match.group(2))
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"{Path(path).name} has no .param {', '.join(missing)}")
    return params


def element_value(path, name):
    """Value of one two-terminal element of a fixture, such as rcol or ccol."""
    found = [line.split() for line in Path(path).read_text().splitlines()
             if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1 or len(found[0]) < 4:
        raise MeasureError(f"{Path(path).name} has no single element {name}")
    return spice_number(found[0][3])


class Runs:
    """Run folders of the model's decks, with the paths of the sign-off filled in."""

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

    def bench_deck(self, bench):
        """A project bench as a model deck, with the sign-off's header and netlist."""
        lines = Path(bench).read_text().splitlines(keepends=True)
        return "".join(lines[:1] + [".include $SIGNOFF_HEADER\n", ".include $SIGNOFF_NETLIST\n"] + lines[1:])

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
        text = deck if "\n" in deck else (DECKS / deck).read_text()
        (folder / "deck.sp").write_text(self.fill(text))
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
