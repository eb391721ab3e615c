#!/usr/bin/env python3
"""Specification bench of one cell, run by signoff as a command: writes the pattern and threshold decks,
runs both in ngspice and prints swing_frac and restore_margin_v."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import restore  # noqa: E402

EDGE = 0.125e-9
LOAD = "20f"
# The largest step of those tried (5 to 125 ps) that keeps every figure within 1 mV of a 5 ps run at all three
# corners; 125 ps moved XNOR2_1's margin by 1.75 mV at the slow corner
MAX_STEP = "100p"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix", re.I)


class BenchError(Exception):
    pass


def nano(seconds: float) -> str:
    return f"{round(seconds * 1e12) / 1000:g}n"


def pwl(bits) -> str:
    """An input's inverted ramp: each change of its bit is an edge of EDGE at the start of the vector."""
    level = {0: "{vdd}", 1: "0"}
    points = [f"0 {level[bits[0]]}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * restore.PERIOD
            points += [f"{nano(start)} {level[bits[index - 1]]}", f"{nano(start + EDGE)} {level[bits[index]]}"]
    return "PWL(" + " ".join(points) + ")"


def wrapped(head: str, words: list[str], width: int = 110) -> list[str]:
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def driven_inputs(inputs: list[str], vectors) -> list[str]:
    """Each input net driven through the kit's weakest inverter from an inverted ramp over the vectors."""
    lines = []
    for position, net in enumerate(inputs):
        lines += wrapped(f"V{net.upper()}N {net}n 0", pwl([vector[position] for vector in vectors]).split(" "))
        lines.append(f"XDRIVE{net.upper()} {net} {net}n vdd vss sg13g2_inv_1")
    return lines


def pattern_deck(cell_name: str, header: str, netlist: str, max_step: str = MAX_STEP) -> str:
    cell = restore.CELLS[cell_name]
    inputs, outputs = list(cell.inputs), list(cell.outputs)
    probes = ["vdd"] + [f"{net}n" for net in inputs] + outputs + [f"xdut.{node}" for node in cell.restores]
    lines = [f"* {cell_name} pattern bench, written by benches/spec_bench.py: every ordered pair of input "
             f"vectors, {restore.PERIOD * 1e9:g} ns each",
             f".include {header}", f".include {netlist}", "",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "",
             "* inputs: inverted ramps through the kit's weakest inverter"]
    lines += driven_inputs(inputs, cell.walk)
    lines += ["", f"XDUT {' '.join(inputs + outputs)} vdd vss {cell_name}"]
    lines += [f"C{net.upper()} {net} vss {LOAD}" for net in outputs]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes),
              f"tran 1p {nano(len(cell.walk) * restore.PERIOD)} 0 {max_step}",
              "wrdata pattern.txt " + " ".join(f"v({probe})" for probe in probes),
              ".endc", ".end", ""]
    return "\n".join(lines)


def threshold_deck(cell_name: str, header: str, netlist: str) -> str:
    cell = restore.CELLS[cell_name]
    rails = {0: "vss", 1: "vdd"}
    lines = [f"* {cell_name} restoring stage thresholds, written by benches/spec_bench.py: copies of the cell "
             "with restore nodes forced from one sweep",
             f".include {header}", f".include {netlist}", "",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "VSWEEP sweep 0 0"]
    for copy in cell.copies:
        ties = " ".join(rails[bit] for bit in copy.state)
        ports = " ".join(f"{net}_{copy.label}" for net in cell.outputs)
        lines.append(f"X{copy.label.upper()} {ties} {ports} vdd vss {cell_name}")
        lines += [f"EFORCE{copy.label.upper()}{node.upper()} x{copy.label}.{node} 0 sweep 0 {{vdd}}"
                  for node in copy.forced]
    written = [name for node in cell.restores for pair in cell.stages[node] for name in pair]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc VSWEEP 0 1 1m"]
    lines += wrapped("wrdata threshold.txt", written)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder: Path, decks: dict[str, str]) -> None:
    """Both decks at once, one ngspice process and one thread each; any error fails the bench."""
    runs = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        log = open(folder / f"{name}.log", "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        except OSError as error:
            log.close()
            raise BenchError(f"ngspice does not start: {error}") from None
        runs[name] = (process, log)
    failures = []
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        bad = [line.strip() for line in (folder / f"{name}.log").read_text(errors="replace").splitlines()
               if ERROR.search(line)]
        if code or bad:
            failures.append(f"{name}.sp: exit {code}" + (f", {bad[0]}" if bad else ""))
    if failures:
        raise BenchError("; ".join(failures))


def report(folder: Path, cell_name: str) -> int:
    try:
        figures = restore.measure(folder, cell_name)
    except restore.MeasureError as error:
        print(f"spec_bench.py {cell_name}: {error}", file=sys.stderr)
        return 1
    # full precision, so that rounding never lifts a value onto a limit
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


def main(argv) -> int:
    if len(argv) != 2 or argv[1] not in restore.CELLS:
        print(f"usage: spec_bench.py CELL, CELL one of {', '.join(restore.CELLS)}", file=sys.stderr)
        return 2
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"spec_bench.py: {', '.join(missing)} not set; signoff runs this as a command bench", file=sys.stderr)
        return 2
    folder, header, netlist = (os.environ[name] for name in names)
    cell_name = argv[1]
    try:
        simulate(Path(folder), {"pattern": pattern_deck(cell_name, header, netlist),
                                "threshold": threshold_deck(cell_name, header, netlist)})
    except BenchError as error:
        print(f"spec_bench.py {cell_name}: {error}", file=sys.stderr)
        return 1
    return report(Path(folder), cell_name)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
