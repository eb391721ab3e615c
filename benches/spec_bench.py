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
    # whole picoseconds, written out in full: a five-input walk runs past 1000 ns, where :g would round away
    # the last digits of an edge
    return f"{round(seconds * 1e12) / 1000:.3f}".rstrip("0").rstrip(".") + "n"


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


def pattern_deck(cell_name: str, header: str, netlist: str, max_step: str = MAX_STEP, vectors=None,
                 first: int = 0) -> str:
    """The transient over the cell's whole walk, or over one segment of it, whose vectors start at number first
    of the walk. A segment starts from the operating point of its first vector, the state in which the segment
    before it ends."""
    cell = restore.CELLS[cell_name]
    inputs, outputs = list(cell.inputs), list(cell.outputs)
    probes = ["vdd"] + [f"{net}n" for net in inputs] + outputs + [f"xdut.{node}" for node in cell.restores]
    if vectors is None:
        vectors, span = cell.walk, "every ordered pair of input vectors"
    else:
        span = f"vectors {first} to {first + len(vectors) - 1} of the walk over every ordered pair of input vectors"
    lines = [f"* {cell_name} pattern bench, written by benches/spec_bench.py: {span}, "
             f"{restore.PERIOD * 1e9:g} ns each",
             f".include {header}", f".include {netlist}", "",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "",
             "* inputs: inverted ramps through the kit's weakest inverter"]
    lines += driven_inputs(inputs, vectors)
    lines += ["", f"XDUT {' '.join(inputs + outputs)} vdd vss {cell_name}"]
    lines += [f"C{net.upper()} {net} vss {LOAD}" for net in outputs]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes),
              f"tran 1p {nano(len(vectors) * restore.PERIOD)} 0 {max_step}",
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


def pattern_decks(cell_name: str, header: str, netlist: str) -> dict[str, str]:
    """The pattern transient of each run, keyed by its deck's place in the bench folder."""
    decks = {}
    for place, first, vectors in restore.pattern_runs(restore.CELLS[cell_name]):
        if place:
            decks[f"{place}/pattern"] = pattern_deck(cell_name, header, netlist, vectors=vectors, first=first)
        else:
            decks["pattern"] = pattern_deck(cell_name, header, netlist)
    return decks


def simulate(folder: Path, decks: dict[str, str]) -> None:
    """Every deck at once, one ngspice process and one thread each, in the deck's own folder; any error fails
    the bench."""
    runs = {}
    try:
        for name, text in decks.items():
            deck = folder / f"{name}.sp"
            deck.parent.mkdir(parents=True, exist_ok=True)
            deck.with_suffix(".txt").unlink(missing_ok=True)
            deck.write_text(text)
            log = open(deck.with_suffix(".log"), "w")
            try:
                process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                           stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
            except OSError as error:
                log.close()
                raise BenchError(f"ngspice does not start: {error}") from None
            runs[name] = (process, log)
    except BaseException:
        # a run that could not start leaves none of the others behind
        for process, log in runs.values():
            process.kill()
            process.wait()
            log.close()
        raise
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
    folder = os.environ["SIGNOFF_DIR"]
    # segment decks sit one folder down, so the includes must not be relative to the bench folder
    header, netlist = (str(Path(os.environ[name]).resolve()) for name in names[1:])
    cell_name = argv[1]
    try:
        decks = pattern_decks(cell_name, header, netlist)
        decks["threshold"] = threshold_deck(cell_name, header, netlist)
        simulate(Path(folder), decks)
    except (BenchError, restore.MeasureError) as error:
        print(f"spec_bench.py {cell_name}: {error}", file=sys.stderr)
        return 1
    return report(Path(folder), cell_name)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
