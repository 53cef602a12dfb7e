#!/usr/bin/env python3
# Model mutation runs

import os
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "cases" / "model_mutations"
SCRATCH = ROOT / "build" / "model_mutations"
SNAPSHOT = SCRATCH / "snapshot"
TREE = SCRATCH / "tree"
RECORD = ROOT / "doc" / "model_mutations.txt"

# Folders that the model tests read
COPIED = ["model", "tests", "benches"]

# Model tests, without the simulations
TESTS = ["tests/test_model_channel.py", "tests/test_model_measure.py", "tests/test_model_runs.py",
         "tests/test_model_blocks.py", "tests/test_model_command.py"]
PYTEST = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"]
MARK = "Deliberate test bug"
MISS = "If missed:"


def say(text=""):
    print(text, flush=True)


def tree_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *COPIED], cwd=ROOT, capture_output=True,
                             text=True)
    name = commit.stdout.strip() or "unknown"
    return name + (" with uncommitted changes in model, tests or benches" if changed.stdout.strip() else "")


def description(patch):
    """The patch's account of its change, and of why a test could miss it, from its header."""
    header = patch.read_text().split("\n\n", 1)[0].splitlines()
    if not header or not header[0].startswith(MARK):
        raise SystemExit(f"{patch.name} does not begin with '{MARK}'")
    what = [line for line in header[1:] if not line.startswith(MISS)]
    why = [line[len(MISS):].strip() for line in header[1:] if line.startswith(MISS)]
    return " ".join(what), " ".join(why)


def take_snapshot():
    """Copy the tree once, so that edits made during the run do not reach it."""
    if SCRATCH.exists():
        shutil.rmtree(SCRATCH)
    ignored = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    for folder in COPIED:
        shutil.copytree(ROOT / folder, SNAPSHOT / folder, ignore=ignored)


def fresh_copy():
    if TREE.exists():
        shutil.rmtree(TREE)
    shutil.copytree(SNAPSHOT, TREE)


def run_tests():
    environment = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
    try:
        result = subprocess.run(PYTEST + TESTS, cwd=TREE, capture_output=True, text=True, timeout=600,
                                env=environment)
    except subprocess.TimeoutExpired:
        # Report a hung run as a pytest that did not run
        result = subprocess.CompletedProcess(PYTEST, -1, "", "pytest ran for over 600 s")
    failed = [line.split()[1] for line in result.stdout.splitlines() if line.startswith(("FAILED ", "ERROR "))]
    return result, failed


def main():
    patches = sorted(PATCHES.glob("*.patch"))
    if not patches:
        raise SystemExit(f"no patches in {PATCHES}")
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    state = tree_state()
    take_snapshot()
    lines = ["Model mutations",
             f"Run on commit {state}, {started} UTC.",
             "",
             "Each row is one deliberate change of the model's code, applied alone to a copy of the tree's "
             "model, tests and benches folders. A change is caught when one or more model tests fail on it "
             "and missed when they all pass. You rerun it with make model-mutations.",
             "",
             "Tests: " + " ".join(["python3"] + PYTEST[1:] + TESTS),
             ""]
    status = 0

    # Run the tests once without a change
    fresh_copy()
    result, failed = run_tests()
    summary = result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output"
    say(f"without a change: {summary}")
    if result.returncode != 0:
        say(result.stdout[-3000:] + result.stderr[-3000:])
        lines.append(f"The model tests fail without a change ({summary}), so no mutation was judged.")
        RECORD.write_text("\n".join(lines) + "\n")
        return 1
    lines.append(f"Without a change: {summary}.")
    lines.append("")

    rows = []
    for patch in patches:
        name = patch.stem
        what, why = description(patch)
        # Apply one patch to a fresh copy
        fresh_copy()
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                                  "-r", "-", "-d", str(TREE), "-i", str(patch)],
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            say(f"{name}: the patch does not apply\n{applied.stdout}{applied.stderr}")
            rows.append((name, "not applied", "", what, why))
            status = 1
            continue
        # Judge it by the tests' exit
        result, failed = run_tests()
        if result.returncode == 0:
            rows.append((name, "missed", "", what, why))
        elif result.returncode == 1 and failed:
            rows.append((name, f"caught by {len(failed)}", failed[0], what, why))
        else:
            say(f"{name}: pytest did not run (exit {result.returncode})")
            say(result.stdout[-3000:] + result.stderr[-3000:])
            rows.append((name, f"pytest exit {result.returncode}", "", what, why))
            status = 1
        say(f"{name}: {rows[-1][1]} {rows[-1][2]}")

    # Table of the changes
    width = max(len(row[0]) for row in rows)
    result_width = max(len(row[1]) for row in rows + [("", "Result")])
    lines.append(f"{'Change':<{width}}  {'Result':<{result_width}}  First failing test")
    for name, verdict, first, _, _ in rows:
        lines.append(f"{name:<{width}}  {verdict:<{result_width}}  {first or '-'}".rstrip())
    caught = sum(row[1].startswith("caught") for row in rows)
    missed = [row[0] for row in rows if row[1] == "missed"]
    lines.append("")
    lines.append(f"{caught} of {len(rows)} changes caught, {len(missed)} missed"
                 + (f" ({', '.join(missed)})." if missed else "."))
    if status:
        lines.append("One or more patches did not apply or pytest did not run, so this record is incomplete.")
    for name, verdict, _, _, why in rows:
        if verdict == "missed" and why:
            lines.append(f"{name} is missed because {why[0].lower()}{why[1:]}")
        elif verdict == "missed":
            lines.append(f"{name} is missed, and its patch gives no reason.")
    lines.append("")
    lines.append("Changes")
    for name, _, _, what, _ in rows:
        lines.append(f"{name:<{width}}  {what}")
    RECORD.write_text("\n".join(lines) + "\n")
    say()
    say("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
