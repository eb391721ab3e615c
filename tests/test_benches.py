import dataclasses
import itertools
import re
import shutil
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
BENCHES = REPOSITORY / "benches"
CASES = Path(__file__).parent / "cases" / "benches"
sys.path.insert(0, str(BENCHES))

import restore  # noqa: E402
import spec_bench  # noqa: E402
import table_one_bench  # noqa: E402
import walks  # noqa: E402

VDD = 1.2
STEPS_PER_VECTOR = 100
STEP = restore.PERIOD / STEPS_PER_VECTOR
SETTLE_STEPS = int(STEPS_PER_VECTOR * restore.SETTLE_SHARE)
XOR_WALK = restore.CELLS["XOR2_1"].walk
FA_THRESHOLDS = [0.60, 0.58, 0.61, 0.62, 0.59, 0.64, 0.60, 0.66]


# Synthetic bench output

def node_levels(walk, function, overrides=None):
    levels = [function(*vector) * VDD for vector in walk]
    for index, level in (overrides or {}).items():
        levels[index] = level
    return levels


def trace(levels, drift=None):
    """One sample every STEP; drift = (vector, volts) ramps that vector's settling window."""
    values = []
    for step in range(STEPS_PER_VECTOR * len(levels) + 1):
        vector = max(0, (step - 1) // STEPS_PER_VECTOR)
        value = levels[vector]
        if drift and drift[0] == vector:
            into_window = step - ((vector + 1) * STEPS_PER_VECTOR - SETTLE_STEPS)
            if into_window > 0:
                value += drift[1] * into_window / SETTLE_STEPS
        values.append(value)
    return values


def pattern_functions(cell):
    functions = {}
    for position, net in enumerate(cell.inputs):
        functions[f"v({net}n)"] = lambda *vector, position=position: 1 - vector[position]
    for net, function in cell.outputs.items():
        functions[f"v({net})"] = function
    for node, function in cell.restores.items():
        functions[f"v(xdut.{node})"] = function
    return functions


def write_pattern(folder, cell_name, levels=None, drift=None, leave_out=(), walk=None):
    """levels = {probe: {vector: volts}} overrides the logic levels; drift = {probe: (vector, volts)}; walk, the
    vectors of one segment, in place of the cell's whole walk."""
    cell = restore.CELLS[cell_name]
    walk = cell.walk if walk is None else walk
    columns = {"v(vdd)": [VDD] * (STEPS_PER_VECTOR * len(walk) + 1)}
    for probe, function in pattern_functions(cell).items():
        if probe not in leave_out:
            overrides = (levels or {}).get(probe)
            columns[probe] = trace(node_levels(walk, function, overrides), (drift or {}).get(probe))
    rows = [" time " + " ".join(columns)]
    for step in range(len(columns["v(vdd)"])):
        rows.append(" ".join(f"{value:.10e}" for value in [step * STEP] + [column[step] for column in columns.values()]))
    (Path(folder) / "pattern.txt").write_text("\n".join(rows) + "\n")


def stage_count(cell_name):
    return sum(len(pairs) for pairs in restore.CELLS[cell_name].stages.values())


def write_threshold(folder, cell_name, thresholds):
    """One threshold for each stage pair, in the order of the cell's restore nodes."""
    cell = restore.CELLS[cell_name]
    pairs = [pair for node in cell.restores for pair in cell.stages[node]]
    assert len(pairs) == len(thresholds)
    names = [name for pair in pairs for name in pair]
    rows = [" v-sweep " + " ".join(names)]
    for step in range(101):
        sweep = step / 100
        node = sweep * VDD
        fields = [sweep]
        for threshold in thresholds:
            fields += [node, min(VDD, max(0.0, threshold + 20 * (threshold - node)))]
        rows.append(" ".join(f"{value:.10e}" for value in fields))
    (Path(folder) / "threshold.txt").write_text("\n".join(rows) + "\n")


def run_main(folder, cell_name, monkeypatch, capsys):
    code = spec_bench.report(Path(folder), cell_name)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


@pytest.fixture
def xor_folder(tmp_path):
    write_pattern(tmp_path, "XOR2_1")
    write_threshold(tmp_path, "XOR2_1", [0.60, 0.62, 0.64])
    return tmp_path


# Figures

@pytest.mark.parametrize("cell_name, thresholds, margin", [
    ("XOR2_1", [0.60, 0.62, 0.64], 0.56),
    ("XNOR2_1", [0.58, 0.55, 0.57], 0.55),
    ("FA_1", FA_THRESHOLDS, 0.54),
])
def test_rail_to_rail_cell(tmp_path, monkeypatch, capsys, cell_name, thresholds, margin):
    write_pattern(tmp_path, cell_name)
    write_threshold(tmp_path, cell_name, thresholds)
    code, figures, _ = run_main(tmp_path, cell_name, monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx(1.0)
    assert figures["restore_margin_v"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("cell_name, probe, vector", [("XOR2_1", "v(y)", 1), ("FA_1", "v(cout)", 11)])
@pytest.mark.parametrize("worst_one, below", [(0.95 * VDD - 1e-4, True), (0.95 * VDD + 1e-4, False)])
def test_swing_just_past_its_limit_is_printed_unrounded(
    tmp_path, monkeypatch, capsys, cell_name, probe, vector, worst_one, below
):
    write_pattern(tmp_path, cell_name, levels={probe: {vector: worst_one}})
    write_threshold(tmp_path, cell_name, [0.6] * stage_count(cell_name))
    code, figures, _ = run_main(tmp_path, cell_name, monkeypatch, capsys)
    assert code == 0
    assert (figures["swing_frac"] < 0.95) is below


@pytest.mark.parametrize("cell_name, probe, vector", [("XOR2_1", "v(xdut.nx)", 1), ("FA_1", "v(xdut.sn)", 1)])
@pytest.mark.parametrize("worst_zero, below", [(0.5 + 1e-4, True), (0.5 - 1e-4, False)])
def test_margin_just_past_its_limit_is_printed_unrounded(
    tmp_path, monkeypatch, capsys, cell_name, probe, vector, worst_zero, below
):
    write_pattern(tmp_path, cell_name, levels={probe: {vector: worst_zero}})
    write_threshold(tmp_path, cell_name, [0.6] * stage_count(cell_name))
    code, figures, _ = run_main(tmp_path, cell_name, monkeypatch, capsys)
    assert code == 0
    assert (figures["restore_margin_v"] < 0.1) is below


def test_levels_are_classified_by_function(tmp_path, monkeypatch, capsys):
    # vector 1 (AB = 01) should give Y = 1; a Y stuck low there is a worst logic 1 of 0 V
    write_pattern(tmp_path, "XOR2_1", levels={"v(y)": {1: 0.0}})
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, _ = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx(0.0, abs=1e-9)


def test_full_adder_levels_are_classified_by_function(tmp_path, monkeypatch, capsys):
    # vector 11 (A B CI = 110) should give COUT = 1 and SUM = 0; the two swapped
    # look rail to rail to a reading by level
    walk = restore.CELLS["FA_1"].walk
    assert walk[11] == (1, 1, 0)
    write_pattern(tmp_path, "FA_1", levels={"v(cout)": {11: 0.0}, "v(sum)": {11: VDD}})
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx(-1.0, abs=1e-9)


# Worst picks, in both orders

@pytest.mark.parametrize("first, second", [(1.10, 1.15), (1.15, 1.10)])
def test_worst_logic_one_is_the_least(first, second):
    spans = [(VDD, VDD)] * len(XOR_WALK)
    spans[1], spans[6] = (first, first), (second, second)
    assert restore.worst_levels(spans, restore.CELLS["XOR2_1"].outputs["y"], XOR_WALK)[0] == 1.10


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_logic_zero_is_the_greatest(first, second):
    spans = [(0.0, 0.0)] * len(XOR_WALK)
    spans[0], spans[3] = (first, first), (second, second)
    assert restore.worst_levels(spans, restore.CELLS["XOR2_1"].outputs["y"], XOR_WALK)[1] == 0.08


@pytest.mark.parametrize("thresholds", [[0.5, 0.7], [0.7, 0.5]])
def test_margin_takes_the_worst_threshold_on_each_side(thresholds):
    assert restore.restore_margin(1.0, 0.1, thresholds) == pytest.approx(0.3)
    assert restore.restore_margin(0.9, 0.3, thresholds) == pytest.approx(0.2)


@pytest.mark.parametrize("thresholds", [[0.60, 0.62, 0.66], [0.66, 0.62, 0.60]])
def test_bench_takes_the_worst_side_state(tmp_path, monkeypatch, capsys, thresholds):
    write_pattern(tmp_path, "XOR2_1", levels={"v(xdut.nx)": {1: 0.5}})
    write_threshold(tmp_path, "XOR2_1", thresholds)
    code, figures, _ = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code == 0
    assert figures["restore_margin_v"] == pytest.approx(0.10, abs=1e-3)


@pytest.mark.parametrize("sum_one, cout_zero", [(1.10, 0.04), (1.16, 0.08)])
@pytest.mark.parametrize("swapped", [False, True])
def test_swing_takes_the_worst_of_both_outputs(tmp_path, monkeypatch, capsys, sum_one, cout_zero, swapped):
    # vector 1 (001) has SUM = 1 and COUT = 0, vector 11 (110) the opposite
    levels = {"v(sum)": {1: sum_one}, "v(cout)": {1: cout_zero}}
    if swapped:
        levels = {"v(cout)": {11: sum_one}, "v(sum)": {11: cout_zero}}
    write_pattern(tmp_path, "FA_1", levels=levels)
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx((sum_one - cout_zero) / VDD)


@pytest.mark.parametrize("con_zero, sn_zero", [(0.52, 0.45), (0.50, 0.47)])
def test_margin_takes_the_worst_restore_node(tmp_path, monkeypatch, capsys, con_zero, sn_zero):
    # vector 11 (110) has con = 0, vector 1 (001) has sn = 0
    write_pattern(tmp_path, "FA_1", levels={"v(xdut.con)": {11: con_zero}, "v(xdut.sn)": {1: sn_zero}})
    write_threshold(tmp_path, "FA_1", [0.60] * 7 + [0.55])
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0
    assert figures["restore_margin_v"] == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("stage", range(7))
def test_every_stage_on_con_counts(tmp_path, monkeypatch, capsys, stage):
    thresholds = [0.60] * 8
    thresholds[stage] = 0.70
    write_pattern(tmp_path, "FA_1", levels={"v(xdut.con)": {0: 0.85}})
    write_threshold(tmp_path, "FA_1", thresholds)
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0
    assert figures["restore_margin_v"] == pytest.approx(0.15, abs=1e-3)


# Settling

@pytest.mark.parametrize("cell_name, node", [
    ("XOR2_1", "v(y)"),
    ("XOR2_1", "v(xdut.nx)"),
    ("FA_1", "v(sum)"),
    ("FA_1", "v(cout)"),
    ("FA_1", "v(xdut.con)"),
    ("FA_1", "v(xdut.sn)"),
])
@pytest.mark.parametrize("share, voided", [(0.049, False), (0.051, True)])
def test_a_node_that_moves_in_its_window_voids_the_run(tmp_path, monkeypatch, capsys, cell_name, node, share, voided):
    write_pattern(tmp_path, cell_name, drift={node: (4, -share * VDD)})
    write_threshold(tmp_path, cell_name, [0.6] * stage_count(cell_name))
    code, figures, error = run_main(tmp_path, cell_name, monkeypatch, capsys)
    if voided:
        assert code != 0 and not figures
        assert "has not settled" in error
    else:
        assert code == 0 and set(figures) == {"swing_frac", "restore_margin_v"}


def test_only_the_last_share_of_a_vector_is_judged():
    time = [step * STEP for step in range(STEPS_PER_VECTOR * len(XOR_WALK) + 1)]
    values = [0.0] * len(time)
    edge = STEPS_PER_VECTOR - SETTLE_STEPS - 1
    values[edge] = VDD
    spans = restore.windows(time, values, XOR_WALK)
    assert spans[0] == (0.0, 0.0)
    values[edge + 2] = VDD
    assert restore.windows(time, values, XOR_WALK)[0] == (0.0, VDD)


# Missing or garbled input

def test_missing_pattern_fails(tmp_path, monkeypatch, capsys):
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, error = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "pattern.txt" in error


def test_missing_threshold_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "XOR2_1")
    code, figures, error = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "threshold.txt" in error


def test_garbled_pattern_fails(xor_folder, monkeypatch, capsys):
    path = xor_folder / "pattern.txt"
    rows = path.read_text().splitlines()
    rows[100] = (CASES / "garbled_row.txt").read_text().strip()
    path.write_text("\n".join(rows) + "\n")
    code, figures, error = run_main(xor_folder, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "unparsed line" in error


def test_pattern_without_the_restore_probe_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "XOR2_1")
    write_threshold(tmp_path, "XNOR2_1", [0.6, 0.6, 0.6])
    code, figures, error = run_main(tmp_path, "XNOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "v(xdut.nd)" in error


@pytest.mark.parametrize("probe", ["v(cin)", "v(cout)", "v(xdut.sn)"])
def test_full_adder_pattern_without_a_probe_fails(tmp_path, monkeypatch, capsys, probe):
    write_pattern(tmp_path, "FA_1", leave_out=[probe])
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures and probe in error


def test_threshold_without_a_side_state_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "FA_1")
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    path = tmp_path / "threshold.txt"
    path.write_text(path.read_text().replace("v(xside101.sn)", "v(xside111.sn)"))
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures and "v(xside101.sn)" in error


def test_run_that_stops_early_fails(xor_folder, monkeypatch, capsys):
    path = xor_folder / "pattern.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-300]) + "\n")
    code, figures, error = run_main(xor_folder, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "before the pattern does" in error


def test_full_adder_run_of_the_two_input_length_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "FA_1")
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    path = tmp_path / "pattern.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:STEPS_PER_VECTOR * len(XOR_WALK) + 2]) + "\n")
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures and "before the pattern does" in error


def test_stimulus_off_the_walk_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "XOR2_1", levels={"v(an)": dict(enumerate(node_levels(XOR_WALK, lambda a, b: a)))})
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, error = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "v(an)" in error


def test_full_adder_carry_stimulus_off_the_walk_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "FA_1", levels={"v(cin)": {1: VDD}})
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures and "v(cin)" in error


