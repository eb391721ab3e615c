#!/usr/bin/env python3
"""usage: scripts/window_cut.py (CELL | --proxy) CORNER [--jobs N] [--margin M]; today's step windows against
windows sized by the settling the cell needs at the corner."""

import argparse
import bisect
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from edder import characterise, classes, rules, topology  # noqa: E402
from edder.layers import KitError  # noqa: E402
import proxy_cell  # noqa: E402
import step_check  # noqa: E402

# A load is given the most settling any slew needed at today's windows, times MARGIN. Past the 2% band an
# RC tail is left with about 0.02 ** MARGIN of the swing, which is under 0.3% for 1.5.
MARGIN = 1.5
FLOOR_NS = 0.2
ROUND_NS = 0.01
ORDERS = 3


class WindowError(ValueError):
    pass


@dataclass
class CutPoint(characterise.Point):
    """A grid point whose outputs and inner nets get settle_ns after the input ramp."""

    settle_ns: float = characterise.SETTLE_NS

    @property
    def period_ns(self) -> float:
        return characterise.LEAD_NS + self.ramp_ns + self.settle_ns


def settle_allowed(point: characterise.Point) -> float:
    return point.period_ns - characterise.LEAD_NS - point.ramp_ns


def sized(needed: list[float], today_ns: float, margin: float = MARGIN) -> float:
    """The settling a load is given from what each slew needed at today's windows: the most of them times
    margin, rounded up to ROUND_NS, no less than FLOOR_NS and no more than today's."""
    if not needed:
        raise WindowError("no settling was measured")
    bad = [value for value in needed if not math.isfinite(value) or value < 0]
    if bad:
        raise WindowError(f"settling of {bad[0]} ns does not size a window")
    # rounded first, so that a product such as 1.5 x 0.2 = 0.30000000000000004 stays 0.3
    steps = math.ceil(round(margin * max(needed) / ROUND_NS, 6))
    return min(today_ns, max(FLOOR_NS, steps * ROUND_NS))


def windows(settling: dict[int, dict[str, float]], points: list, margin: float = MARGIN) -> dict[float, float]:
    """The settling each load is given, from the settling of every net at each grid point."""
    by_load = {}
    for index, point in enumerate(points):
        if not settling.get(index):
            raise WindowError(f"grid point {index} has no settling")
        by_load.setdefault(point.load_pf, ([], settle_allowed(point)))[0].append(max(settling[index].values()))
    return {load: sized(needed, today, margin) for load, (needed, today) in by_load.items()}


def settling(columns, cell, steps, point, vdd: float, vectors: dict[str, str]) -> dict[str, float]:
    """Each net's longest time over the steps from the end of the input ramp until it stays within the
    characteriser's band (ns, 0 where it settles before the ramp ends). The band lies around an output's rail,
    and around an inner net's own level at the window's end, since a floating node has no rail to go to."""
    missing = [vector for vector in ["time"] + list(vectors.values()) if vector not in columns]
    if missing:
        raise WindowError(f"the waveform has no column {missing[0]}")
    time = [t * 1e9 for t in columns["time"]]
    truths = characterise.functions(cell)
    band = characterise.SETTLED * vdd
    found = {net: 0.0 for net in vectors}
    for index, step in enumerate(steps):
        start, end = index * point.period_ns, (index + 1) * point.period_ns
        ramp_end = start + characterise.LEAD_NS + point.ramp_ns
        first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, end)
        if last - first < 2:
            raise WindowError(f"step {index + 1} holds {last - first} samples")
        for net, vector in vectors.items():
            values = columns[vector]
            if net in truths:
                level = characterise.evaluate(truths[net], step.after) * vdd
            else:
                level = values[last - 1]
            for k in range(last - 1, first - 1, -1):
                if abs(values[k] - level) > band:
                    found[net] = max(found[net], time[k] - ramp_end)
                    break
    return found


def inner_vectors(cell, netlist: Path) -> dict[str, str]:
    """The ngspice vector of every output and inner net, the outputs first."""
    try:
        nets = classes.nets(classes.read_devices(Path(netlist), cell.name))
    except classes.ClassError as error:
        raise characterise.CharacteriseError(str(error)) from None
    inner = [net for net in nets if net not in cell.inputs + cell.outputs]
    return characterise.node_vectors(cell, list(cell.outputs) + inner)


