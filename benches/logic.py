#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    test-mode controller testbenches in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = "model/rxfe_model.sv"
CONTROLLER = "rtl/test_ctrl.sv"
SEQUENCE_BENCH = "benches/logic/test_ctrl_tb.sv"
RESET_BENCH = "benches/logic/test_ctrl_reset_tb.sv"

# checks that test_ctrl_tb makes when it runs to its end
EXPECTED_CHECKS = 383

# Each testbench stops itself at 2 ms of simulated time. This wall-clock
# limit only catches a simulator that hangs.
TIMEOUT_S = 600


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def one_count(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def finished(text, top):
    if re.search(r"timed out|stopped early", text):
        raise LogicError(f"{top} did not run to its end")
    if not re.search(rf"^{top} finished$", text, re.MULTILINE):
        raise LogicError(f"{top} ended without its summary")


def sequence_figures(text, expected_checks=EXPECTED_CHECKS):
    finished(text, "test_ctrl_tb")
    checks = one_count(text, "checks")
    failures = one_count(text, "failures")
    if checks < expected_checks:
        raise LogicError(f"only {checks} of {expected_checks} checks ran")
    if failures > checks:
        raise LogicError(f"{failures} failures from {checks} checks")
    return checks, failures


def reset_figures(text):
    finished(text, "test_ctrl_reset_tb")
    return one_count(text, "unknown_outputs")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(top, sources, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")

    image = work / f"{top}.vvp"
    log = work / f"{top}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout + compile_run.stderr)
        raise LogicError(f"{top} does not compile:\n{compile_run.stderr.strip()}")

    try:
        sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                 timeout=TIMEOUT_S, cwd=work)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{top} hung past {TIMEOUT_S} s") from error
    log.write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise LogicError(f"{top} crashed, exit {sim_run.returncode}, see {log}")
    return sim_run.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        text = simulate("test_ctrl_tb", [ROOT / MODEL, ROOT / CONTROLLER, ROOT / SEQUENCE_BENCH], work)
        checks, failures = sequence_figures(text)
        for line in text.splitlines():
            if line.startswith(("FAIL", "detector reading", "atest error")):
                print(line)
        print(f"checks made {checks} of {EXPECTED_CHECKS}")

        text = simulate("test_ctrl_reset_tb", [ROOT / CONTROLLER, ROOT / RESET_BENCH], work)
        unknown = reset_figures(text)
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
