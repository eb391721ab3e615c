import copy

import pytest

from edder import layout, rules, topology
from edder.layout import Drawn, LayoutError, Rect


@pytest.fixture(scope="module")
def rule_table():
    return rules.load_table()


@pytest.fixture(scope="module")
def compressor_row():
    return topology.load()["CMP42_1"]


def without(order, entry):
    return [item for item in order if item != entry]


def moved_crossing(order):
    # the crossing one column to the left
    order = without(order, "^S1")
    return order[:-1] + ["^S1", order[-1]]


@pytest.mark.parametrize("change, message", [
    (lambda row: row.pop("upper_p_order"), "a double-height row needs 'upper_p_order'"),
    (lambda row: row.update(upper_p_order=without(row["upper_p_order"], "^S1"),
                            upper_n_order=without(row["upper_n_order"], "^S1")), "['^S1'] are in one row only"),
    (lambda row: row.update(p_order=moved_crossing(row["p_order"])), "must hold each crossing in the same column"),
    (lambda row: row.update(p_order=[e.replace("^S1", "^X1") for e in row["p_order"]],
                            n_order=[e.replace("^S1", "^X1") for e in row["n_order"]]),
     "crossing '^X1' names no internal net"),
    (lambda row: row.update(**{key: without(row[key], "^S1") for key in
                               ("p_order", "n_order", "upper_p_order", "upper_n_order")}),
     "S1 is used in both rows and crosses in neither order"),
])
def test_bad_double_height_row_stops(rule_table, compressor_row, change, message):
    row = copy.deepcopy(compressor_row)
    change(row)
    with pytest.raises(topology.TopologyError) as caught:
        topology.build("CMP42_1", row, rule_table)
    assert message in str(caught.value)


def test_single_row_takes_no_upper_order_or_crossing(rule_table):
    row = copy.deepcopy(topology.load()["FA_1"])
    with pytest.raises(topology.TopologyError, match="'upper_p_order' is for the upper row"):
        topology.build("FA_1", dict(row, upper_p_order=[]), rule_table)
    row["p_order"].append("^con")
    row["n_order"].append("^con")
    with pytest.raises(topology.TopologyError, match="a single row has no other row to cross to"):
        topology.build("FA_1", row, rule_table)


def test_rows_split_by_their_orders(rule_table):
    cell = topology.build_all(rule_table, None, ["CMP42_1"])["CMP42_1"]
    lower, upper = layout.row_cells(cell)
    assert (lower.inputs, lower.outputs) == (["X1", "X2", "X3"], ["COUT"])
    assert (upper.inputs, upper.outputs) == (["X4", "CI"], ["SUM", "CARRY"])
    assert len(lower.devices) == len(upper.devices) == 28
    assert "S1" not in lower.ports + upper.ports


def test_rows_share_the_crossing_and_the_width(rule_table):
    cell = topology.build_all(rule_table, None, ["CMP42_1"])["CMP42_1"]
    template = layout.template(rule_table)
    placed = layout.place_rows(layout.row_cells(cell), template)
    crossings = [[column.x for column in columns if column.cross] for columns, *_ in placed]
    assert crossings[0] == crossings[1] and len(crossings[0]) == 1
    assert placed[0][5] == placed[1][5] and placed[0][5] % template.site_nm == 0


# rail bands

def drawing(shapes=(), metal2=(), rows=1):
    drawn = Drawn("RAILS", 4800, rows * 3780, row=3780)
    for net, rect in shapes:
        drawn.metal.setdefault(net, []).append(rect)
    drawn.upper["M2"] = list(metal2)
    return drawn


@pytest.fixture(scope="module")
def template(rule_table):
    return layout.template(rule_table)


@pytest.mark.parametrize("rows, y, net", [(1, 0, "VSS"), (1, 3780, "VDD"), (2, 3780, "VDD"), (2, 7560, "VSS")])
def test_metal1_of_another_net_in_a_rail_band_fails(template, rows, y, net):
    half = template.rail_half_nm
    below = Rect(1000, y - half - 400, 1160, y - half)
    above = Rect(1000, y + half, 1160, y + half + 400)
    layout.check_rails(drawing([("A", below), ("A", above), (net, Rect(1000, y - 100, 1160, y + 100))], rows=rows),
                       template)
    for inside in (Rect(1000, y - half - 400, 1160, y - half + 1), Rect(1000, y + half - 1, 1160, y + half + 400)):
        with pytest.raises(LayoutError, match=f"Metal1 of A .* lies in the band of the {net} rail"):
            layout.check_rails(drawing([("A", inside)], rows=rows), template)


