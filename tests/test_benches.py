import itertools
import re
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
BENCHES = REPOSITORY / "benches"
CASES = Path(__file__).parent / "cases" / "benches"
sys.path.insert(0, str(BENCHES))

import restore  # noqa: E402

VDD = 1.2
STEPS_PER_VECTOR = 500
STEP = restore.PERIOD / STEPS_PER_VECTOR
SETTLE_STEPS = int(STEPS_PER_VECTOR * restore.SETTLE_SHARE)


# Synthetic bench output

def node_levels(function, overrides=None):
    levels = [function(*vector) * VDD for vector in restore.WALK]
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


def write_pattern(folder, cell_name, output=None, restore_node=None, drift=None, source_a=None):
    cell = restore.CELLS[cell_name]
    probe = f"v(xdut.{cell.restore})"
    columns = {
        "v(vdd)": [VDD] * (STEPS_PER_VECTOR * len(restore.WALK) + 1),
        "v(an)": trace(source_a or node_levels(lambda a, b: 1 - a)),
        "v(bn)": trace(node_levels(lambda a, b: 1 - b)),
        "v(y)": trace(node_levels(cell.output, output), (drift or {}).get("v(y)")),
        probe: trace(node_levels(cell.restore_function, restore_node), (drift or {}).get(probe)),
    }
    rows = [" time " + " ".join(columns)]
    for step in range(len(columns["v(vdd)"])):
        rows.append(" ".join(f"{value:.10e}" for value in [step * STEP] + [column[step] for column in columns.values()]))
    (Path(folder) / "pattern.txt").write_text("\n".join(rows) + "\n")


