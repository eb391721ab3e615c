#!/usr/bin/env python3
"""usage: scripts/walk_order.py CELL CORNER [--point N]; how much a transition's figures depend on the one
walked before it, from two runs of one grid point on the extracted netlist in build/ (run `make extract` first)."""

import argparse
import itertools
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from edder import characterise, rules, topology  # noqa: E402
from edder.layers import KitError  # noqa: E402
from step_check import ABSOLUTE_NS, RELATIVE, within  # noqa: E402

SEED, TRIES = 1, 5000
MIDDLE = 12


class WalkError(RuntimeError):
    pass


# walks as codes of the input cube

def _code(state: dict[str, int], inputs: list[str]) -> int:
    n = len(inputs)
    return sum(state[pin] << (n - 1 - index) for index, pin in enumerate(inputs))


def _moves(inputs: list[str], steps) -> list[tuple[int, int]]:
    """The walk as (from, to) codes; a walk that is not closed, does not start with all inputs low, or does
    not take every single-input transition exactly once stops."""
    n = len(inputs)
    try:
        moves = [(_code(step.before, inputs), _code(step.after, inputs)) for step in steps]
    except KeyError as error:
        raise WalkError(f"today's walk names no level for input {error.args[0]}") from None
    every = {(state, state ^ (1 << bit)) for state in range(2 ** n) for bit in range(n)}
    if not moves or moves[0][0] != 0:
        raise WalkError("today's walk does not start with every input low")
    if any(moves[k][1] != moves[(k + 1) % len(moves)][0] for k in range(len(moves))):
        raise WalkError("today's walk is not a closed walk")
    if len(moves) != len(every) or set(moves) != every:
        raise WalkError(f"today's walk takes {len(set(moves) & every)} of the {len(every)} transitions "
                        f"in {len(moves)} steps, not each once")
    return moves


def _followers(moves) -> dict[tuple[int, int], tuple[int, int]]:
    """The move after each move of a closed walk; the first follows the last."""
    return {move: moves[(k + 1) % len(moves)] for k, move in enumerate(moves)}


def _circuit(following: dict) -> list[tuple[int, int]] | None:
    """The closed walk that a choice of follower at every state gives, from all inputs low, or None where the
    choice splits the transitions into more than one loop."""
    start = (0, 1)
    moves, move = [start], following[start]
    while move != start:
        moves.append(move)
        move = following[move]
    return moves if len(moves) == len(following) else None


def _steps(inputs: list[str], moves) -> list[characterise.Step]:
    n = len(inputs)

    def bits(state):
        return {pin: (state >> (n - 1 - index)) & 1 for index, pin in enumerate(inputs)}

    steps = []
    for before, after in moves:
        bit = (before ^ after).bit_length() - 1
        steps.append(characterise.Step(inputs[n - 1 - bit], bool(after >> bit & 1), bits(before), bits(after)))
    return steps


def _choices(inputs: list[str], today: dict, derange: bool) -> list[list[dict]]:
    """At each state, every way to pair its moves in with its moves out; with derange, only those in which no
    move in is followed by the move out that follows it today."""
    n = len(inputs)
    found = []
    for state in range(2 ** n):
        arrivals = [(state ^ (1 << bit), state) for bit in range(n)]
        departures = [(state, state ^ (1 << bit)) for bit in range(n)]
        pairings = []
        for order in itertools.permutations(departures):
            pairing = dict(zip(arrivals, order))
            if derange and any(today[move] == pairing[move] for move in arrivals):
                continue
            pairings.append(pairing)
        found.append(pairings)
    return found


def _candidates(choices, seed: int, tries: int):
    """Up to tries picks of one pairing per state, as indices. Where there are no more picks than tries, each
    is taken once in a shuffled order, so that running out means none of them exists."""
    space = math.prod(len(pairings) for pairings in choices)
    generator = random.Random(seed)
    if space <= tries:
        every = list(itertools.product(*(range(len(pairings)) for pairings in choices)))
        generator.shuffle(every)
        yield from every
        return
    for _ in range(tries):
        yield tuple(generator.randrange(len(pairings)) for pairings in choices)


def _exhausts(choices, tries: int) -> bool:
    return math.prod(len(pairings) for pairings in choices) <= tries