@pytest.mark.parametrize("rows, y, net", [(1, 0, "VSS"), (1, 3780, "VDD"), (2, 3780, "VDD"), (2, 7560, "VSS")])
def test_metal2_near_a_rail_centre_fails(template, rows, y, net):
    keep = layout.RAIL_KEEP_M2_NM
    layout.check_rails(drawing(metal2=[(Rect(960, y + keep, 1160, y + keep + 400), "S1"),
                                       (Rect(960, y - keep - 400, 1160, y - keep), "S1")], rows=rows), template)
    for near in (Rect(960, y + keep - 1, 1160, y + keep + 400), Rect(960, y - keep - 400, 1160, y - keep + 1)):
        with pytest.raises(LayoutError, match=f"Metal2 of S1 .* within 0.43 um of the {net} rail's centre"):
            layout.check_rails(drawing(metal2=[(near, "S1")], rows=rows), template)


# the drawn compressor

@pytest.fixture(scope="module")
def compressor(rule_table, template):
    from edder import record
    cell = topology.build_all(rule_table, None, ["CMP42_1"])["CMP42_1"]
    drawn, _ = layout.generate(cell, template, record.load(None, set(topology.load()))["CMP42_1"])
    return cell, drawn


def test_compressor_has_three_rails_and_a_whole_middle_one(compressor, template):
    _, drawn = compressor
    assert drawn.height == 2 * template.row_nm
    assert [net for net, _ in drawn.rails(template.rail_half_nm)] == ["VSS", "VDD", "VSS"]
    layout.check_rails(drawn, template)


def test_s1_crosses_the_middle_rail_in_poly(compressor, template):
    _, drawn = compressor
    middle = template.row_nm
    # each row's half of the crossing reaches past the rail's centre into the other's
    crossing = [r for r in drawn.layers["GatPoly"] if r.y0 < middle < r.y1]
    assert len(crossing) == 2 and len({(r.x0, r.x1) for r in crossing}) == 1
    s1 = drawn.metal["S1"]
    assert any(r.y1 < middle for r in s1) and any(r.y0 > middle for r in s1)


# the routing record, row by row

@pytest.fixture(scope="module")
def compressor_record():
    from edder import record
    return record.load(None, set(topology.load()))["CMP42_1"]


def test_record_holds_each_row_apart(compressor_record):
    assert [len(row) for row in compressor_record] == [15, 15]


@pytest.mark.parametrize("change, says", [
    (lambda rows: rows[:1], "the routing record has places for 1 row and the cell 2"),
    (lambda rows: [rows[0], rows[1][:-1]], "the routing record's upper row has 14 gate pads and the row 15"),
    (lambda rows: [rows[0] + rows[0][-1:], rows[1]], "the routing record's lower row has 16 gate pads and the row 15"),
])
def test_a_record_that_does_not_fit_a_row_stops(rule_table, template, compressor_record, change, says):
    cell = topology.build_all(rule_table, None, ["CMP42_1"])["CMP42_1"]
    with pytest.raises(layout.StaleRecord) as caught:
        layout.generate(cell, template, change(compressor_record))
    assert f"CMP42_1: {says}; search again" in str(caught.value)


def test_record_with_an_unknown_key_fails(tmp_path):
    from edder import record
    path = tmp_path / "routing.toml"
    path.write_text("[CMP42_1]\npads = [[0, 1680]]\nmiddle_pads = [[0, 1680]]\n")
    with pytest.raises(record.RecordError, match="CMP42_1 has an unknown key 'middle_pads'"):
        record.load(path)
    path.write_text("[CMP42_1]\npads = [[0, 1680]]\nupper_pads = [[0]]\n")
    with pytest.raises(record.RecordError, match="CMP42_1 has no list of \\[offset, level\\] pairs under upper_pads"):
        record.load(path)


def test_record_round_trips_both_rows(tmp_path, compressor_record):
    from edder import record
    path = tmp_path / "routing.toml"
    record.write({"CMP42_1": compressor_record, "XOR2_1": [[(-85, 1680), (0, 1260)]]}, path)
    assert record.load(path) == {"CMP42_1": compressor_record, "XOR2_1": [[(-85, 1680), (0, 1260)]]}
    assert "upper_pads = [" in path.read_text()
