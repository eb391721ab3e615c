#!/usr/bin/env python3
"""usage: python3 study/fa/extracted.py; the full adder study's walk (every ordered pair of input vectors,
2.5 ns a vector, 125 ps edges, 20 fF on each output, ideal inputs) on FAS10_1 as `signoff extract` writes it
(build/extracted/FAS10_1.spice, from make lib), at tt 27 C 1.2 V and ss -40 C 1.08 V, the two points that the
study reruns after layout. Prints, for each point, the wrong vectors (an output more than 10% of VDD from its
rail at the end of a vector), the outputs' worst levels and the worst levels of x, sm and cm, and writes
reports/fa_extracted.md with them beside the schematic counts of the full adder study's report (its table of
results with the ideal drive, read from reports/fa_study.md)."""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import fa_circuits as circuits  # noqa: E402
import fa_measure  # noqa: E402
import measure  # noqa: E402  (study/xor/measure.py, on the path that fa_circuits adds)
from report import run_stamp  # noqa: E402

ROOT = HERE.parents[1]
NETLIST = ROOT / "build" / "extracted" / "FAS10_1.spice"
FOLDER = ROOT / "build" / "study" / "fa_extracted"
POINTS = [p for p in circuits.POINTS if p.name in ("tt_27", "ss_m40")]
FUNCTIONS = {"sum": circuits.full_sum, "cout": circuits.carry}
NODES = {"x": circuits.steering, "sm": circuits.full_sum, "cm": circuits.carry}
STUDY = ROOT / "reports" / "fa_study.md"
REPORT = ROOT / "reports" / "fa_extracted.md"


def schematic_counts(candidate):
    """Wrong vectors by point of one candidate, from the study report's table of ideal-drive results."""
    text = STUDY.read_text()
    start = text.index("## Results with the ideal drive")
    found, table = {}, False
    for line in text[start:].splitlines()[1:]:
        if line.startswith("| candidate | point | wrong |"):
            table = True
            continue
        if table and not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if table and len(cells) >= 3 and cells[0] == candidate:
            found[cells[1]] = int(cells[2])
    if not found:
        raise SystemExit(f"{STUDY.name} has no ideal-drive rows of {candidate}")
    return found


def deck(point, walk):
    lines = circuits.header(f"FAS10_1, extracted, at {point.label}", point)
    lines.insert(2, f'.include "{NETLIST}"')
    for column, pin in enumerate(circuits.PINS):
        lines.append(f"V{pin.upper()} {pin} 0 {circuits.pwl([vector[column] for vector in walk], point.vdd)}")
    lines.append("XDUT a b ci sum cout vdd vss FAS10_1")
    lines += [f"CL{output} {output} vss {circuits.LOAD:g}" for output in circuits.OUTPUTS]
    probes = [f"v({net})" for net in circuits.OUTPUTS] + [f"v(xdut.{node})" for node in NODES]
    stop = len(walk) * circuits.PERIOD
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
              f"tran {circuits.STEP:g} {stop:g} 0 {circuits.MAX_STEP:g}", f"wrdata tran.txt {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stop


def run(point, walk):
    folder = FOLDER / point.name
    folder.mkdir(parents=True, exist_ok=True)
    text, probes, stop = deck(point, walk)
    (folder / "deck.sp").write_text(text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or any(word in done.stdout + done.stderr for word in ("too small", "Error")):
        raise SystemExit(f"ngspice failed at {point.name} (see {folder / 'ngspice.log'})")
    trace = measure.read_wrdata(folder / "tran.txt", probes, stop=stop)
    time = trace["scale"]
    wrong = [False] * len(walk)
    worst = {}
    for name, function in FUNCTIONS.items():
        levels = fa_measure.vector_levels(time, trace[f"v({name})"], walk, circuits.PERIOD, function)
        for index, (expected, value) in enumerate(levels):
            wrong[index] |= measure.is_wrong(value, expected, point.vdd)
        worst[name] = measure.worst_levels(levels)
    for node, function in NODES.items():
        levels = fa_measure.vector_levels(time, trace[f"v(xdut.{node})"], walk, circuits.PERIOD, function)
        worst[node] = measure.worst_levels(levels)
    return sum(wrong), worst


def main() -> int:
    if not NETLIST.is_file():
        print(f"no extracted netlist at {NETLIST}: run make lib first", file=sys.stderr)
        return 1
    walk = circuits.euler_walk()
    paper, drawn = schematic_counts("s10t_paper"), schematic_counts("s10t_tg_drawn")
    extracted, notes = {}, []
    for point in POINTS:
        wrong, worst = run(point, walk)
        extracted[point.label] = wrong
        levels = ", ".join(f"{name} 1 at {one:.3f} V, 0 at {zero:.3f} V" for name, (one, zero) in worst.items())
        notes.append(f"- {point.label}: worst {levels}.")
        print(f"FAS10_1 extracted at {point.label}: {wrong} of {len(walk)} vectors wrong; worst {levels}")
    rows = [f"| {label} | {paper[label]} | {drawn[label]} | {extracted.get(label, 'not run')} |" for label in paper]
    REPORT.write_text("\n".join([
        "# FAS10_1 after layout",
        "",
        "Generated by `python3 study/fa/extracted.py`; do not edit. Wrong vectors of the 57-vector walk (2.5 ns a "
        "vector, 20 fF on each output, ideal inputs): the paper-exact S10T and the shipped transmission-gate S10T "
        "at the widths the layout draws, both on the schematic (the full adder study report, results with the "
        "ideal drive), and FAS10_1 as `signoff extract` writes it, at the two points rerun after layout. "
        f"{run_stamp()} The schematic columns are read from the full adder study report, which names its own run.",
        "",
        "| point | s10t_paper, schematic | s10t_tg_drawn, schematic | FAS10_1, extracted |",
        "|---|---|---|---|",
        *rows,
        "",
        "Worst settled levels on the extracted cell (a 1 is the least settled value where the node should be 1, "
        "a 0 the greatest where it should be 0):",
        "",
        *notes,
        "",
    ]))
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
