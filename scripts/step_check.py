#!/usr/bin/env python3
"""usage: scripts/step_check.py CELL CORNER [--jobs N]; the characteriser's time step against a 1 ps largest
step: every delay and slew of the cell's grid at the corner, one grid point a job, from the extracted netlist
in build/ (run `make extract` first). Prints the worst change at each grid point, and how long the outputs
took to settle after the ramp in the 1 ps run against what the window leaves; exits 1 if any figure moves by
more than 0.5% and more than 1 ps."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edder import characterise, rules, topology  # noqa: E402
from edder.layers import KitError  # noqa: E402

FINE_STEP_NS = 0.001
RELATIVE, ABSOLUTE_NS = 0.005, 0.001


@dataclass
class FinePoint(characterise.Point):
    """A grid point at a 1 ps largest step, with ngspice's default error control."""

    @property
    def max_step_ns(self) -> float:
        return FINE_STEP_NS

    @property
    def spice_options(self) -> str:
        return characterise.OPTIONS_FAST


def within(reference: float, figure: float) -> bool:
    change = abs(figure - reference)
    return change <= ABSOLUTE_NS or change <= RELATIVE * abs(reference)


def figures(measured) -> dict:
    """Delay and slew of every output edge of one grid point, by (pin, edge, side state, output, edge)."""
    found = {}
    for m in measured:
        side = tuple(sorted((pin, level) for pin, level in m.step.before.items() if pin != m.step.pin))
        for edge in m.edges:
            key = (m.step.pin, m.step.rise, side, edge.output, edge.rise)
            found[key + ("delay",)] = edge.delay_ns
            found[key + ("slew",)] = edge.slew_ns
    return found


def compare(reference: dict, candidate: dict) -> tuple[float, float, tuple | None, bool]:
    """The worst change of one grid point: (change in ns, change as a share, its key, every figure within).
    The worst is the one furthest outside the limits, else the greatest share. A figure that one run has and
    the other lacks fails."""
    if reference.keys() != candidate.keys():
        missing = sorted(reference.keys() ^ candidate.keys())
        raise ValueError(f"the two runs measured different edges, for one {missing[0]}")
    worst, every = (0.0, 0.0, None), True
    rank = (-1, 0.0)
    for key in sorted(reference):
        before, after = reference[key], candidate[key]
        change = abs(after - before)
        share = change / abs(before) if before else float("inf")
        inside = within(before, after)
        every = every and inside
        if (not inside, share) > rank:
            rank, worst = (not inside, share), (change, share, key)
    return worst[0], worst[1], worst[2], every


def settle_needed(columns, cell, steps, point, vdd) -> float:
    """The longest time, over the steps of one grid point, from the end of the input ramp until every output
    stays within the characteriser's band of its rail (ns; 0 where the outputs settle before the ramp ends)."""
    time = [t * 1e9 for t in columns["time"]]
    truths = characterise.functions(cell)
    worst = 0.0
    for index, step in enumerate(steps):
        start, end = index * point.period_ns, (index + 1) * point.period_ns
        ramp_end = start + characterise.LEAD_NS + point.ramp_ns
        for out in cell.outputs:
            level = characterise.evaluate(truths[out], step.after) * vdd
            last = start
            for when, value in zip(time, columns[f"v({out.lower()})"]):
                if start <= when <= end and abs(value - level) > characterise.SETTLED * vdd:
                    last = when
            worst = max(worst, last - ramp_end)
    return worst


