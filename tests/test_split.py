"""Split columns and poly bars: the gate contacts of a column whose NMOS and PMOS have different gate nets,
and the poly bar that joins one net's halves across a run of split columns."""

from pathlib import Path

import pytest

from edder import layout, rules, topology

CASES = Path(__file__).parent / "cases" / "topology"


@pytest.fixture(scope="module")
def drawn_cell():
    rule_table = rules.load_table()
    cell = topology.build_all(rule_table, CASES / "fas10_split.toml", ["FAS10_1"])["FAS10_1"]
    tech = layout.template(rule_table)
    columns, p_sides, n_sides, p_breaks, n_breaks, width = layout.place(cell, tech)
    drawn, terminals = layout.draw_devices(cell, tech, columns, p_sides, n_sides, p_breaks, n_breaks, width)
    return cell, tech, columns, drawn, terminals, width


def legal_choices(tech, gates, count=8):
    found = []
    for choice in layout._pad_choices(tech, gates):
        if layout._pads_legal(tech, gates, choice):
            found.append(list(choice))
        if len(found) == count:
            break
    return found


def test_split_columns_get_a_contact_for_each_half(drawn_cell):
    cell, tech, columns, *_ = drawn_cell
    split = [index for index, column in enumerate(columns) if column.split]
    assert split == [4, 5, 6, 7, 8, 9, 10]
    gates = layout.gate_pads(columns)
    for index in split:
        halves = [(g.part, g.net) for g in gates if g.column == index]
        assert halves == [("n", columns[index].n_device.gate), ("p", columns[index].p_device.gate)]


def test_bar_keeps_a_contact_at_its_two_ends_only(drawn_cell):
    cell, tech, columns, *_ = drawn_cell
    gates = layout.gate_pads(columns, cell.bars)
    on_bar = [(g.column, g.part) for g in gates if g.net == "x"]
    # x is a half of columns 5 to 10; the bar joins them, and 5 and 10 keep their contacts
    assert on_bar == [(5, "n"), (10, "n")]
    assert {g.bar for g in gates if g.net == "x"} == {("x", 5, 10)}
    assert len(gates) == 16


@pytest.mark.parametrize("case, message", [
    ("bar_on_a_port", "bar net 'A' is not an internal gate net"),
    ("bar_not_a_gate", "bar net 'an' is not an internal gate net"),
])
def test_bar_names_an_internal_gate_net(case, message):
    with pytest.raises(topology.TopologyError) as caught:
        topology.build_all(rules.load_table(), CASES / f"{case}.toml")
    assert message in str(caught.value)


def test_bar_net_without_a_run_of_split_columns_fails(drawn_cell):
    cell, tech, columns, *_ = drawn_cell
    row = topology.build_all(rules.load_table(), CASES / "bar_without_run.toml")["FAS10_1"]
    with pytest.raises(layout.LayoutError, match="bar net bb is not a gate in two or more adjacent split columns"):
        layout.gate_pads(columns, row.bars)


def test_split_contacts_keep_gat_b_and_nmos_below(drawn_cell):
    cell, tech, columns, *_ = drawn_cell
    gates = layout.gate_pads(columns, cell.bars)
    choice = legal_choices(tech, gates, 1)[0]
    n, p = [i for i, g in enumerate(gates) if g.column == 4]       # B below, bb above; no bar here
    for low, high, legal in ((1260, 2100, True), (1680, 2100, False), (2100, 1260, False), (1680, 2520, True)):
        placed = list(choice)
        placed[n], placed[p] = (0, low), (0, high)
        assert layout._pads_legal(tech, gates, placed) is legal, (low, high)


def test_every_choice_keeps_split_halves_apart(drawn_cell):
    cell, tech, columns, *_ = drawn_cell
    gates = layout.gate_pads(columns, cell.bars)
    choices = legal_choices(tech, gates)
    assert choices
    for choice in choices:
        for index, (a, b) in enumerate(zip(gates, gates[1:])):
            if a.column == b.column:
                assert choice[index + 1][1] - choice[index][1] >= layout._split_gap(tech)


def test_bar_lies_between_the_other_net_contacts(drawn_cell):
    cell, tech, columns, *_ = drawn_cell
    gates = layout.gate_pads(columns, cell.bars)
    choice = legal_choices(tech, gates, 1)[0]
    bar = ("x", 5, 10)
    lone = [i for i, g in enumerate(gates) if g.net == "xb" and g.part == "n" and 5 < g.column < 10]
    assert len(lone) == 2
    keep = tech.pad_half + tech.rules["Gat.b"] + tech.rules["Gat.a"] // 2
    # the highest contact below the bar sets its lowest place, whichever column holds it
    for first, second in ((1260, 1680), (1680, 1260)):
        placed = list(choice)
        placed[lone[0]], placed[lone[1]] = (0, first), (0, second)
        left, right, y = layout._bar(tech, gates, placed, bar)
        assert y >= 1680 + keep
        assert (left, right) == (columns[5].x - 65, columns[10].x + 65)
    # a contact of xb below the bar higher than one of xb above it leaves no room
    placed = list(choice)
    above = next(i for i, g in enumerate(gates) if g.net == "xb" and g.part == "p" and 5 <= g.column <= 10)
    placed[lone[0]], placed[above] = (0, 2100), (0, 2100)
    assert layout._bar(tech, gates, placed, bar) is None
    assert not layout._pads_legal(tech, gates, placed)