def other_walk(inputs: list[str], today, seed: int = SEED, tries: int = TRIES) -> tuple[list, int]:
    """A closed walk from all inputs low over every single-input transition once in which no transition
    follows the one it follows in today's walk, and the tries it took."""
    following = _followers(_moves(inputs, today))
    choices = _choices(inputs, following, derange=True)
    count = 0
    for count, pick in enumerate(_candidates(choices, seed, tries), 1):
        pairing = {}
        for pairings, index in zip(choices, pick):
            pairing.update(pairings[index])
        moves = _circuit(pairing)
        if moves is not None:
            return _steps(inputs, moves), count
    if _exhausts(choices, tries):
        raise WalkError(f"no closed walk over {', '.join(inputs)} gives every transition another predecessor: "
                        f"every way to pair the moves at each state ({count} in all) splits them into loops")
    raise WalkError(f"no closed walk over {', '.join(inputs)} with every predecessor changed in {tries} tries "
                    f"(seed {seed})")


def most_changed(inputs: list[str], today, seed: int = SEED, tries: int = TRIES) -> tuple[list, int]:
    """The closed walk over every single-input transition once, from all inputs low, that changes the
    predecessor of the most transitions against today's walk among those tried, and that count. Where there
    are no more ways than tries every one is tried, so the count is the largest there is. Today's walk itself
    is the fallback, with none changed."""
    moves = _moves(inputs, today)
    following = _followers(moves)
    choices = _choices(inputs, following, derange=False)
    best, changed = moves, 0
    for pick in _candidates(choices, seed, tries):
        pairing = {}
        for pairings, index in zip(choices, pick):
            pairing.update(pairings[index])
        score = sum(pairing[move] != following[move] for move in following)
        if score > changed:
            found = _circuit(pairing)
            if found is not None:
                best, changed = found, score
    return _steps(inputs, best), changed


def predecessors(steps) -> dict:
    """The step before each step of a closed walk, by (pin, rise, side state); the first follows the last."""
    def key(step):
        return step.pin, step.rise, tuple(sorted((pin, level) for pin, level in step.before.items() if pin != step.pin))

    return {key(step): key(steps[k - 1]) for k, step in enumerate(steps)}


def predecessors_changed(today, other) -> int:
    """How many transitions of other follow another transition than in today's walk."""
    was, now = predecessors(today), predecessors(other)
    return sum(now[key] != was.get(key) for key in now)


# comparison of two runs

@dataclass
class Difference:
    """One delay or slew of one output edge, as two runs measured it."""

    output: str
    pin: str
    side: tuple
    figure: str              # delay or slew
    pin_rise: bool
    output_rise: bool
    first_ns: float
    second_ns: float

    @property
    def change_ns(self) -> float:
        return abs(self.second_ns - self.first_ns)

    @property
    def share(self) -> float:
        return self.change_ns / abs(self.first_ns) if self.first_ns else math.inf

    @property
    def outside(self) -> bool:
        return not within(self.first_ns, self.second_ns)

    def rank(self):
        return (self.outside, self.change_ns, self.share)


@dataclass
class ArcRow:
    output: str
    pin: str
    side: tuple
    delay: Difference
    slew: Difference


def _by_transition(measured, which: str) -> dict:
    found = {}
    for m in measured:
        if not m.step.measured:
            continue
        side = tuple(sorted((pin, level) for pin, level in m.step.before.items() if pin != m.step.pin))
        key = (m.step.pin, m.step.rise, side)
        if key in found:
            raise ValueError(f"the {which} run measured {_transition(key)} twice")
        edges = {}
        for edge in m.edges:
            if (edge.output, edge.rise) in edges:
                raise ValueError(f"the {which} run has two {edge.output} edges in {_transition(key)}")
            edges[edge.output, edge.rise] = edge
        found[key] = edges
    return found


def _side_text(side) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in side) or "-"


def _transition(key) -> str:
    pin, rise, side = key
    return f"{pin} {'rise' if rise else 'fall'} with {_side_text(side)}"


def compare(first, second) -> list[ArcRow]:
    """The largest change in delay and in slew of each arc (output, input, side state) between two runs of
    one grid point, the first taken as the reference. A transition or edge that one run has and the other
    lacks fails."""
    runs = _by_transition(first, "first"), _by_transition(second, "second")
    if runs[0].keys() != runs[1].keys():
        key = min(runs[0].keys() ^ runs[1].keys())
        raise ValueError(f"only the {'first' if key in runs[0] else 'second'} run measured {_transition(key)}")
    worst = {}
    for key in sorted(runs[0]):
        pin, rise, side = key
        edges, twins = runs[0][key], runs[1][key]
        if edges.keys() != twins.keys():
            output, output_rise = min(edges.keys() ^ twins.keys())
            raise ValueError(f"only the {'first' if (output, output_rise) in edges else 'second'} run has "
                             f"{output} {'rising' if output_rise else 'falling'} in {_transition(key)}")
        for (output, output_rise), edge in sorted(edges.items()):
            twin = twins[output, output_rise]
            for figure, a, b in (("delay", edge.delay_ns, twin.delay_ns), ("slew", edge.slew_ns, twin.slew_ns)):
                found = Difference(output, pin, side, figure, rise, output_rise, a, b)
                held = worst.get((output, pin, side, figure))
                if held is None or found.rank() > held.rank():
                    worst[output, pin, side, figure] = found
    arcs = sorted({(output, pin, side) for output, pin, side, _ in worst})
    return [ArcRow(output, pin, side, worst[output, pin, side, "delay"], worst[output, pin, side, "slew"])
            for output, pin, side in arcs]


