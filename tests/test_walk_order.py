"""The walk-order script: its second walk and its comparison of two runs."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import walk_order  # noqa: E402
from edder import characterise  # noqa: E402

FULL_ADDER = ["A", "B", "CI"]


def _transitions(steps):
    return [(step.pin, step.rise, tuple(sorted(step.before.items()))) for step in steps]


def _predecessors(steps):
    keys = _transitions(steps)
    return {key: keys[index - 1] for index, key in enumerate(keys)}


# the second walk

def test_the_other_walk_takes_every_transition_once_from_all_low_and_closes():
    today = characterise.walk(FULL_ADDER)
    other, tries = walk_order.other_walk(FULL_ADDER, today)
    assert 1 <= tries <= walk_order.TRIES
    assert len(other) == 24 and sorted(_transitions(other)) == sorted(_transitions(today))
    assert all(value == 0 for value in other[0].before.values())
    assert all(step.after == following.before for step, following in zip(other, other[1:] + other[:1]))
    assert all(step.measured and sum(step.before[pin] != step.after[pin] for pin in FULL_ADDER) == 1
               and step.before[step.pin] != step.after[step.pin] for step in other)


def test_every_transition_of_the_other_walk_follows_another_one():
    today = characterise.walk(FULL_ADDER)
    other, _ = walk_order.other_walk(FULL_ADDER, today)
    was, now = _predecessors(today), _predecessors(other)
    assert all(now[key] != was[key] for key in now)
    assert walk_order.predecessors_changed(today, other) == 24
    # the first step's predecessor is the walk's last step
    assert now[_transitions(other)[0]] == _transitions(other)[-1]


def test_the_same_seed_gives_the_same_walk():
    today = characterise.walk(FULL_ADDER)
    first, tries = walk_order.other_walk(FULL_ADDER, today, seed=7)
    again, tries_again = walk_order.other_walk(FULL_ADDER, today, seed=7)
    assert _transitions(first) == _transitions(again) and tries == tries_again


def test_too_few_tries_fail_with_one_line():
    today = characterise.walk(FULL_ADDER)
    with pytest.raises(walk_order.WalkError, match=r"^no closed walk over A, B, CI with every predecessor "
                                                   r"changed in 5 tries \(seed 1\)$"):
        walk_order.other_walk(FULL_ADDER, today, tries=5)


def test_two_inputs_have_no_such_walk_and_the_best_changes_half():
    # each state of the square has two moves in and two out, so the only other pairing splits the walk
    inputs = ["A", "B"]
    today = characterise.walk(inputs)
    with pytest.raises(walk_order.WalkError, match="every way to pair the moves at each state \\(1 in all\\)"):
        walk_order.other_walk(inputs, today)
    best, changed = walk_order.most_changed(inputs, today)
    assert changed == 4 == walk_order.predecessors_changed(today, best)
    assert sorted(_transitions(best)) == sorted(_transitions(today))
    assert all(step.after == following.before for step, following in zip(best, best[1:] + best[:1]))


@pytest.mark.parametrize("garble, message", [
    (lambda steps: steps[:-1], "not a closed walk"),
    (lambda steps: steps[1:] + steps[:1], "does not start with every input low"),
    (lambda steps: steps[:2] + steps, "takes 8 of the 8 transitions in 10 steps"),
    (lambda steps: [], "does not start with every input low"),
])
def test_a_garbled_walk_of_today_stops(garble, message):
    today = garble(characterise.walk(["A", "B"]))
    with pytest.raises(walk_order.WalkError, match=message):
        walk_order.other_walk(["A", "B"], today)


def test_a_walk_that_misses_an_input_stops():
    today = characterise.walk(["A", "B"])
    with pytest.raises(walk_order.WalkError, match="no level for input CI"):
        walk_order.other_walk(FULL_ADDER, today)


# the comparison

def _measured(delay_ns, slew_ns, pin="A", rise=True, side=(("B", 0),), edges=(("Y", True),)):
    before = {pin: 0 if rise else 1, **dict(side)}
    after = {pin: 1 if rise else 0, **dict(side)}
    step = characterise.Step(pin, rise, before, after)
    return characterise.Measured(step, [characterise.Edge(out, up, delay_ns, slew_ns) for out, up in edges],
                                 0.0, 0.0)


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.2030, 0.2004), (0.2004, 0.2030)])
def test_the_largest_change_of_an_arc_is_taken_in_either_order(rise_delay, fall_delay):
    first = [_measured(0.2, 0.1, rise=True), _measured(0.2, 0.1, rise=False, edges=(("Y", False),))]
    second = [_measured(rise_delay, 0.1, rise=True), _measured(fall_delay, 0.1, rise=False, edges=(("Y", False),))]
    for order in (second, second[::-1]):
        rows = walk_order.compare(first, order)
        assert len(rows) == 1
        delay = rows[0].delay
        assert delay.pin_rise is (rise_delay > fall_delay)
        assert delay.change_ns == pytest.approx(0.003) and delay.share == pytest.approx(0.015)
        assert delay.outside and rows[0].slew.change_ns == 0


@pytest.mark.parametrize("first, second", [(0.2, 0.2031), (0.2031, 0.2)])
def test_a_decrease_counts_as_much_as_an_increase(first, second):
    rows = walk_order.compare([_measured(0.1, first)], [_measured(0.1, second)])
    assert rows[0].slew.change_ns == pytest.approx(0.0031)
    assert rows[0].slew.share == pytest.approx(0.0031 / first)


def test_the_largest_overall_is_taken_whatever_the_order_of_the_rows():
    first = [_measured(0.2, 0.1, side=(("B", 0),)), _measured(0.2, 0.1, side=(("B", 1),))]
    second = [_measured(0.2012, 0.1, side=(("B", 0),)), _measured(0.2025, 0.1, side=(("B", 1),))]
    for a, b in ((first, second), (first[::-1], second[::-1]), (first, second[::-1])):
        worst = walk_order.largest(walk_order.compare(a, b))
        assert worst.side == (("B", 1),) and worst.change_ns == pytest.approx(0.0025)


def test_a_change_outside_the_limits_outranks_a_larger_share_inside():
    first = [_measured(0.05, 2.0)]
    second = [_measured(0.0509, 2.012)]      # delay 1.8% but 0.9 ps; slew 0.6% and 12 ps
    worst = walk_order.largest(walk_order.compare(first, second))
    assert worst.figure == "slew" and worst.outside


@pytest.mark.parametrize("reference, figure, outside", [
    (0.1, 0.1 + 0.00099, False),     # under 1 ps, though 1% of 100 ps
    (0.1, 0.1 + 0.00101, True),      # just past 1 ps and past 0.5%
    (1.0, 1.0 + 0.00499, False),     # under 0.5%, though 5 ps
    (1.0, 1.0 - 0.00501, True),      # just past 0.5% the other way
])
def test_limits(reference, figure, outside):
    rows = walk_order.compare([_measured(reference, 0.1)], [_measured(figure, 0.1)])
    assert rows[0].delay.outside is outside


def test_a_transition_that_one_run_lacks_fails():
    first = [_measured(0.2, 0.1), _measured(0.2, 0.1, side=(("B", 1),))]
    with pytest.raises(ValueError, match="only the first run measured A rise with B"):
        walk_order.compare(first, first[:1])
    with pytest.raises(ValueError, match="only the second run measured A rise with B"):
        walk_order.compare(first[:1], first)


def test_an_edge_that_one_run_lacks_fails():
    both = [_measured(0.2, 0.1, edges=(("Y", True), ("Z", False)))]
    with pytest.raises(ValueError, match="only the first run has Z falling in A rise with !B"):
        walk_order.compare(both, [_measured(0.2, 0.1)])


def test_a_transition_measured_twice_fails():
    with pytest.raises(ValueError, match="first run measured A rise with !B twice"):
        walk_order.compare([_measured(0.2, 0.1)] * 2, [_measured(0.2, 0.1)])


def test_runs_without_an_edge_fail():
    with pytest.raises(ValueError, match="no edge"):
        walk_order.largest(walk_order.compare([], []))


# the script

def test_a_failed_ngspice_stops_with_one_line_naming_cell_and_corner(tmp_path, monkeypatch, capsys, ngspice_stub):
    ngspice_stub()
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copyfile(walk_order.ROOT / "build" / "extracted" / "FA_1.spice", extracted / "FA_1.spice")
    monkeypatch.setattr(walk_order, "ROOT", tmp_path)
    assert walk_order.main(["FA_1", "typ_1p20V_25C"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert captured.err.startswith("walk order: FA_1 at typ_1p20V_25C: ngspice failed on FA_1")
    assert (tmp_path / "build" / "walk_order" / "FA_1_typ_1p20V_25C" / "today" / "p12").is_dir()


@pytest.mark.parametrize("argv, message", [
    (["NOSUCH", "typ_1p20V_25C"], "walk order: NOSUCH at typ_1p20V_25C: "),
    (["FA_1", "nokit_corner"], "walk order: FA_1 at nokit_corner: no corner nokit_corner"),
    (["FA_1", "typ_1p20V_25C", "--point", "25"], "walk order: FA_1 at typ_1p20V_25C: no grid point 25"),
    (["FA_1", "typ_1p20V_25C", "--point", "middle"], "walk order: argument --point: invalid int value"),
    (["FA_1"], "walk order: the following arguments are required: corner"),
])
def test_bad_arguments_stop_with_one_line(argv, message, capsys):
    assert walk_order.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1 and captured.err.startswith(message)


def test_a_missing_netlist_stops_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(walk_order, "ROOT", tmp_path)
    assert walk_order.main(["FA_1", "typ_1p20V_25C"]) == 1
    error = capsys.readouterr().err
    assert error == ("walk order: FA_1 at typ_1p20V_25C: no extracted netlist build/extracted/FA_1.spice "
                     "(run make extract)\n")


def test_a_change_past_the_limits_is_reported_and_the_script_passes(tmp_path, monkeypatch, capsys):
    def run(cell, corner, netlist, index, steps, name):
        # every delay 0.6 ns today and 0.606 ns over the other walk: 6 ps, 1%
        delay = 0.6 if name == "today" else 0.606
        truths = characterise.functions(cell)
        measured = []
        for step in steps:
            edges = []
            for out in cell.outputs:
                was, now = (characterise.evaluate(truths[out], state) for state in (step.before, step.after))
                if was != now:
                    edges.append(characterise.Edge(out, bool(now), delay, 0.1))
            measured.append(characterise.Measured(step, edges, 0.0, 0.0))
        return measured, characterise.Cost()

    monkeypatch.setattr(walk_order, "_run", run)
    assert walk_order.main(["FA_1", "typ_1p20V_25C"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "every one of the 24 transitions has another predecessor" in out[0]
    assert out[1].startswith("| output | input | side state |") and len(out) == 3 + 18 + 4
    assert all(line.endswith("| yes |") for line in out[3:21])
    assert out[21].endswith("600.00 ps today against 606.00 ps, 6.00 ps or 1.00%")
    assert out[22].startswith("it follows ") and out[23].startswith("outside the step check's limits")
