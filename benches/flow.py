#!/usr/bin/env python3
"""Controller flow bench."""

import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

from kaoret import spice
from kaoret.errors import KaoretError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")
TIMEOUT_S = 1200


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read_report(path):
    """Take each figure from exactly one `name = value` line of the flow's report."""
    path = Path(path)
    if not path.is_file():
        raise KaoretError(f"missing report {path}")
    text = path.read_text()

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}[ \t]*=(.*)$", text, re.M)
        if len(found) != 1:
            raise KaoretError(f"{path} has {len(found)} lines of '{name} = ...', expected exactly one")
        value = found[0].strip()
        if name == "route_violations":
            if not re.fullmatch(r"\d+", value):
                raise KaoretError(f"{path}: '{name} = {value}' is not a count")
            figures[name] = int(value)
        else:
            if not re.fullmatch(r"-?\d+(\.\d+)?", value):
                raise KaoretError(f"{path}: '{name} = {value}' is not a slack in ns")
            figures[name] = float(value)
    return figures


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = run_dir.resolve() / "orfs"
    report = work / "flow.rpt"
    report.unlink(missing_ok=True)

    # Run the flow, its progress passing through on stderr
    progress(f"running flow/run.py into {work}")
    start = time.monotonic()
    process = subprocess.Popen([sys.executable, str(SCRIPT), str(work)], stdout=subprocess.DEVNULL, cwd=ROOT,
                               start_new_session=True)
    try:
        returncode = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        # Stop make and the tools under it too, which share the script's process group
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise KaoretError(f"flow/run.py gave no result within {TIMEOUT_S} s") from error
    if returncode != 0:
        raise KaoretError(f"flow/run.py exited with {returncode}; its logs are in {work}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"flow took {time.monotonic() - start:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU")

    # Read and print the figures
    figures = read_report(report)
    progress(f"read {report}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    spice.bench_main("flow", main)
