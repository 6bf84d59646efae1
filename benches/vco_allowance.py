#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_allowance.py    rxfe_vco rows with 10 fF on each ring node
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from scratch import ROOT, bench_names, copy_tree, corners, limit_text, row_results, sim, simple_table, specs  # noqa: E402
from measure.netlist import subcircuit_lines  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

WORK = ROOT / "build" / "vco_allowance"
TREE = WORK / "tree"
RUNS = WORK / "runs"

CONFIG = "signoff/rxfe_vco.toml"
CIRCUIT = "circuits/vco.spice"
RING = "vco"
NODES = [f"r{index}" for index in range(8)]
ALLOWANCE = "10f"
CORES = 2

CAPACITOR = re.compile(r"^(\s*c\S*\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(.*)$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Ring node loads
# ----------------------------------------------------------------------------

def ring_loads(lines):
    """The capacitor to vss on each ring node of the VCO subcircuit, as
    node and value, every node exactly once."""
    loads = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("c") and len(words) >= 4 and words[1] in NODES and words[2] == "vss":
            if words[1] in loads:
                raise MeasureError(f"two wire loads on {words[1]}")
            loads[words[1]] = words[3]
    missing = [node for node in NODES if node not in loads]
    if missing:
        raise MeasureError(f"no wire load to vss on {', '.join(missing)} in subcircuit {RING}")
    return loads


def widened(text, value):
    """The netlist with every ring node's wire load set to value."""
    ring_loads(subcircuit_lines(text, RING))

    lines, inside, changed = [], False, []
    for line in text.splitlines(keepends=True):
        words = line.lower().split()
        if words[:2] == [".subckt", RING]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        match = CAPACITOR.match(line)
        if inside and match and match.group(2).lower() in NODES and match.group(4).lower() == "vss":
            line = match.expand(rf"\g<1>\g<2>\g<3>\g<4>\g<5>{value}\g<7>") + ("\n" if line.endswith("\n") else "")
            changed.append(match.group(2).lower())
        lines.append(line)
    if sorted(changed) != sorted(NODES):
        raise MeasureError(f"set {len(changed)} of the {len(NODES)} ring node loads")

    result = "".join(lines)
    if set(ring_loads(subcircuit_lines(result, RING)).values()) != {value.lower()}:
        raise MeasureError(f"the ring node loads do not all read {value}")
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def samples_at(rows, corner, typical):
    """Most samples that any row asks for at a corner."""
    counts = [row["samples"] for row in rows
              if row.get("samples") and corner in row.get("corners", [typical])]
    return max(counts, default=0)


def simulated_loads(out):
    """Ring node loads of the netlist that signoff simulated."""
    netlist = out / "netlists" / f"{RING}.schematic.spice"
    if not netlist.exists():
        netlist = out / "netlists" / f"{RING}.spice"
    try:
        return ring_loads(subcircuit_lines(netlist.read_text(), RING))
    except OSError as error:
        raise MeasureError(f"cannot read the simulated netlist: {error}") from None


def status_of(verdict):
    words = verdict.split(" on the ")[0]
    return {"met": "met", "missed": "missed"}.get(words, "run failed")


def main():
    # scratch copy, loudly refused when the loads are not found
    copy_tree(WORK, TREE, CONFIG)
    circuit = TREE / CIRCUIT
    try:
        circuit.write_text(widened(circuit.read_text(), ALLOWANCE))
    except MeasureError as error:
        print(f"vco_allowance: {CIRCUIT}: {error}", file=sys.stderr)
        return 2
    print(f"{CIRCUIT}: {ALLOWANCE} on {', '.join(NODES)}")

    known = bench_names(TREE, CONFIG)
    rows = [row for row in specs(TREE, CONFIG) if row["figure"].split(".", 1)[0] in known]
    benches = sorted({row["figure"].split(".", 1)[0] for row in rows})
    found = corners(TREE, CONFIG)
    typical = next((name for name, corner in found.items() if corner.get("process") == "tt"), "tt")

    table, failed = [], []
    for corner in found:
        samples = samples_at(rows, corner, typical)
        out = RUNS / corner
        shown, code, stdout = sim(TREE, CONFIG, benches, corner, out, samples=samples, cores=CORES)

        try:
            loads = simulated_loads(out)
            if set(loads.values()) != {ALLOWANCE}:
                raise MeasureError(f"ring node loads of {', '.join(sorted(set(loads.values())))} simulated")
        except MeasureError as error:
            failed.append(f"{corner}: {error}")

        results = row_results(stdout)
        for row in rows:
            if row.get("samples") and not samples:
                continue
            verdict, detail = results.get(row["name"], ("not judged", ""))
            status = status_of(verdict)
            value, sample = "", ""
            if status == "run failed":
                failed.append(f"{corner}: {row['name']}: {verdict} {detail}".strip())
            else:
                try:
                    value = f"{float(detail.split()[0]):.5g}"
                except (IndexError, ValueError):
                    failed.append(f"{corner}: {row['name']}: cannot read {detail!r}")
                found = re.search(r"\bsample (\d+)", detail)
                sample = f"{found.group(1)} of {samples}" if found else ""
            table.append([row["name"], limit_text(row), corner, value, sample, status])

    print()
    print("\n".join(simple_table(["Row", "Limit", "Corner", "Value", "Worst sample", "Status"], table)))
    for item in failed:
        print(f"run failed  {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