def figures_at(cell, netlist, corner, index, point, steps, folder, label):
    """One grid point's transient over steps in folder, with every inner net written: its figures, cost and
    the settling of each net."""
    vectors = inner_vectors(cell, netlist)
    inner = [net for net in vectors if net not in cell.outputs]
    deck = characterise.point_deck(cell, corner, Path(netlist).resolve(), steps, {index: point}, inner)
    cost = characterise.run_ngspice(deck, folder, f"{cell.name} at {corner.name}")
    cost.of_devices(characterise.device_count(cell, netlist))
    names = ["time"] + [f"v({p.lower()})" for p in cell.inputs + cell.outputs] + ["i(vdd)"]
    names += [f"i(v{p.lower()})" for p in cell.inputs]
    try:
        columns = characterise.read_table(folder / f"point{index:02d}.txt", names + list(vectors.values()))
        measured = characterise.measure_point(columns, cell, steps, point, corner.vdd)
        needed = settling(columns, cell, steps, characterise.windowed(point, cell), corner.vdd, vectors)
    except (characterise.CharacteriseError, WindowError) as error:
        raise characterise.CharacteriseError(f"point {index} (slew {point.slew_ns:g} ns, load "
                                             f"{point.load_pf:g} pF{label}): {error}") from None
    figures = step_check.figures(measured)
    if not figures:
        raise characterise.CharacteriseError(f"point {index}{label}: no edge was measured")
    return figures, cost, needed


def _job(args):
    kind, key, cell, netlist, corner, index, point, steps, folder = args
    label = f", inputs in the order {', '.join(key)}" if kind == "order" else ""
    return (kind, key) + figures_at(cell, netlist, corner, index, point, steps, folder, label)


def orders(inputs: list[str]) -> list[list[str]]:
    """Input orders whose Euler walks reach transitions from different neighbours: as given, reversed and
    turned by one."""
    found = []
    for order in (list(inputs), list(reversed(inputs)), list(inputs[1:]) + list(inputs[:1])):
        if order not in found:
            found.append(order)
    return found[:ORDERS]


@dataclass
class Run:
    grid: dict              # figures by grid index
    settling: dict          # each net's settling by grid index
    orders: dict            # figures at the middle point by input order
    grid_cost: characterise.Cost
    order_cost: characterise.Cost


def run_windows(cell, netlist, corner, points, steps, middle, folder: Path, jobs: int) -> Run:
    work = [("grid", index, cell, netlist, corner, index, point, steps, folder / f"p{index:02d}")
            for index, point in enumerate(points)]
    work.sort(key=lambda job: -job[6].period_ns)
    for number, order in enumerate(orders(cell.inputs)):
        work.append(("order", tuple(order), cell, netlist, corner, middle, points[middle],
                     characterise.walk(order), folder / f"order{number}"))
    run = Run({}, {}, {}, characterise.Cost(), characterise.Cost())
    pool = ProcessPoolExecutor(max_workers=jobs)
    try:
        for kind, key, figures, cost, needed in pool.map(_job, work):
            if kind == "grid":
                run.grid[key], run.settling[key] = figures, needed
                run.grid_cost = run.grid_cost + cost
            else:
                run.orders[key] = figures
                run.order_cost = run.order_cost + cost
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return run


def spread(runs: dict) -> dict:
    """Each figure's spread over the walk orders, its greatest less its least value; a figure that one order
    lacks fails."""
    keys = [set(figures) for figures in runs.values()]
    if not keys:
        raise WindowError("no walk order was run")
    if any(k != keys[0] for k in keys):
        missing = sorted(set.union(*keys) - set.intersection(*keys))
        raise WindowError(f"the walk orders measured different edges, for one {missing[0]}")
    return {key: max(f[key] for f in runs.values()) - min(f[key] for f in runs.values()) for key in keys[0]}


