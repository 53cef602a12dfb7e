#!/usr/bin/env python3
# Sequencer flow bench

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "read_sequencer" / "base"
OUT = WORK / "bench"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
KINDS = ("setup", "hold")
COUNTS = {
    "drc": "detailed-routing DRC violations",
    "antenna": "antenna violations",
    "unrouted": "unrouted nets",
    "open": "open nets",
}

NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK_LINE = re.compile(r"slack (\w+) (\w+) " + NUMBER)
COUNT_LINE = re.compile(r"count (\w+) (\d+)")


class BenchError(Exception):
    pass


def matched_lines(text, prefix, pattern):
    """Yield the groups of every line that starts with the prefix."""
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled {prefix} line: {line!r}")
        yield match.groups()


def collect(pairs, names, label, report):
    """Return {name: value} with each of the names exactly once."""
    found = {}
    for name, value in pairs:
        if name not in names:
            raise BenchError(f"unknown {label} {name!r}")
        if name in found:
            raise BenchError(f"{label} {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{report} lacks {', '.join(missing)}")
    return found


def parse_slack(text, corner):
    """Return {kind: slack in ns} from one corner's session."""
    pairs = []
    for name, kind, value in matched_lines(text, "slack", SLACK_LINE):
        if name != corner:
            raise BenchError(f"slack of corner {name} in the {corner} report")
        pairs.append((kind, float(value)))
    return collect(pairs, KINDS, f"{corner} slack", f"{corner} report")


def parse_counts(text):
    """Return {check: count} from the layout session."""
    pairs = [(name, int(value)) for name, value in matched_lines(text, "count", COUNT_LINE)]
    return collect(pairs, list(COUNTS), "count", "layout report")


def figures(slacks, counts):
    """Combine the corners and counts into the bench's three figures."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise BenchError(f"no slack for {', '.join(missing)}")
    return {
        "setup_slack_ns": min(slacks[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner]["hold"] for corner in CORNERS),
        "violations": sum(counts[name] for name in COUNTS),
    }


def run(command, log, env=None):
    """Run a command with its output in log, and return that output."""
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-30:]))
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def openroad(script, log, **variables):
    env = dict(os.environ)
    env.update({f"FLOW_{key.upper()}": str(value) for key, value in variables.items()})
    command = ["openroad", "-no_init", "-threads", "2", "-exit", str(FLOW / script)]
    return run(command, log, env)


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BenchError("FLOW_HOME is not set")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    rcx_rules = platform / "rcx_patterns.rules"
    libraries = {corner: platform / "lib" / name for corner, name in CORNERS.items()}
    for path in [rcx_rules, *libraries.values()]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # Build from scratch
    # The outer make's flags are dropped, so that the flow runs one job at a time.
    shutil.rmtree(WORK, ignore_errors=True)
    OUT.mkdir(parents=True)
    print("flow: read_sequencer from RTL through ORFS on ihp-sg13g2", flush=True)
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run(["make", "--no-print-directory", "flow"], OUT / "flow.log", env)
    odb = RESULTS / "6_final.odb"
    if not odb.is_file():
        raise BenchError(f"the flow left no {odb}")
    print(f"flow: finished after {time.monotonic() - start:.0f} s", flush=True)

    # Time each corner alone
    slacks = {}
    for corner, library in libraries.items():
        text = openroad("slack.tcl", OUT / f"slack_{corner}.log", corner=corner, odb=odb,
                        liberty=library, sdc=FLOW / "constraint.sdc",
                        rcx_rules=rcx_rules, out=OUT)
        slacks[corner] = parse_slack(text, corner)
        print(f"{corner} corner: setup slack {slacks[corner]['setup']:.3f} ns, "
              f"hold slack {slacks[corner]['hold']:.3f} ns", flush=True)

    # Check the layout
    text = openroad("violations.tcl", OUT / "violations.log", odb=odb,
                    liberty=libraries["slow"], rcx_rules=rcx_rules, out=OUT)
    counts = parse_counts(text)
    for name, label in COUNTS.items():
        print(f"{label}: {counts[name]}", flush=True)

    result = figures(slacks, counts)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"bench: {time.monotonic() - start:.0f} s in all", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow bench failed: {error}")