@pytest.mark.parametrize("values", [[1.2, 1.25, 1.2], [0.0, 0.0], [-1.2, -1.2], [1.2, 1.2 * (1 + 1.1e-6)]])
def test_supply_that_moves_or_is_not_positive_fails(values):
    with pytest.raises(restore.MeasureError, match="not a constant positive supply"):
        restore.supply(values)


def test_supply_within_a_millionth_is_taken():
    assert restore.supply([1.2, 1.2 * (1 + 0.9e-6), 1.2]) == 1.2


def test_sweep_that_does_not_invert_fails():
    data = restore.read_columns(CASES / "flat_threshold.txt", ["v(xside00.nx)", "v(y00)"])
    with pytest.raises(restore.MeasureError, match="does not invert"):
        restore.switching_threshold(data["v(xside00.nx)"], data["v(y00)"])


def test_full_adder_side_state_that_does_not_invert_fails(tmp_path, monkeypatch, capsys):
    # a threshold above the sweep holds sn at vdd, as a series stack left on would
    thresholds = list(FA_THRESHOLDS)
    thresholds[3] = 1.5
    write_pattern(tmp_path, "FA_1")
    write_threshold(tmp_path, "FA_1", thresholds)
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures and "does not invert" in error


def test_unknown_cell_fails(xor_folder, monkeypatch, capsys):
    code, figures, error = run_main(xor_folder, "NOCELL_1", monkeypatch, capsys)
    assert code != 0 and not figures and "NOCELL_1" in error


