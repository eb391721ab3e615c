#!/usr/bin/env python3
"""usage: scripts/bench_cost.py [CELL | TOML] [--corner NAME] [--segments K] [--jobs N]; what the specification's
pattern transient costs on a cell, run whole or cut into segments side by side."""

import argparse
import bisect
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

from edder import characterise, classes, rules, topology  # noqa: E402
from edder.layers import KitError, kit_root  # noqa: E402
import proxy_cell  # noqa: E402
import restore  # noqa: E402
import spec_bench  # noqa: E402
from walks import WalkError, pair_walk, segments  # noqa: E402

TEMP = -40
SWING = 0.05
JOBS = 4
CORNER = "typ_1p20V_25C"
DRIVER_DEVICES = 2
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIMEOUT_S = characterise.TIMEOUT_S
POINTS = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\d+)\s*$", re.M)


class CostError(RuntimeError):
    pass


# decks

def header(corner: characterise.Corner) -> str:
    kit = kit_root()
    return "\n".join([f"* {corner.name} temp={TEMP}: written by scripts/bench_cost.py",
                      f'.lib "{kit / "libs.tech/ngspice/models/cornerMOSlv.lib"}" mos_{corner.process}',
                      f'.include "{kit / STDCELLS}"',
                      f".temp {TEMP}",
                      f".param vdd={corner.vdd:g}", ""])


def pattern_deck(cell, ports: list[str], header_path: Path, netlist: Path, vectors: list, first: int) -> str:
    """The spec bench's pattern transient over vectors, with only the cell's inputs and outputs saved."""
    inputs = [net.lower() for net in cell.inputs]
    outputs = [net.lower() for net in cell.outputs]
    probes = [f"v({net})" for net in inputs + outputs]
    lines = [f"* {cell.name} pattern bench cost, written by scripts/bench_cost.py: vectors {first} to "
             f"{first + len(vectors) - 1} of the walk, {restore.PERIOD * 1e9:g} ns each",
             f'.include "{header_path}"', f'.include "{netlist}"', "",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "",
             "* inputs through the kit's inverter"]
    lines += spec_bench.driven_inputs(inputs, vectors)
    lines += ["", f"XDUT {' '.join(port.lower() for port in ports)} {cell.name}"]
    lines += [f"C{net.upper()} {net} vss {spec_bench.LOAD}" for net in outputs]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(inputs + outputs),
              f"tran 1p {spec_bench.nano(len(vectors) * restore.PERIOD)} 0 {spec_bench.MAX_STEP}",
              "wrdata pattern.txt " + " ".join(probes),
              "rusage totiter accept rejected",
              ".endc", ".end", ""]
    return "\n".join(lines)


def dut_ports(cell, netlist: Path) -> list[str]:
    """The subcircuit's ports in its own order; they must be the cell's inputs, outputs, VDD and VSS."""
    ports = classes.read_subcircuits(netlist).get(cell.name, (None,))[0]
    if ports is None:
        raise CostError(f"{netlist.name}: no .subckt {cell.name}")
    wanted = {net.upper() for net in list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]}
    if {port.upper() for port in ports} != wanted or len(ports) != len(wanted):
        raise CostError(f"{netlist.name}: .subckt {cell.name} has ports {' '.join(ports)}, not the inputs, "
                        f"outputs, VDD and VSS")
    return ports


# output check