def growth(today: dict, cut: dict, reference: dict) -> tuple[float, tuple | None, bool]:
    """The most any figure's walk-order spread grows from today's windows to the cut ones (ns) and its key,
    and whether every growth stays within the step check's limits of the figure in reference."""
    if today.keys() != cut.keys() or today.keys() != reference.keys():
        every_key = today.keys() | cut.keys() | reference.keys()
        missing = sorted(every_key - (today.keys() & cut.keys() & reference.keys()))
        raise WindowError(f"the two windows' walk orders measured different edges, for one {missing[0]}")
    if not today:
        raise WindowError("no walk-order figure to compare")
    worst, where, every = -math.inf, None, True
    for key in sorted(today):
        grown = cut[key] - today[key]
        every = every and step_check.within(reference[key], reference[key] + max(grown, 0.0))
        if grown > worst:
            worst, where = grown, key
    return worst, where, every


def widest(values: dict) -> tuple[float, tuple]:
    if not values:
        raise WindowError("no spread to rank")
    key = max(sorted(values), key=lambda k: values[k])
    return values[key], key


def worst_order(compared: dict) -> tuple:
    """The walk order whose comparison with today's windows is worst: one outside the limits, else the one
    with the greatest share; as (order, comparison)."""
    return max(sorted(compared.items()), key=lambda item: (not item[1][3], item[1][1]))


def most_needed(settling: dict, indices: list[int]) -> tuple[int, str]:
    """The grid point and net of the most settling among the points given."""
    pairs = [(index, net) for index in indices for net in sorted(settling[index])]
    return max(pairs, key=lambda pair: settling[pair[0]][pair[1]])


def shown(key) -> str:
    if key is None:
        return "none"
    pin, rise, side, out, out_rise, figure = key
    sides = " ".join(f"{name}={level}" for name, level in side)
    return f"{pin}{'r' if rise else 'f'} ({sides}) to {out}{'r' if out_rise else 'f'} {figure}"


def class_walk(cell, corner, netlist: Path, folder: Path) -> list:
    """The walk make lib runs: a rise and a fall of each side-state class at the corner."""
    leakage = characterise.run_leakage(cell, corner, netlist, folder)
    return characterise.walk(cell.inputs, characterise.partition(cell, netlist, [leakage], [corner.vdd]))


def load_cell(name: str | None):
    if name is None:
        cell, netlist = proxy_cell.load()
    else:
        cell = topology.build_all(rules.load_for_layout(), None, [name])[name]
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not Path(netlist).is_file():
        raise characterise.CharacteriseError(f"{netlist} is missing; run make extract")
    return cell, Path(netlist)