def _job(args):
    name, corner_name, index, fine, steps = args
    cell = topology.build_all(rules.load_for_layout(), None, [name])[name]
    corner = next(c for c in characterise.corners() if c.name == corner_name)
    point = characterise.grid()[index]
    if fine:
        point = FinePoint(point.slew_ns, point.load_pf)
    folder = ROOT / "build" / "step_check" / f"{name}_{corner_name}" / ("fine" if fine else "rule") / f"p{index:02d}"
    found, cost = characterise.run_points(cell, corner, ROOT / "build" / "extracted" / f"{name}.spice", folder,
                                          {index: point}, steps)
    names = ["time"] + [f"v({out.lower()})" for out in cell.outputs]
    columns = characterise.read_table(folder / f"point{index:02d}.txt", names)
    settle = settle_needed(columns, cell, steps, characterise.windowed(point, cell), corner.vdd)
    return index, fine, figures(found[index]), cost, settle


def class_walk(name: str) -> list:
    """The walk that make lib runs for the cell: one transition of each side-state class, the classes taken
    over every corner from the leakage jobs' operating points."""
    cell = topology.build_all(rules.load_for_layout(), None, [name])[name]
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    corners = characterise.corners()
    leakages = [characterise.run_leakage(cell, corner, netlist,
                                         ROOT / "build" / "step_check" / f"{name}_classes" / corner.name)
                for corner in corners]
    return characterise.walk(cell.inputs, characterise.partition(cell, netlist, leakages,
                                                                 [corner.vdd for corner in corners]))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="scripts/step_check.py")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.corner not in [c.name for c in characterise.corners()]:
        print(f"step check: no corner {args.corner}", file=sys.stderr)
        return 2
    try:
        topology.known([args.cell])
    except topology.TopologyError as error:
        print(f"step check: {error}", file=sys.stderr)
        return 2
    points = characterise.grid()
    runs, cost, settle = {}, {True: characterise.Cost(), False: characterise.Cost()}, {}
    try:
        steps = class_walk(args.cell)
        work = [(args.cell, args.corner, index, fine, steps) for fine in (True, False) for index in range(len(points))]
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for index, fine, found, spent, needed in pool.map(_job, work):
                runs[index, fine] = found
                cost[fine] = cost[fine] + spent
                settle[index, fine] = needed
    except (characterise.CharacteriseError, KitError, rules.TableError, topology.TopologyError) as error:
        print(f"step check: {args.cell} at {args.corner}: {error}", file=sys.stderr)
        return 1

    compared = {}
    for index in range(len(points)):
        try:
            compared[index] = compare(runs[index, True], runs[index, False])
        except ValueError as error:
            print(f"step check: {args.cell} at {args.corner}, grid point {index}: {error}", file=sys.stderr)
            return 1

    cell_row = topology.build_all(rules.load_for_layout(), None, [args.cell])[args.cell]
    print(f"{args.cell} at {args.corner}: the step rule against a {FINE_STEP_NS * 1000:g} ps largest step")
    print("| point | slew ns | load pF | step rule | figures | worst change | within 0.5% or 1 ps "
          "| settling needed after the ramp, of the window's |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    failed = 0
    for index, point in enumerate(points):
        change, share, key, every = compared[index]
        rule = f"{point.max_step_ns * 1000:.3g} ps" + (", ramp" if point.slow else "")
        where = f"{key[0]}{'r' if key[1] else 'f'} to {key[3]}{'r' if key[4] else 'f'} {key[5]}" if key else ""
        window = characterise.windowed(point, cell_row)
        allowed = window.period_ns - characterise.LEAD_NS - window.ramp_ns
        print(f"| {index} | {point.slew_ns:g} | {point.load_pf:g} | {rule} | {len(runs[index, True])} | "
              f"{change * 1000:.2f} ps, {share:.2%} ({where}) | {'yes' if every else 'NO'} | "
              f"{settle[index, True]:.2f} of {allowed:.2f} ns |")
        failed += not every
    print(f"cost: {cost[False].evaluations:,} device evaluations and {cost[False].cpu_s:.1f} s CPU with the step "
          f"rule, {cost[True].evaluations:,} and {cost[True].cpu_s:.1f} s at {FINE_STEP_NS * 1000:g} ps")
    print(f"step check: {'FAIL' if failed else 'PASS'}, {failed} of {len(points)} grid points outside")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
