# ----------------------------------------------------------------------------
# scratch.py    scratch copies of the project and their runs
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))

from measure.wave import MeasureError  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), (.+?): (.*)$")


# ----------------------------------------------------------------------------
# Scratch copy
# ----------------------------------------------------------------------------

def copy_tree(work, tree, config):
    """Fresh copy of the project at tree, under an emptied work folder."""
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(ROOT, tree, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))

    # a drawn cell needs its GDS, which is built and never copied
    settings = tomllib.loads((tree / config).read_text())
    if any(cell.get("layout") for cell in settings.get("cell", [])) or settings.get("library", {}).get("layout"):
        subprocess.run(["make", "layout"], cwd=tree, check=True)


def add_corners(limits, corners, note):
    """Append (name, process, vdd, temp, res, cap) corners to a limits file."""
    with open(limits, "a") as handle:
        handle.write(f"\n# {note}\n")
        for name, process, vdd, temp, res, cap in corners:
            handle.write(f'\n[[corner]]\nname    = "{name}"\nprocess = "{process}"\n'
                         f"vdd     = {vdd:.2f}\ntemp    = {temp}\n"
                         f'res     = "{res}"\ncap     = "{cap}"\n')


def settings(tree, config):
    """A configuration and each file it includes, parsed."""
    files = []
    pending = [tree / config]
    while pending:
        files.append(tomllib.loads(pending.pop().read_text()))
        includes = files[-1].get("include", [])
        pending += [tree / path for path in ([includes] if isinstance(includes, str) else includes)]
    return files


def specs(tree, config):
    """Every row of a configuration and its includes."""
    return [spec for parsed in settings(tree, config) for spec in parsed.get("spec", [])]


def corners(tree, config):
    """Corners of a configuration and its includes, by name."""
    return {corner["name"]: corner for parsed in settings(tree, config) for corner in parsed.get("corner", [])}


def bench_names(tree, config):
    return [bench["name"] for parsed in settings(tree, config) for bench in parsed.get("bench", [])]


def limit_text(spec):
    limits = []
    if "min" in spec:
        limits.append(f"at least {spec['min']:g}")
    if "max" in spec:
        limits.append(f"at most {spec['max']:g}")
    return ", ".join(limits)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sim(tree, config, bench, corner, out, samples=0, extra=(), cores=1):
    """One signoff sim of one bench or a list of them in the scratch tree,
    its output kept beside its folder."""
    benches = [bench] if isinstance(bench, str) else list(bench)
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", str(samples), *extra,
               "-j", str(cores), "--out", str(out)]
    shown = " ".join(command).replace(str(ROOT) + "/", "")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"start  {shown}", flush=True)
    result = subprocess.run(command, cwd=tree, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    out.with_name(out.name + ".txt").write_text(result.stdout)
    print(f"done   {' '.join([corner, *benches, *extra])}, exit {result.returncode}", flush=True)
    return shown, result.returncode, result.stdout


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def log_figures(log):
    """Every name = number line of one log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def printed_figures(out, bench):
    """Every name = number line of the post script or command logs."""
    figures = {}
    for log in sorted((out / "spec" / bench).glob("*/*.log")):
        if log.name in ("post.log", "command.log"):
            figures.update(log_figures(log))
    return figures


def sample_figures(out, bench, corner, count):
    """Figures of each mismatch sample of one corner, every one required."""
    samples = []
    for number in range(1, count + 1):
        log = out / "spec" / bench / f"{corner}_sample_{number}" / "post.log"
        if not log.exists():
            raise MeasureError(f"{corner} sample {number} left no {log.relative_to(out)}")
        figures = log_figures(log)
        if not figures:
            raise MeasureError(f"{corner} sample {number} printed no figures")
        samples.append(figures)
    return samples


def row_results(stdout):
    """Verdict and the rest of each row line that signoff printed."""
    results = {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            results[match.group(1)] = (match.group(2), match.group(3))
    return results


def judged_rows(stdout):
    """Row verdicts as signoff printed them, without the netlist named."""
    return {row: verdict.split(" on the ")[0] for row, (verdict, _) in row_results(stdout).items()}


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def simple_table(header, body):
    """Lines of a reStructuredText simple table."""
    widths = [max(len(text) for text in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)

    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, text(header), rule, *(text(row) for row in body), rule]
