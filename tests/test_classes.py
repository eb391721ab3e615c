import sys
from pathlib import Path

import pytest

from edder import characterise, classes
from edder.characterise import Edge, Measured, Spread, Step

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import proxy_cell  # noqa: E402

CASES = Path(__file__).parent / "cases" / "classes"
VDD = 1.2


def test_nested_subcircuits_are_flattened_with_ngspice_names():
    devices = classes.read_devices(CASES / "nested.cir", "TOP")
    assert len(devices) == 6
    assert {device.name for device in devices} >= {"xfirst.x0", "xsecond.x2"}
    first = {device.name: device for device in devices}
    assert (first["xfirst.x1"].drain, first["xfirst.x1"].gate, first["xfirst.x1"].source) == ("mid", "A", "xfirst.n")
    assert (first["xsecond.x0"].drain, first["xsecond.x0"].gate) == ("Y", "mid")
    assert classes.nets(devices) == ["A", "Y", "mid", "xfirst.n", "xsecond.n"]


@pytest.mark.parametrize("case, says", [
    ("short_device", "short_device.cir:3: X0 has 3 nodes, not drain, gate, source, bulk"),
    ("unknown_model", "unknown_model.cir:3: xone instantiates NOKIT_INV, which is neither"),
    ("no_ends", "no_ends.cir: .subckt TOP has no .ends"),
    ("missing_include", "nosuch.spice: no such file or directory"),
])
def test_garbled_netlist_fails(case, says):
    with pytest.raises(classes.ClassError, match=None) as caught:
        classes.read_devices(CASES / f"{case}.cir", "TOP")
    assert says in str(caught.value)


def test_netlist_without_the_cell_fails():
    with pytest.raises(classes.ClassError, match="no .subckt NOCELL"):
        classes.read_devices(CASES / "nested.cir", "NOCELL")


def toy(delta=0.0):
    """A toggles Y only while B is high; C drives Z alone. p floats at 0.5 V plus delta for C high while B is
    low, so that C reaches A's neighbourhood only through p's level."""
    T = classes.Transistor
    devices = [T("m1", "nmos", "Y", "A", "p"), T("m2", "nmos", "p", "B", "VSS"), T("m3", "nmos", "Z", "C", "VSS")]
    levels = {}
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                levels[a, b, c] = {"A": a * VDD, "B": b * VDD, "C": c * VDD, "Y": 0.0 if a and b else VDD,
                                   "p": 0.0 if b else 0.5 + delta * c, "Z": 0.0 if c else VDD}
    return devices, levels


def test_a_side_input_outside_the_neighbourhood_shares_a_class():
    devices, levels = toy()
    found = classes.classes(["A", "B", "C"], devices, levels, VDD)
    assert found["A"] == [[{"B": 0, "C": 0}, {"B": 0, "C": 1}], [{"B": 1, "C": 0}, {"B": 1, "C": 1}]]
    assert len(found["C"]) == 1 and len(found["C"][0]) == 4
    assert classes.when(found["C"][0]) == ""
    assert classes.when(found["A"][0]) == "!B"


@pytest.mark.parametrize("delta, count", [(0.0239, 2), (0.0241, 3)])
def test_a_level_just_past_two_percent_splits_a_class(delta, count):
    devices, levels = toy(delta)
    assert len(classes.classes(["A", "B", "C"], devices, levels, VDD)["A"]) == count


def test_a_missing_level_fails():
    devices, levels = toy()
    del levels[1, 0, 1]["p"]
    with pytest.raises(classes.ClassError, match="no level of p in input state 101"):
        classes.classes(["A", "B", "C"], devices, levels, VDD)


def test_refine_keeps_only_what_every_corner_agrees_on_in_either_order():
    devices, levels = toy()
    merged = classes.classes(["A", "B", "C"], devices, levels, VDD)
    split = classes.classes(["A", "B", "C"], *toy(0.1), VDD)
    assert len(merged["A"]) == 2 and len(split["A"]) == 3
    one, other = classes.refine([merged, split]), classes.refine([split, merged])
    for refined in (one, other):
        assert sorted(map(len, refined["A"])) == [1, 1, 2]
        assert classes.transitions(refined) == 2 * sum(len(groups) for groups in refined.values())
    assert {pin: sorted(map(str, groups)) for pin, groups in one.items()} == \
        {pin: sorted(map(str, groups)) for pin, groups in other.items()}


def test_walk_takes_one_rise_and_fall_of_each_class():
    devices, levels = toy()
    partition = classes.classes(["A", "B", "C"], devices, levels, VDD)
    steps = characterise.walk(["A", "B", "C"], partition)
    assert len(steps) == classes.transitions(partition) and all(step.measured for step in steps)
    assert steps[0].before == {"A": 0, "B": 0, "C": 0} and steps[-1].after == steps[0].before
    for pin, groups in partition.items():
        for group in groups:
            for rise in (True, False):
                hits = [s for s in steps if s.pin == pin and s.rise == rise
                        and {p: v for p, v in s.before.items() if p != pin} in group]
                assert len(hits) == 1, (pin, group, rise)