def level_at(times: list[float], values: list[float], when: float) -> float:
    index = bisect.bisect_left(times, when)
    if index < len(times) and abs(times[index] - when) <= restore.TIME_TOLERANCE or index == 0:
        return values[index]
    if index == len(times):
        return values[-1]
    before, after = times[index - 1], times[index]
    share = (when - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def check_outputs(columns: dict, cell, vectors: list, vdd: float, first: int = 0) -> float:
    """The farthest any output ends a vector from its right rail, as a share of vdd. An output more than SWING
    from its rail, or a run that stops before the last vector ends, fails."""
    times = columns["scale"]
    stop = len(vectors) * restore.PERIOD
    if times[-1] < stop - restore.TIME_TOLERANCE:
        raise CostError(f"the run ends at {times[-1] * 1e9:g} ns, before the walk does at {stop * 1e9:g} ns")
    truths = characterise.functions(cell)
    rails = {}
    worst = 0.0
    for index, vector in enumerate(vectors):
        if vector not in rails:
            state = dict(zip(cell.inputs, vector))
            rails[vector] = {out: characterise.evaluate(truths[out], state) * vdd for out in cell.outputs}
        for out in cell.outputs:
            probe = f"v({out.lower()})"
            if probe not in columns:
                raise CostError(f"the waveform has no column {probe}")
            value = level_at(times, columns[probe], (index + 1) * restore.PERIOD)
            off = abs(value - rails[vector][out]) / vdd
            if off > SWING:
                raise CostError(f"{out} ends vector {first + index} (inputs {restore.state_name(vector)}) at "
                                f"{value:.4f} V, {off:.2%} of vdd from its rail of {rails[vector][out]:g} V")
            worst = max(worst, off)
    return worst


def read_pattern(path: Path, cell) -> dict:
    names = [f"v({net.lower()})" for net in list(cell.inputs) + list(cell.outputs)]
    try:
        return restore.read_columns(path, names)
    except restore.MeasureError as error:
        raise CostError(str(error)) from None


# runs

@dataclass
class Run:
    first: int
    vectors: int
    cost: characterise.Cost = field(default_factory=characterise.Cost)
    accepted: int = 0
    rejected: int = 0
    wall_s: float = 0.0
    worst: float = 0.0


def ngspice(folder: Path, deck: str) -> tuple[str, float, float]:
    """One deck in folder on one thread: its log, CPU and wall seconds. A missing ngspice, a non-zero exit, an
    error line and a run past TIMEOUT_S fail."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("pattern.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    spiceinit = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "bench.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    expired = threading.Event()
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, stdout=log,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise CostError(f"ngspice does not start: {error.strerror}") from None

        def stop():
            expired.set()
            process.kill()

        # wait4 rather than wait, so that each run's own CPU time is read even with others running beside it
        timer = threading.Timer(TIMEOUT_S, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    text = (folder / "ngspice.log").read_text(errors="replace")
    if expired.is_set():
        raise CostError(f"ngspice ran past {TIMEOUT_S} s (see {folder / 'ngspice.log'})")
    bad = characterise.ERROR.search(text)
    if process.returncode or bad:
        reason = bad.group(0).strip() if bad else f"exit {process.returncode}"
        raise CostError(f"ngspice failed: {reason} (see {folder / 'ngspice.log'})")
    return text, usage.ru_utime + usage.ru_stime, wall


def time_points(log: str) -> tuple[int, int]:
    found = dict((kind, int(count)) for kind, count in POINTS.findall(log))
    if set(found) != {"Accepted", "Rejected"}:
        raise CostError("ngspice's log holds no count of time points")
    return found["Accepted"], found["Rejected"]


def run_segment(cell, ports, header_path: Path, netlist: Path, vdd: float, devices: int, first: int,
                vectors: list, folder: Path) -> Run:
    deck = pattern_deck(cell, ports, header_path, netlist, vectors, first)
    log, cpu, wall = ngspice(folder, deck)
    try:
        iterations = characterise.iterations(log, "the pattern bench")
    except characterise.CharacteriseError as error:
        raise CostError(str(error)) from None
    run = Run(first, len(vectors), characterise.Cost(cpu, iterations).of_devices(devices), *time_points(log), wall)
    run.worst = check_outputs(read_pattern(folder / "pattern.txt", cell), cell, vectors, vdd, first)
    return run


def run_all(cell, ports, corner, netlist: Path, devices: int, cuts: list, folder: Path, jobs: int) -> list[Run]:
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header(corner))

    def one(numbered):
        number, (first, vectors) = numbered
        try:
            return run_segment(cell, ports, header_path, netlist, corner.vdd, devices, first, vectors,
                               folder / f"s{number}")
        except (CostError, characterise.CharacteriseError, OSError) as error:
            raise CostError(f"segment {number + 1} of {len(cuts)}: {error}") from None

    pool = ThreadPoolExecutor(max_workers=min(jobs, len(cuts)))
    try:
        return list(pool.map(one, enumerate(cuts)))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# cells

def load_cell(given: str):
    """A cell described by a TOML file (proxy_cell's form), or a row of the topology table with its extracted
    netlist in build/extracted."""
    if given.endswith(".toml"):
        path = Path(given)
        try:
            cell, netlist = proxy_cell.load(path)
        except OSError as error:
            raise CostError(f"{path}: {error.strerror.lower()}") from None
        except tomllib.TOMLDecodeError as error:
            raise CostError(f"{path}: {error}") from None
        except KeyError as error:
            raise CostError(f"{path}: no key {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise CostError(f"{path}: {error}") from None
        bad = [key for key in ("inputs", "outputs") if not getattr(cell, key)]
        if bad or set(cell.function) != set(cell.outputs):
            raise CostError(f"{path}: {'no ' + bad[0] if bad else 'the functions do not match the outputs'}")
        return cell, netlist.resolve()
    topology.known([given])
    cell = topology.build_all(rules.load_for_layout(), None, [given])[given]
    netlist = ROOT / "build" / "extracted" / f"{given}.spice"
    if not netlist.is_file():
        raise CostError(f"{netlist} is missing; run make extract")
    return cell, netlist.resolve()


# report

def print_report(cell, corner, runs: list[Run], devices: int, jobs: int, wall_s: float) -> None:
    inputs = len(cell.inputs)
    pairs = sum(run.vectors - 1 for run in runs)
    drivers = DRIVER_DEVICES * inputs
    print(f"{cell.name} at {corner.name}, {TEMP} C: {pairs} ordered pairs of {2 ** inputs} input vectors in "
          f"{len(runs)} segment{'s' if len(runs) > 1 else ''}, {devices} devices in the cell and {drivers} in the "
          f"drivers, at most {min(jobs, len(runs))} ngspice at once")
    print()
    print("| segment | vectors | Newton iterations | device evaluations | time points | rejected | CPU s | wall s "
          "| farthest output from its rail, mV |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    for number, run in enumerate(runs, 1):
        print(f"| {number} | {run.first} to {run.first + run.vectors - 1} | {run.cost.iterations:,} | "
              f"{run.cost.evaluations:,} | {run.accepted:,} | {run.rejected:,} | {run.cost.cpu_s:.1f} | "
              f"{run.wall_s:.1f} | {run.worst * corner.vdd * 1e3:.2f} |")
    total = sum((run.cost for run in runs), characterise.Cost())
    print(f"| all | {sum(run.vectors for run in runs)} | {total.iterations:,} | {total.evaluations:,} | "
          f"{sum(run.accepted for run in runs):,} | {sum(run.rejected for run in runs):,} | {total.cpu_s:.1f} | "
          f"{wall_s:.1f} | {max(run.worst for run in runs) * corner.vdd * 1e3:.2f} |")
    print()
    print(f"with the drivers' devices: {total.iterations * (devices + drivers):,} device evaluations; "
          f"every output ended every vector within {SWING:.0%} of its rail")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="scripts/bench_cost.py")
    parser.add_argument("cell", nargs="?", default=str(proxy_cell.PROXY),
                        help="a row of the topology table or a cell's TOML file (default: the compressor proxy)")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--segments", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"bench cost: --jobs {args.jobs} runs nothing", file=sys.stderr)
        return 2
    try:
        found = [corner for corner in characterise.corners() if corner.name == args.corner]
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, characterise.CharacteriseError) as error:
        print(f"bench cost: {characterise.LIMITS.name}: {error}", file=sys.stderr)
        return 2
    if not found:
        print(f"bench cost: no corner {args.corner} in {characterise.LIMITS.name}", file=sys.stderr)
        return 2
    corner = found[0]
    name = Path(args.cell).stem if args.cell.endswith(".toml") else args.cell

    try:
        cell, netlist = load_cell(args.cell)
        name = cell.name
        ports = dut_ports(cell, netlist)
        devices = characterise.device_count(cell, netlist)
        cuts = segments(pair_walk(len(cell.inputs)), args.segments)
        folder = ROOT / "build" / "bench_cost" / f"{cell.name}_{corner.name}_k{args.segments}"
        start = time.monotonic()
        runs = run_all(cell, ports, corner, netlist, devices, cuts, folder, args.jobs)
        wall = time.monotonic() - start
    except (CostError, WalkError, characterise.CharacteriseError, classes.ClassError, KitError, rules.TableError,
            topology.TopologyError, OSError) as error:
        print(f"bench cost: {name} at {corner.name}: {error}", file=sys.stderr)
        return 1
    print_report(cell, corner, runs, devices, args.jobs, wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