def largest(rows: list[ArcRow]) -> Difference:
    if not rows:
        raise ValueError("the runs measured no edge")
    return max((difference for row in rows for difference in (row.delay, row.slew)),
               key=Difference.rank)


# the two runs

def _run(cell, corner, netlist, index, steps, name):
    point = characterise.grid()[index]
    folder = ROOT / "build" / "walk_order" / f"{cell.name}_{corner.name}" / name / f"p{index:02d}"
    found, cost = characterise.run_points(cell, corner, netlist, folder, {index: point}, steps)
    return found[index], cost


def _cell(difference: Difference) -> str:
    edge = f"{difference.pin} {'rise' if difference.pin_rise else 'fall'}"
    return f"{difference.change_ns * 1000:.2f} ps, {difference.share:.2%} ({edge})"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WalkError(message)


def main(argv=None) -> int:
    parser = _Parser(prog="scripts/walk_order.py")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--point", type=int, default=MIDDLE)
    try:
        args = parser.parse_args(argv)
    except WalkError as error:
        print(f"walk order: {error}", file=sys.stderr)
        return 1
    where = f"{args.cell} at {args.corner}"

    try:
        if args.corner not in [c.name for c in characterise.corners()]:
            raise WalkError(f"no corner {args.corner}")
        corner = next(c for c in characterise.corners() if c.name == args.corner)
        topology.known([args.cell])
        points = characterise.grid()
        if not 0 <= args.point < len(points):
            raise WalkError(f"no grid point {args.point}, the grid has {len(points)}")
        netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
        if not netlist.is_file():
            raise WalkError(f"no extracted netlist {netlist.relative_to(ROOT)} (run make extract)")
        cell = topology.build_all(rules.load_for_layout(), None, [args.cell])[args.cell]

        today = characterise.walk(cell.inputs)
        try:
            other, tries = other_walk(cell.inputs, today)
            found = f"every one of the {len(today)} transitions has another predecessor (found in {tries} tries)"
        except WalkError as error:
            # with two inputs no such walk may exist; the walk that changes the most is run instead
            other, changed = most_changed(cell.inputs, today)
            found = f"{changed} of the {len(today)} transitions have another predecessor ({error})"

        first, first_cost = _run(cell, corner, netlist, args.point, today, "today")
        second, second_cost = _run(cell, corner, netlist, args.point, other, "other")
        rows = compare(first, second)
        worst = largest(rows)
    except (WalkError, ValueError, characterise.CharacteriseError, KitError, rules.TableError,
            topology.TopologyError) as error:
        print(f"walk order: {where}: {error}", file=sys.stderr)
        return 1

    point = points[args.point]
    print(f"{where}, grid point {args.point} (slew {point.slew_ns:g} ns, load {point.load_pf:g} pF): today's walk "
          f"against one in which {found}")
    print("| output | input | side state | largest delay change | largest slew change | outside the limits |")
    print("| --- | --- | --- | --- | --- | --- |")
    for row in rows:
        outside = row.delay.outside or row.slew.outside
        print(f"| {row.output} | {row.pin} | {_side_text(row.side)} | {_cell(row.delay)} | "
              f"{_cell(row.slew)} | {'yes' if outside else 'no'} |")
    print(f"largest change: {worst.figure} of {worst.output} for {worst.pin} "
          f"{'rise' if worst.pin_rise else 'fall'} with {_side_text(worst.side)}, "
          f"{worst.first_ns * 1000:.2f} ps today against {worst.second_ns * 1000:.2f} ps, "
          f"{worst.change_ns * 1000:.2f} ps or {worst.share:.2%}")
    transition = (worst.pin, worst.pin_rise, worst.side)
    print(f"it follows {_transition(predecessors(today)[transition])} today and "
          f"{_transition(predecessors(other)[transition])} in the other walk")
    limits = f"{RELATIVE:.1%} and {ABSOLUTE_NS * 1000:g} ps"
    if worst.outside:
        print(f"outside the step check's limits: it moved by more than both {limits}")
    else:
        print(f"within the step check's limits: it moved by no more than one of {limits}")
    print(f"cost: {first_cost.evaluations:,} and {second_cost.evaluations:,} device evaluations, "
          f"{first_cost.cpu_s:.1f} s and {second_cost.cpu_s:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