def test_walk_joins_a_class_apart_by_moves_that_measure_nothing():
    side = [{"B": b, "C": c} for b in (0, 1) for c in (0, 1)]
    partition = {"A": [[side[3]], side[:3]],
                 "B": [[{"A": a, "C": c} for a in (0, 1) for c in (0, 1)]],
                 "C": [[{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]]}
    steps = characterise.walk(["A", "B", "C"], partition)
    assert sum(not step.measured for step in steps) == 2
    assert sum(step.measured for step in steps) == classes.transitions(partition)
    for one, two in zip(steps, steps[1:]):
        assert one.after == two.before


def test_a_partition_without_an_input_fails():
    with pytest.raises(characterise.CharacteriseError, match="input C has no side-state class"):
        characterise.walk(["A", "B", "C"], {"A": [[{"B": 0, "C": 0}]], "B": [[{"A": 0, "C": 0}]]})


def measured(pin, rise, side, delay, slew=0.05):
    before = dict(side, **{pin: 0 if rise else 1})
    after = dict(side, **{pin: 1 if rise else 0})
    return Measured(Step(pin, rise, before, after), [Edge("Y", not rise, delay, slew)], 0.0, 0.0)


@pytest.mark.parametrize("standing, member, outside", [
    (0.2, 0.2041, True), (0.2, 0.2039, False), (0.2041, 0.2, True), (0.2039, 0.2, False),
    (0.1, 0.1031, True), (0.1, 0.1029, False), (0.1031, 0.1, True), (0.1029, 0.1, False),
])
def test_a_member_just_past_two_percent_and_three_ps_stands_outside(standing, member, outside):
    partition = {"A": [[{"B": 0}, {"B": 1}]]}
    class_steps = [Step("A", True, {"A": 0, "B": 0}, {"A": 1, "B": 0})]
    run = [measured("A", True, {"B": 0}, standing), measured("A", True, {"B": 1}, member)]
    rows = characterise.class_spread(partition, class_steps, run)
    assert len(rows) == 4
    assert bool(characterise.spread_outside(rows)) == outside


def test_the_widest_member_is_found_in_either_order():
    first = Spread("A", True, {"B": 0}, "Y", "delay", 0.105, 0.1)
    second = Spread("A", True, {"B": 1}, "Y", "delay", 0.2, 0.21)
    assert characterise.widest([first, second]) is first
    assert characterise.widest([second, first]) is first


def test_a_member_that_the_run_lacks_fails():
    partition = {"A": [[{"B": 0}, {"B": 1}]]}
    class_steps = [Step("A", True, {"A": 0, "B": 0}, {"A": 1, "B": 0})]
    with pytest.raises(characterise.CharacteriseError, match="no transition of A with {'B': 1}"):
        characterise.class_spread(partition, class_steps, [measured("A", True, {"B": 0}, 0.1)])


# The 4:2 compressor made of two extracted FA_1: X4 and CI reach the first adder only through S1.
PROXY, NETLIST = proxy_cell.load()


@pytest.fixture(scope="module")
def proxy(tmp_path_factory):
    netlist = NETLIST
    corner = next(c for c in characterise.corners() if c.name == "typ_1p20V_25C")
    folder = tmp_path_factory.mktemp("proxy")
    leakage = characterise.run_leakage(PROXY, corner, netlist, folder / "leakage")
    partition = characterise.partition(PROXY, netlist, [leakage], [corner.vdd])
    return netlist, corner, folder, partition


def test_compressor_classes_come_from_the_circuit(proxy):
    netlist, corner, folder, partition = proxy
    steps = characterise.walk(PROXY.inputs, partition)
    assert len(PROXY.devices) == 56
    assert classes.transitions(partition) == 112 and len(steps) == 112
    assert sum(not step.measured for step in steps) == 0
    assert [len(partition[pin]) for pin in PROXY.inputs] == [16, 16, 16, 4, 4]
    # X4's classes are S1 and CI, whatever X1 to X3 are beyond their parity
    for group in partition["X4"]:
        assert len({(state["X1"] ^ state["X2"] ^ state["X3"], state["CI"]) for state in group}) == 1


def test_every_member_of_a_compressor_class_lies_near_its_class(proxy):
    netlist, corner, folder, partition = proxy
    class_steps = characterise.walk(PROXY.inputs, partition)
    full = characterise.walk(PROXY.inputs)
    middle = characterise.grid()[len(characterise.grid()) // 2]
    found, cost = characterise.run_points(PROXY, corner, netlist, folder / "full", {12: middle}, full)
    assert len(full) == 160 and cost.evaluations > 0
    rows = characterise.class_spread(partition, class_steps, found[12])
    assert len(rows) > 160 and not characterise.spread_outside(rows)
    worst = characterise.widest(rows)
    print(f"widest spread in a class: {worst.pin} {'rise' if worst.rise else 'fall'} with {worst.side}, "
          f"{worst.output} {worst.figure} {worst.change_ns * 1000:.2f} ps of {worst.class_ns * 1000:.1f} ps, "
          f"{cost.evaluations:,} device evaluations")

    # the same run against X4's classes merged across S1 (CI low): members tens of percent off
    even, odd = ([group for group in partition["X4"]
                  if group[0]["CI"] == 0 and group[0]["X1"] ^ group[0]["X2"] ^ group[0]["X3"] == parity][0]
                 for parity in (0, 1))
    wrong = dict(partition, X4=[even + odd] + [group for group in partition["X4"] if group not in (even, odd)])
    assert characterise.spread_outside(characterise.class_spread(wrong, characterise.walk(PROXY.inputs, wrong),
                                                                 found[12]))