@pytest.mark.parametrize("unset", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys, unset):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv(unset)
    assert spec_bench.main(["spec_bench.py", "XOR2_1"]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and unset in captured.err


def test_bench_of_an_unknown_cell_fails(capsys):
    assert spec_bench.main(["spec_bench.py", "NOCELL_1"]) != 0
    assert capsys.readouterr().out == ""


def test_bench_in_signoff_prints_both_figures(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))

    def simulated(folder, decks):
        assert set(decks) == {"pattern", "threshold"}
        write_pattern(folder, "XOR2_1")
        write_threshold(folder, "XOR2_1", [0.60, 0.62, 0.64])

    monkeypatch.setattr(spec_bench, "simulate", simulated)
    assert spec_bench.main(["spec_bench.py", "XOR2_1"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["swing_frac"]) == pytest.approx(1.0)
    assert float(figures["restore_margin_v"]) == pytest.approx(0.56, abs=1e-3)


def test_table_one_bench_in_signoff_counts_the_rows(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    calls = []

    def simulated(netlist, cell, steering, folder, vdd, header):
        calls.append((cell, steering, vdd))
        tableone = table_one_bench.tableone
        rows = [tableone.Row(a, b, ci, {}, {}, "right") for ci, b, a in tableone.ROWS]
        rows[5].verdict = "missing"
        return rows

    monkeypatch.setattr(table_one_bench.tableone, "run", simulated)
    assert table_one_bench.main(["table_one_bench.py", "FAS10_1"]) == 0
    assert calls == [("FAS10_1", "x", 1.08)]
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["table1_right_rows = 7", "table1_missing_rows = 1"]


def test_table_one_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert table_one_bench.main(["table_one_bench.py", "FAS10_1"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


# Simulation failures

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spec_bench.BenchError, match="ngspice does not start"):
        spec_bench.simulate(tmp_path, {"pattern": "* empty\n.end\n"})


@pytest.mark.parametrize("deck, says", [
    ("* missing include\n.include nofile.spice\n.end\n", "nofile"),
    ((CASES / "stopped_transient.sp").read_text(), "Timestep too small"),
])
def test_simulation_error_fails_even_when_ngspice_exits_zero(tmp_path, deck, says):
    with pytest.raises(spec_bench.BenchError) as caught:
        spec_bench.simulate(tmp_path, {"threshold": "* fine\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n", "pattern": deck})
    assert "pattern.sp" in str(caught.value) and "threshold.sp" not in str(caught.value)
    assert says.lower() in str(caught.value).lower()


# Walks and stages against the cells

@pytest.mark.parametrize("width", [2, 3, 5])
def test_walk_holds_every_ordered_pair_once(width):
    walk = {2: restore.TWO_INPUT_WALK, 3: restore.THREE_INPUT_WALK, 5: restore.CELLS["CMP42_1"].walk}[width]
    pairs = list(zip(walk, walk[1:]))
    vectors = list(itertools.product((0, 1), repeat=width))
    assert sorted(pairs) == sorted(itertools.permutations(vectors, 2))
    assert walk[0] == walk[-1] == (0,) * width


@pytest.mark.parametrize("cell_name", sorted(restore.CELLS))
def test_cell_walk_matches_its_inputs(cell_name):
    cell = restore.CELLS[cell_name]
    assert all(len(vector) == len(cell.inputs) for vector in cell.walk)
    assert set(cell.stages) == set(cell.restores)


def test_sum_stage_sweeps_every_state_that_inverts_con():
    # mirror sum-bar stage: the series stacks on A B CI, and con through the
    # parallel A B CI on each side
    def inverts_con(a, b, ci):
        def pulls_down(con):
            return (a & b & ci) | (con & (a | b | ci))

        def pulls_up(con):
            return ((1 - a) & (1 - b) & (1 - ci)) | ((1 - con) & ((1 - a) | (1 - b) | (1 - ci)))

        return pulls_down(1) and not pulls_up(1) and pulls_up(0) and not pulls_down(0)

    expected = {
        f"v(xside{restore.state_name(state)}.sn)"
        for state in itertools.product((0, 1), repeat=3) if inverts_con(*state)
    }
    swept = {output for _, output in restore.CELLS["FA_1"].stages["con"] if output.startswith("v(xside")}
    copies = {copy.label: copy for copy in restore.CELLS["FA_1"].copies}
    assert {restore.state_name(copies[label].state) for label in copies if label.startswith("side")} == {
        output[len("v(xside"):-len(".sn)")] for output in swept}
    assert swept == expected and len(expected) == 6


def test_each_compressor_core_sweeps_the_full_adders_side_states():
    # the lower core adds X1 X2 X3, the upper S1 X4 CI, with S1 = X1 ^ X2 ^ X3
    full_adder = {copy.state for copy in restore.CELLS["FA_1"].copies if copy.label.startswith("side")}
    copies = restore.CELLS["CMP42_1"].copies
    lower = {copy.state[:3] for copy in copies if copy.label.startswith("lower") and copy.forced == ("con1",)}
    upper = {(copy.state[0] ^ copy.state[1] ^ copy.state[2],) + copy.state[3:]
             for copy in copies if copy.label.startswith("upper") and copy.forced == ("con2",)}
    assert lower == upper == full_adder and len(copies) == 13
    stages = restore.CELLS["CMP42_1"].stages
    assert {output for _, output in stages["con1"][1:]} == {f"v(x{copy.label}.sn1)" for copy in copies
                                                            if copy.label.startswith("lower")}
    assert {output for _, output in stages["con2"][1:]} == {f"v(x{copy.label}.sn2)" for copy in copies
                                                            if copy.label.startswith("upper")}
    assert stages["sn1"] == (("v(xinv.sn1)", "v(xinv.s1)"),)
    assert [stages[node][0][1] for node in ("con1", "con2", "sn2")] == ["v(cout_inv)", "v(carry_inv)", "v(sum_inv)"]


@pytest.mark.parametrize("vector", list(itertools.product((0, 1), repeat=5)))
def test_compressor_functions(vector):
    cell = restore.CELLS["CMP42_1"]
    x1, x2, x3, x4, ci = vector
    s1 = x1 ^ x2 ^ x3
    assert x1 + x2 + x3 + x4 + ci == (cell.outputs["sum"](*vector) + 2 * cell.outputs["carry"](*vector)
                                      + 2 * cell.outputs["cout"](*vector))
    assert cell.outputs["cout"](*vector) == int(x1 + x2 + x3 >= 2)
    assert cell.outputs["carry"](*vector) == int(s1 + x4 + ci >= 2)
    assert [cell.restores[node](*vector) for node in ("con1", "sn1", "con2", "sn2")] == [
        1 - cell.outputs["cout"](*vector), 1 - s1, 1 - cell.outputs["carry"](*vector), 1 - cell.outputs["sum"](*vector)]


# Decks against the walk

def deck_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def seconds(text):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def pwl_points(lines, source):
    line = next(line for line in lines if line.split()[0] == source)
    tokens = re.search(r"PWL\((.*)\)", line).group(1).split()
    levels = {"{vdd}": 1, "0": 0}
    return [(seconds(time), levels[level]) for time, level in zip(tokens[::2], tokens[1::2])]


def pwl_level(points, moment):
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= moment <= end:
            return first + (second - first) * (moment - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("cell_name", sorted(restore.CELLS))
def test_deck_follows_the_walk(cell_name):
    lines = deck_lines(spec_bench.pattern_deck(cell_name, "header.spice", "cells.spice"))
    cell = restore.CELLS[cell_name]
    assert lines[:2] == [".include header.spice", ".include cells.spice"]
    for column, net in enumerate(cell.inputs):
        source = f"V{net.upper()}N"
        points = pwl_points(lines, source)
        for index, vector in enumerate(cell.walk):
            settle = (index + 1 - restore.SETTLE_SHARE / 2) * restore.PERIOD
            assert pwl_level(points, settle) == 1 - vector[column], f"{source} in vector {index}"
        for (start, first), (end, second) in zip(points, points[1:]):
            if first != second:
                assert end - start == pytest.approx(125e-12)
        assert f"XDRIVE{net.upper()} {net} {net}n vdd vss sg13g2_inv_1" in lines
    assert f"XDUT {' '.join(cell.inputs)} {' '.join(cell.outputs)} vdd vss {cell_name}" in lines
    for net in cell.outputs:
        assert f"C{net.upper()} {net} vss 20f" in lines
    stop = len(cell.walk) * restore.PERIOD
    transient = next(line for line in lines if line.startswith("tran "))
    assert seconds(transient.split()[2]) == pytest.approx(stop)
    assert transient.split()[4] == spec_bench.MAX_STEP
    # the deck carries the cell and its drivers only, and saves just what the measurement reads
    assert [line.split()[0] for line in lines if line[0] in "XE"] == (
        [f"XDRIVE{net.upper()}" for net in cell.inputs] + ["XDUT"])
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata pattern.txt")).split()[2:]
    assert [f"v({name})" for name in saved] == written
    assert set(written) == {"v(vdd)"} | {f"v({net}n)" for net in cell.inputs} | {
        f"v({net})" for net in cell.outputs} | {f"v(xdut.{node})" for node in cell.restores}


@pytest.mark.parametrize("cell_name", sorted(restore.CELLS))
def test_deck_forces_the_restore_node_in_every_side_state(cell_name):
    lines = deck_lines(spec_bench.threshold_deck(cell_name, "header.spice", "cells.spice"))
    cell = restore.CELLS[cell_name]
    rails = {0: "vss", 1: "vdd"}
    forced = {
        line.split()[1] for line in lines
        if line.startswith("EFORCE") and line.split()[2:] == ["0", "sweep", "0", "{vdd}"]
    }
    copies = {line.split()[0] for line in lines if line.startswith("X")}
    assert copies == {f"X{copy.label.upper()}" for copy in cell.copies}
    for node, pairs in cell.stages.items():
        for probe, output in pairs:
            assert probe[2:-1] in forced
            label = re.fullmatch(rf"v\(x(\w+)\.{node}\)", probe).group(1)
            copy = next(copy for copy in cell.copies if copy.label == label)
            outputs = " ".join(f"{net}_{label}" for net in cell.outputs)
            ties = " ".join(rails[bit] for bit in copy.state)
            assert f"X{label.upper()} {ties} {outputs} vdd vss {cell_name}" in lines
            assert output.startswith(f"v(x{label}.") or output[2:-1] in outputs.split()
    written = next(line for line in lines if line.startswith("wrdata threshold.txt")).split()[2:]
    assert set(written) == {name for pairs in cell.stages.values() for pair in pairs for name in pair}


@pytest.mark.parametrize("cell_name", sorted(restore.CELLS))
def test_cell_ports_follow_the_topology_table(cell_name):
    from edder import rules, topology
    cell = topology.build_all(rules.load_table(), names=[cell_name])[cell_name]
    bench = restore.CELLS[cell_name]
    assert [net.upper() for net in bench.inputs] == cell.inputs
    assert [net.upper() for net in bench.outputs] == cell.outputs
    assert sorted(bench.restores) == sorted(cell.restore)


# The pair walk and its segments

@pytest.mark.parametrize("width, pairs", [(1, 2), (2, 12), (3, 56), (4, 240), (5, 992)])
def test_the_pair_walk_takes_every_ordered_pair_once_from_and_to_all_low(width, pairs):
    walk = walks.pair_walk(width)
    low = (0,) * width
    taken = list(zip(walk, walk[1:]))
    every = set(itertools.permutations(itertools.product((0, 1), repeat=width), 2))
    assert len(taken) == pairs and set(taken) == every and len(set(taken)) == len(taken)
    assert walk[0] == low and walk[-1] == low


def test_the_three_input_pair_walk_is_the_full_adders_own():
    assert tuple(walks.pair_walk(3)) == restore.THREE_INPUT_WALK


def test_no_inputs_give_no_walk():
    with pytest.raises(walks.WalkError):
        walks.pair_walk(0)


@pytest.mark.parametrize("count", [1, 3, 4, 56])
def test_segments_take_every_pair_once_each_from_where_the_last_ended(count):
    walk = walks.pair_walk(3)
    cuts = walks.segments(walk, count)
    assert len(cuts) == count and cuts[0][0] == 0
    taken = [pair for _, vectors in cuts for pair in zip(vectors, vectors[1:])]
    assert taken == list(zip(walk, walk[1:]))
    for (first, vectors), (following, after) in zip(cuts, cuts[1:]):
        assert following == first + len(vectors) - 1 and after[0] == vectors[-1]


@pytest.mark.parametrize("count", [0, 57])
def test_a_segment_count_outside_the_pairs_fails(count):
    with pytest.raises(walks.WalkError, match="do not cut"):
        walks.segments(walks.pair_walk(3), count)


def test_the_compressor_walks_in_four_segments_of_248_pairs():
    runs = restore.pattern_runs(restore.CELLS["CMP42_1"])
    assert [(place, first, len(vectors) - 1) for place, first, vectors in runs] == [
        ("segment1", 0, 248), ("segment2", 248, 248), ("segment3", 496, 248), ("segment4", 744, 248)]


# Segmented runs

def cut(monkeypatch, cell_name, count):
    monkeypatch.setitem(restore.CELLS, cell_name, dataclasses.replace(restore.CELLS[cell_name], segments=count))
    return restore.pattern_runs(restore.CELLS[cell_name])


def write_segments(folder, cell_name, levels=None, drift=None):
    """One pattern file a segment; levels and drift are keyed by segment number, then as write_pattern's."""
    for number, (place, _, vectors) in enumerate(restore.pattern_runs(restore.CELLS[cell_name]), 1):
        (Path(folder) / place).mkdir(exist_ok=True)
        write_pattern(Path(folder) / place, cell_name, levels=(levels or {}).get(number),
                      drift=(drift or {}).get(number), walk=vectors)


def where(vectors, function, level):
    return next(index for index, vector in enumerate(vectors) if function(*vector) == level)


def test_segments_give_the_figures_of_one_run(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "FA_1")
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    _, whole, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    cut(monkeypatch, "FA_1", 2)
    write_segments(tmp_path, "FA_1")
    (tmp_path / "pattern.txt").unlink()
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0 and figures == whole and figures["restore_margin_v"] == pytest.approx(0.54, abs=1e-3)


def test_compressor_rail_to_rail_over_its_segments(tmp_path, monkeypatch, capsys):
    thresholds = [0.60] * stage_count("CMP42_1")
    thresholds[9] = 0.67
    write_segments(tmp_path, "CMP42_1")
    write_threshold(tmp_path, "CMP42_1", thresholds)
    code, figures, _ = run_main(tmp_path, "CMP42_1", monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx(1.0)
    assert figures["restore_margin_v"] == pytest.approx(0.53, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.10, 1.15), (1.15, 1.10)])
def test_worst_logic_one_is_the_least_over_segments(tmp_path, monkeypatch, capsys, first, second):
    runs = cut(monkeypatch, "FA_1", 2)
    function = restore.CELLS["FA_1"].outputs["sum"]
    levels = {number: {"v(sum)": {where(vectors, function, 1): level}}
              for number, (_, _, vectors), level in zip((1, 2), runs, (first, second))}
    write_segments(tmp_path, "FA_1", levels)
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0 and figures["swing_frac"] == pytest.approx(1.10 / VDD)


@pytest.mark.parametrize("first, second", [(0.45, 0.50), (0.50, 0.45)])
def test_worst_logic_zero_is_the_greatest_over_segments(tmp_path, monkeypatch, capsys, first, second):
    runs = cut(monkeypatch, "FA_1", 2)
    function = restore.CELLS["FA_1"].restores["con"]
    levels = {number: {"v(xdut.con)": {where(vectors, function, 0): level}}
              for number, (_, _, vectors), level in zip((1, 2), runs, (first, second))}
    write_segments(tmp_path, "FA_1", levels)
    write_threshold(tmp_path, "FA_1", [0.60] * 8)
    code, figures, _ = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code == 0 and figures["restore_margin_v"] == pytest.approx(0.10, abs=1e-3)


def test_a_node_that_moves_names_its_vector_in_the_whole_walk(tmp_path, monkeypatch, capsys):
    runs = cut(monkeypatch, "FA_1", 2)
    write_segments(tmp_path, "FA_1", drift={2: {"v(cout)": (4, 0.1 * VDD)}})
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures
    assert "segment 2 of 2 (segment2): v(cout) moves" in error and f"vector {runs[1][1] + 4} " in error


def test_a_missing_segment_fails(tmp_path, monkeypatch, capsys):
    cut(monkeypatch, "FA_1", 3)
    write_segments(tmp_path, "FA_1")
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    shutil.rmtree(tmp_path / "segment2")
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures
    assert error.count("\n") == 1 and "segment 2 of 3" in error and "no such file" in error


def garble(rows):
    rows[100] = " ".join(["1.0e-9"] * (len(rows[0].split()) - 1) + ["1.2x"])
    return rows


def stop_early(rows):
    return rows[:-300]


def raise_supply(rows):
    column = rows[0].split().index("v(vdd)")
    return [rows[0]] + [" ".join(f"{VDD * 1.01:.10e}" if place == column else field
                                 for place, field in enumerate(row.split())) for row in rows[1:]]


@pytest.mark.parametrize("segment, damage, says", [
    (1, garble, ("segment 1 of 2", "unparsed line")),
    (2, stop_early, ("segment 2 of 2", "before the pattern does")),
    (2, raise_supply, ("one supply",)),
])
def test_a_damaged_segment_fails(tmp_path, monkeypatch, capsys, segment, damage, says):
    cut(monkeypatch, "FA_1", 2)
    write_segments(tmp_path, "FA_1")
    write_threshold(tmp_path, "FA_1", FA_THRESHOLDS)
    path = tmp_path / f"segment{segment}" / "pattern.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    code, figures, error = run_main(tmp_path, "FA_1", monkeypatch, capsys)
    assert code != 0 and not figures and all(part in error for part in says)


@pytest.mark.parametrize("count, cuts", [(56, True), (57, False)])
def test_a_segment_count_past_the_pairs_fails(tmp_path, monkeypatch, capsys, count, cuts):
    cut_cell = dataclasses.replace(restore.CELLS["FA_1"], segments=count)
    monkeypatch.setitem(restore.CELLS, "FA_1", cut_cell)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    simulated = []
    monkeypatch.setattr(spec_bench, "simulate", lambda folder, decks: simulated.append(decks))
    spec_bench.main(["spec_bench.py", "FA_1"])
    error = capsys.readouterr().err
    if cuts:
        assert len(simulated[0]) == 57
    else:
        assert not simulated and list(tmp_path.iterdir()) == []
        assert error == "spec_bench.py FA_1: 57 segments do not cut a walk of 56 pairs\n"


def test_segment_decks_start_at_their_first_vector():
    decks = spec_bench.pattern_decks("CMP42_1", "/h/header.spice", "/h/cells.spice")
    runs = restore.pattern_runs(restore.CELLS["CMP42_1"])
    assert list(decks) == [f"{place}/pattern" for place, _, _ in runs]
    for (place, first, vectors), text in zip(runs, decks.values()):
        assert f"vectors {first} to {first + len(vectors) - 1} of the walk" in text.splitlines()[0]
        lines = deck_lines(text)
        assert lines[:2] == [".include /h/header.spice", ".include /h/cells.spice"]
        for column, net in enumerate(restore.CELLS["CMP42_1"].inputs):
            points = pwl_points(lines, f"V{net.upper()}N")
            assert points[0] == (0.0, 1 - vectors[0][column])
            for index, vector in enumerate(vectors):
                settle = (index + 1 - restore.SETTLE_SHARE / 2) * restore.PERIOD
                assert pwl_level(points, settle) == 1 - vector[column]
        transient = next(line for line in lines if line.startswith("tran "))
        assert seconds(transient.split()[2]) == pytest.approx(len(vectors) * restore.PERIOD)


def test_a_cell_of_one_segment_keeps_its_deck_in_the_bench_folder():
    assert spec_bench.pattern_decks("FA_1", "h", "c") == {"pattern": spec_bench.pattern_deck("FA_1", "h", "c")}


@pytest.mark.parametrize("seconds_, written", [(5.125e-9, "5.125n"), (999.875e-9, "999.875n"),
                                               (1002.625e-9, "1002.625n"), (2480e-9, "2480n"), (0.0, "0n")])
def test_times_keep_every_picosecond(seconds_, written):
    assert spec_bench.nano(seconds_) == written


def test_a_failed_segment_fails_the_bench(tmp_path):
    fine = "* fine\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    broken = "* missing include\n.include nofile.spice\n.end\n"
    with pytest.raises(spec_bench.BenchError) as caught:
        spec_bench.simulate(tmp_path, {"segment1/pattern": fine, "segment2/pattern": broken, "threshold": fine})
    assert "segment2/pattern.sp" in str(caught.value) and "segment1" not in str(caught.value)
    assert (tmp_path / "segment2" / "pattern.log").is_file()


def test_a_stale_result_is_cleared_before_its_run(tmp_path):
    (tmp_path / "segment1").mkdir()
    (tmp_path / "segment1" / "pattern.txt").write_text("stale\n")
    spec_bench.simulate(tmp_path, {"segment1/pattern": "* nothing written\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"})
    assert not (tmp_path / "segment1" / "pattern.txt").exists()


def test_bench_in_signoff_runs_every_segment(tmp_path, monkeypatch, capsys):
    cut(monkeypatch, "FA_1", 2)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))

    def simulated(folder, decks):
        assert set(decks) == {"segment1/pattern", "segment2/pattern", "threshold"}
        write_segments(folder, "FA_1")
        write_threshold(folder, "FA_1", FA_THRESHOLDS)

    monkeypatch.setattr(spec_bench, "simulate", simulated)
    assert spec_bench.main(["spec_bench.py", "FA_1"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["restore_margin_v"]) == pytest.approx(0.54, abs=1e-3)


def test_segments_in_ngspice_give_the_figures_of_one_run(tmp_path, monkeypatch):
    # FA_1 as extracted, at tt and -40 C, whole and in two segments; the figures must agree within the 1 mV that
    # the bench's largest step is held to
    from edder.layers import kit_root
    netlist = REPOSITORY / "build" / "extracted" / "FA_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract")
    kit = kit_root()
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text())
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(kit.parent))
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        "* tt at -40 C", f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", ".temp -40", ".param vdd=1.2", ""]))

    decks = {"whole/pattern": spec_bench.pattern_deck("FA_1", header, netlist),
             "whole/threshold": spec_bench.threshold_deck("FA_1", header, netlist)}
    whole_cell = restore.CELLS["FA_1"]
    cut(monkeypatch, "FA_1", 2)
    decks.update({f"cut/{name}": text for name, text in spec_bench.pattern_decks("FA_1", header, netlist).items()})
    spec_bench.simulate(tmp_path, decks)
    shutil.copyfile(tmp_path / "whole" / "threshold.txt", tmp_path / "cut" / "threshold.txt")
    segmented = restore.measure(tmp_path / "cut", "FA_1")
    monkeypatch.setitem(restore.CELLS, "FA_1", whole_cell)
    whole = restore.measure(tmp_path / "whole", "FA_1")

    assert abs(segmented["restore_margin_v"] - whole["restore_margin_v"]) < 1e-3
    assert abs(segmented["swing_frac"] - whole["swing_frac"]) * 1.2 < 1e-3
    assert whole["swing_frac"] > 0.95 and whole["restore_margin_v"] > 0.1


def test_a_short_window_names_its_vector_in_the_whole_walk():
    time = [0.0, restore.PERIOD * 0.5, restore.PERIOD, restore.PERIOD * 1.5, restore.PERIOD * 2]
    with pytest.raises(restore.MeasureError, match="window of vector 40$"):
        restore.windows(time, [0.0] * len(time), [(0, 0), (0, 1)], first=40)


def test_a_stimulus_off_the_walk_names_its_vector_in_the_whole_walk():
    with pytest.raises(restore.MeasureError, match="in vector 41,"):
        restore.check_stimulus([(VDD, VDD), (VDD, VDD)], [0, 1], VDD, "v(an)", first=40)