def write_threshold(folder, cell_name, thresholds):
    cell = restore.CELLS[cell_name]
    names = []
    for state in cell.side_states:
        label = restore.state_name(state)
        names += [f"v(xside{label}.{cell.restore})", f"v(y{label})"]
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
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = restore.main(["restore.py", cell_name])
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
])
def test_rail_to_rail_cell(tmp_path, monkeypatch, capsys, cell_name, thresholds, margin):
    write_pattern(tmp_path, cell_name)
    write_threshold(tmp_path, cell_name, thresholds)
    code, figures, _ = run_main(tmp_path, cell_name, monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx(1.0)
    assert figures["restore_margin_v"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("worst_one, below", [(0.95 * VDD - 1e-4, True), (0.95 * VDD + 1e-4, False)])
def test_swing_just_past_its_limit_is_printed_unrounded(tmp_path, monkeypatch, capsys, worst_one, below):
    write_pattern(tmp_path, "XOR2_1", output={1: worst_one})
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, _ = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code == 0
    assert (figures["swing_frac"] < 0.95) is below


@pytest.mark.parametrize("worst_zero, below", [(0.5 + 1e-4, True), (0.5 - 1e-4, False)])
def test_margin_just_past_its_limit_is_printed_unrounded(tmp_path, monkeypatch, capsys, worst_zero, below):
    write_pattern(tmp_path, "XOR2_1", restore_node={1: worst_zero})
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, _ = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code == 0
    assert (figures["restore_margin_v"] < 0.1) is below


def test_levels_are_classified_by_function(tmp_path, monkeypatch, capsys):
    # vector 1 (AB = 01) should give Y = 1; a Y stuck low there is a worst logic 1 of 0 V
    write_pattern(tmp_path, "XOR2_1", output={1: 0.0})
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, _ = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code == 0
    assert figures["swing_frac"] == pytest.approx(0.0, abs=1e-9)


# Worst picks, in both orders

@pytest.mark.parametrize("first, second", [(1.10, 1.15), (1.15, 1.10)])
def test_worst_logic_one_is_the_least(first, second):
    spans = [(VDD, VDD)] * len(restore.WALK)
    spans[1], spans[6] = (first, first), (second, second)
    assert restore.worst_levels(spans, restore.CELLS["XOR2_1"].output)[0] == 1.10


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_logic_zero_is_the_greatest(first, second):
    spans = [(0.0, 0.0)] * len(restore.WALK)
    spans[0], spans[3] = (first, first), (second, second)
    assert restore.worst_levels(spans, restore.CELLS["XOR2_1"].output)[1] == 0.08


@pytest.mark.parametrize("thresholds", [[0.5, 0.7], [0.7, 0.5]])
def test_margin_takes_the_worst_threshold_on_each_side(thresholds):
    assert restore.restore_margin(1.0, 0.1, thresholds) == pytest.approx(0.3)
    assert restore.restore_margin(0.9, 0.3, thresholds) == pytest.approx(0.2)


@pytest.mark.parametrize("thresholds", [[0.60, 0.62, 0.66], [0.66, 0.62, 0.60]])
def test_bench_takes_the_worst_side_state(tmp_path, monkeypatch, capsys, thresholds):
    write_pattern(tmp_path, "XOR2_1", restore_node={1: 0.5})
    write_threshold(tmp_path, "XOR2_1", thresholds)
    code, figures, _ = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code == 0
    assert figures["restore_margin_v"] == pytest.approx(0.10, abs=1e-3)


# Settling

@pytest.mark.parametrize("node", ["v(y)", "v(xdut.nx)"])
@pytest.mark.parametrize("share, voided", [(0.049, False), (0.051, True)])
def test_a_node_that_moves_in_its_window_voids_the_run(tmp_path, monkeypatch, capsys, node, share, voided):
    write_pattern(tmp_path, "XOR2_1", drift={node: (4, -share * VDD)})
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, error = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    if voided:
        assert code != 0 and not figures
        assert "has not settled" in error
    else:
        assert code == 0 and set(figures) == {"swing_frac", "restore_margin_v"}


def test_only_the_last_share_of_a_vector_is_judged():
    time = [step * STEP for step in range(STEPS_PER_VECTOR * len(restore.WALK) + 1)]
    values = [0.0] * len(time)
    edge = STEPS_PER_VECTOR - SETTLE_STEPS - 1
    values[edge] = VDD
    spans = restore.windows(time, values)
    assert spans[0] == (0.0, 0.0)
    values[edge + 2] = VDD
    assert restore.windows(time, values)[0] == (0.0, VDD)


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


def test_run_that_stops_early_fails(xor_folder, monkeypatch, capsys):
    path = xor_folder / "pattern.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:-300]) + "\n")
    code, figures, error = run_main(xor_folder, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "before the pattern does" in error


def test_stimulus_off_the_walk_fails(tmp_path, monkeypatch, capsys):
    write_pattern(tmp_path, "XOR2_1", source_a=node_levels(lambda a, b: a))
    write_threshold(tmp_path, "XOR2_1", [0.6, 0.6, 0.6])
    code, figures, error = run_main(tmp_path, "XOR2_1", monkeypatch, capsys)
    assert code != 0 and not figures and "v(an)" in error


def test_sweep_that_does_not_invert_fails():
    data = restore.read_columns(CASES / "flat_threshold.txt", ["v(xside00.nx)", "v(y00)"])
    with pytest.raises(restore.MeasureError, match="does not invert"):
        restore.switching_threshold(data["v(xside00.nx)"], data["v(y00)"])


def test_unknown_cell_fails(xor_folder, monkeypatch, capsys):
    code, figures, error = run_main(xor_folder, "NOCELL_1", monkeypatch, capsys)
    assert code != 0 and not figures and "NOCELL_1" in error


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert restore.main(["restore.py", "XOR2_1"]) != 0
    assert capsys.readouterr().out == ""


# Decks against the walk

def deck_lines(path):
    lines = []
    for line in path.read_text().splitlines():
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


def test_walk_holds_every_ordered_pair_once():
    pairs = list(zip(restore.WALK, restore.WALK[1:]))
    vectors = list(itertools.product((0, 1), repeat=2))
    assert sorted(pairs) == sorted(itertools.permutations(vectors, 2))


@pytest.mark.parametrize("cell_name", sorted(restore.CELLS))
def test_deck_follows_the_walk(cell_name):
    lines = deck_lines(BENCHES / f"{cell_name.lower()}.sp")
    for source, column in (("VAN", 0), ("VBN", 1)):
        points = pwl_points(lines, source)
        for index, vector in enumerate(restore.WALK):
            settle = (index + 1 - restore.SETTLE_SHARE / 2) * restore.PERIOD
            assert pwl_level(points, settle) == 1 - vector[column], f"{source} in vector {index}"
        for (start, first), (end, second) in zip(points, points[1:]):
            if first != second:
                assert end - start == pytest.approx(125e-12)
    assert "XDRIVEA a an vdd vss sg13g2_inv_1" in lines
    assert "XDRIVEB b bn vdd vss sg13g2_inv_1" in lines
    assert f"XDUT a b y vdd vss {cell_name}" in lines
    assert "CY y vss 20f" in lines
    stop = len(restore.WALK) * restore.PERIOD
    transient = next(line for line in lines if line.startswith("tran "))
    assert seconds(transient.split()[2]) == pytest.approx(stop)


@pytest.mark.parametrize("cell_name", sorted(restore.CELLS))
def test_deck_forces_the_restore_node_in_every_side_state(cell_name):
    lines = deck_lines(BENCHES / f"{cell_name.lower()}.sp")
    cell = restore.CELLS[cell_name]
    rails = {0: "vss", 1: "vdd"}
    copies = [line for line in lines if line.startswith("XSIDE")]
    assert len(copies) == len(cell.side_states)
    for state in cell.side_states:
        label = restore.state_name(state)
        assert f"XSIDE{label} {rails[state[0]]} {rails[state[1]]} y{label} vdd vss {cell_name}" in lines
        assert f"EFORCE{label} xside{label}.{cell.restore} 0 sweep 0 {{vdd}}" in lines
