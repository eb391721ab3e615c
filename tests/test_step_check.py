"""The time step check's comparison of two runs."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import step_check  # noqa: E402

KEY = ("A", True, (("B", 0),), "Y", True)


@pytest.mark.parametrize("reference, figure, inside", [
    (0.1, 0.1 + 0.00099, True),      # under 1 ps, though 1% of 100 ps
    (0.1, 0.1 + 0.00101, False),     # just past 1 ps and past 0.5%
    (1.0, 1.0 + 0.00499, True),      # under 0.5%, though 5 ps
    (1.0, 1.0 - 0.00501, False),     # just past 0.5% the other way
])
def test_limits(reference, figure, inside):
    assert step_check.within(reference, figure) is inside


@pytest.mark.parametrize("first, second", [(0.2004, 0.2030), (0.2030, 0.2004)])
def test_the_worst_figure_is_taken_in_either_order(first, second):
    reference = {KEY + ("delay",): 0.2, KEY + ("slew",): 0.2}
    candidate = {KEY + ("delay",): first, KEY + ("slew",): second}
    change, share, key, every = step_check.compare(reference, candidate)
    assert key[-1] == ("slew" if second > first else "delay")
    assert change == pytest.approx(0.003) and share == pytest.approx(0.015) and not every


def test_a_figure_outside_the_limits_is_worse_than_a_larger_share_inside():
    reference = {KEY + ("delay",): 0.05, KEY + ("slew",): 2.0}
    candidate = {KEY + ("delay",): 0.0509, KEY + ("slew",): 2.012}     # 1.8% but 0.9 ps; 0.6% and 12 ps
    _, _, key, every = step_check.compare(reference, candidate)
    assert key[-1] == "slew" and not every


def test_an_edge_that_one_run_lacks_fails():
    with pytest.raises(ValueError, match="different edges"):
        step_check.compare({KEY + ("delay",): 0.2}, {KEY + ("slew",): 0.2})


def test_unknown_cell_or_corner_stops(capsys):
    assert step_check.main(["NOSUCH", "typ_1p20V_25C"]) == 2
    assert step_check.main(["XOR2_1", "nokit_corner"]) == 2
    error = capsys.readouterr().err
    assert "no row for NOSUCH" in error and "no corner nokit_corner" in error


def test_the_reference_runs_at_one_picosecond_with_default_control():
    point = step_check.FinePoint(2.5074, 0.001)
    assert point.max_step_ns == 0.001 and point.spice_options == step_check.characterise.OPTIONS_FAST


def test_settling_is_read_from_the_last_sample_outside_the_band():
    from edder import characterise, rules, topology
    xor = topology.build_all(rules.load_table(), None, ["XOR2_1"])["XOR2_1"]
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0186, 0.001)
    truths = characterise.functions(xor)
    times, values = [], []
    for index, step in enumerate(steps):
        start = index * point.period_ns
        ramp_end = start + characterise.LEAD_NS + point.ramp_ns
        was = characterise.evaluate(truths["Y"], step.before) * 1.2
        now = characterise.evaluate(truths["Y"], step.after) * 1.2
        # outside the 2% band until 0.3 ns after the ramp in step 3, and 0.1 ns in every other step
        late = ramp_end + (0.3 if index == 3 else 0.1)
        for when, value in ((start, was), (late - 1e-4, (was + now) / 2 if was != now else now + 0.1), (late, now)):
            times.append(when * 1e-9)
            values.append(value)
    needed = step_check.settle_needed({"time": times, "v(y)": values}, xor, steps, point, 1.2)
    assert needed == pytest.approx(0.3, abs=1e-3)


def test_a_failed_ngspice_stops_the_check_and_names_the_cell_and_corner(tmp_path, monkeypatch, capsys, ngspice_stub):
    ngspice_stub()
    # the pool's workers are forked, so they see the one grid point and the run folder under tmp_path
    monkeypatch.setattr(step_check, "ROOT", tmp_path)
    monkeypatch.setattr(step_check.characterise, "grid", lambda: [step_check.characterise.Point(0.0966, 0.0234)])
    monkeypatch.setattr(step_check, "class_walk", lambda name: step_check.characterise.walk(["A", "B"]))
    assert step_check.main(["XOR2_1", "typ_1p20V_25C", "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("step check: XOR2_1 at typ_1p20V_25C: ngspice failed on XOR2_1")
    runs = tmp_path / "build" / "step_check" / "XOR2_1_typ_1p20V_25C"
    assert sorted(folder.relative_to(runs).as_posix() for folder in runs.glob("*/*")) == ["fine/p00", "rule/p00"]


def test_a_failed_leakage_job_stops_the_check_before_any_point(tmp_path, monkeypatch, capsys, ngspice_stub):
    ngspice_stub()
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copyfile(step_check.ROOT / "build" / "extracted" / "XOR2_1.spice", extracted / "XOR2_1.spice")
    monkeypatch.setattr(step_check, "ROOT", tmp_path)
    assert step_check.main(["XOR2_1", "slow_1p08V_125C", "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert captured.err.startswith("step check: XOR2_1 at slow_1p08V_125C: ngspice failed on XOR2_1 at typ_1p20V_25C")
    assert not (tmp_path / "build" / "step_check" / "XOR2_1_slow_1p08V_125C").exists()


def _job_of_unequal_edges(args):
    name, corner, index, fine, steps = args
    figures = {("A", True, 0, "Y", True, "delay"): 0.1}
    if not fine:
        figures[("B", True, 0, "Y", True, "delay")] = 0.1
    return index, fine, figures, step_check.characterise.Cost(), 0.0


def test_runs_that_measured_different_edges_stop_with_one_line(monkeypatch, capsys):
    # the pool's workers are forked, so they see the patched job and grid
    monkeypatch.setattr(step_check, "_job", _job_of_unequal_edges)
    monkeypatch.setattr(step_check, "class_walk", lambda name: [])
    monkeypatch.setattr(step_check.characterise, "grid", lambda: [step_check.characterise.Point(0.0966, 0.0234)])
    assert step_check.main(["XOR2_1", "typ_1p20V_25C", "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("step check: XOR2_1 at typ_1p20V_25C, grid point 0: the two runs measured "
                                   "different edges") and captured.err.count("\n") == 1