def percent(before: float, after: float) -> str:
    return f"{(after - before) / before:+.1%}" if before else "n/a"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="scripts/window_cut.py")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("corner")
    parser.add_argument("--proxy", action="store_true", help="the 4:2 compressor proxy of tests/cases/classes")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--margin", type=float, default=MARGIN)
    args = parser.parse_args(argv)
    if (args.cell is None) != args.proxy:
        print("window cut: name one cell or give --proxy", file=sys.stderr)
        return 2
    found = [c for c in characterise.corners() if c.name == args.corner]
    if not found:
        print(f"window cut: no corner {args.corner}", file=sys.stderr)
        return 2
    corner = found[0]
    if args.cell:
        try:
            topology.known([args.cell])
        except topology.TopologyError as error:
            print(f"window cut: {error}", file=sys.stderr)
            return 2
    if not args.margin >= 1:
        print(f"window cut: a margin of {args.margin:g} is less than the settling seen", file=sys.stderr)
        return 2
    name = args.cell or "CMP42P"
    suffix = f"_x{args.margin:g}" if args.margin != MARGIN else ""
    folder = ROOT / "build" / "window_cut" / f"{name}_{corner.name}{suffix}"
    points = characterise.grid()
    middle = len(points) // 2
    try:
        cell, netlist = load_cell(args.cell)
        steps = class_walk(cell, corner, netlist, folder / "leakage")
        today = run_windows(cell, netlist, corner, points, steps, middle, folder / "today", args.jobs)
        settle = windows(today.settling, points, args.margin)
        cut_points = [CutPoint(p.slew_ns, p.load_pf, settle[p.load_pf]) for p in points]
        cut = run_windows(cell, netlist, corner, cut_points, steps, middle, folder / "cut", args.jobs)
        compared = {index: step_check.compare(today.grid[index], cut.grid[index]) for index in range(len(points))}
        at_middle = {order: step_check.compare(today.orders[order], cut.orders[order]) for order in today.orders}
        spread_today, spread_cut = spread(today.orders), spread(cut.orders)
        reference = today.orders[next(iter(today.orders))]
        grown, grown_at, spread_held = growth(spread_today, spread_cut, reference)
    except (characterise.CharacteriseError, classes.ClassError, KitError, rules.TableError, topology.TopologyError,
            WindowError, ValueError, OSError) as error:
        print(f"window cut: {name} at {corner.name}: {error}", file=sys.stderr)
        return 1

    print(f"{name} at {corner.name}: today's windows against {args.margin:g} x the most settling any slew needed "
          f"at a load, at least {FLOOR_NS:g} ns, outputs and {len(inner_vectors(cell, netlist)) - len(cell.outputs)} "
          f"inner nets, {len(steps)} steps a point")
    print()
    print("| load pF | settling today ns | most needed, today's run | given ns | most needed, cut run |")
    print("| --- | --- | --- | --- | --- |")
    for load in sorted({point.load_pf for point in points}):
        indices = [index for index, point in enumerate(points) if point.load_pf == load]

        def most(settled):
            index, net = most_needed(settled, indices)
            return f"{settled[index][net]:.3f} ns ({net}, slew {points[index].slew_ns:g} ns)"
        print(f"| {load:g} | {settle_allowed(points[indices[0]]):.3f} | {most(today.settling)} | {settle[load]:.2f} "
              f"| {most(cut.settling)} |")
    print()
    print("| point | slew ns | load pF | window today ns | cut ns | figures | worst change | within 0.5% or 1 ps |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    figures_held = True
    for index, point in enumerate(points):
        change, share, key, every = compared[index]
        figures_held = figures_held and every
        print(f"| {index} | {point.slew_ns:g} | {point.load_pf:g} | {point.period_ns:.3f} | "
              f"{cut_points[index].period_ns:.3f} | {len(today.grid[index])} | {change * 1000:.2f} ps, {share:.2%} "
              f"({shown(key)}) | {'yes' if every else 'NO'} |")
    print()
    order_held = all(every for *_, every in at_middle.values())
    worst = worst_order(at_middle)
    today_widest, today_key = widest(spread_today)
    cut_widest, cut_key = widest(spread_cut)
    print(f"walk order at point {middle}, the full walk in the input orders "
          f"{'; '.join(', '.join(order) for order in today.orders)}:")
    print(f"- worst change from today's windows: {worst[1][0] * 1000:.2f} ps, {worst[1][1]:.2%} "
          f"({shown(worst[1][2])}, order {', '.join(worst[0])}), "
          f"{'every figure within' if order_held else 'OUTSIDE the limits'}")
    print(f"- widest spread over the orders: {today_widest * 1000:.2f} ps today ({shown(today_key)}), "
          f"{cut_widest * 1000:.2f} ps cut ({shown(cut_key)})")
    print(f"- most growth of a spread: {grown * 1000:+.2f} ps ({shown(grown_at)}), "
          f"{'within the limits' if spread_held else 'OUTSIDE the limits'}")
    print()
    for label, before, after in (("grid", today.grid_cost, cut.grid_cost),
                                 ("walk-order runs", today.order_cost, cut.order_cost)):
        print(f"cost of the {label}: {before.evaluations:,} device evaluations and {before.cpu_s:.1f} s CPU today, "
              f"{after.evaluations:,} and {after.cpu_s:.1f} s cut ({percent(before.evaluations, after.evaluations)}, "
              f"{percent(before.cpu_s, after.cpu_s)})")
    holds = figures_held and order_held and spread_held
    print(f"window cut: {'HOLDS' if holds else 'DOES NOT HOLD'} "
          f"(figures {'within' if figures_held else 'outside'}, walk order "
          f"{'held' if order_held and spread_held else 'not held'})")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
