"""The window cut's sizing rule, its comparisons and its failures."""

import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import window_cut  # noqa: E402
from window_cut import characterise  # noqa: E402

KEY = ("A", True, (("B", 0),), "Y", False)
EXTRACTED = window_cut.ROOT / "build" / "extracted"


# sizing rule

@pytest.mark.parametrize("needed, given", [
    ([0.2 / 1.5], 0.2),          # exactly the floor
    ([0.1334], 0.21),            # just past it, rounded up to the next 10 ps
    ([0.1], 0.2),
    ([0.5], 0.75),
    ([6.8], 10.0),               # never longer than today's
])
def test_a_load_gets_its_settling_times_the_margin_within_floor_and_today(needed, given):
    assert window_cut.sized(needed, 10.0) == pytest.approx(given)


@pytest.mark.parametrize("needed", [[0.3, 0.5], [0.5, 0.3]])
def test_the_most_settling_of_the_slews_sets_the_load(needed):
    assert window_cut.sized(needed, 10.0) == pytest.approx(0.75)


@pytest.mark.parametrize("needed", [[], [0.3, math.nan], [-0.1]])
def test_no_or_garbled_settling_sizes_no_window(needed):
    with pytest.raises(window_cut.WindowError):
        window_cut.sized(needed, 10.0)


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_windows_take_each_load_from_its_own_points(first, second):
    points = [characterise.Point(0.0186, 0.001), characterise.Point(0.0186, 0.3),
              characterise.Point(0.3294, 0.001), characterise.Point(0.3294, 0.3)]
    settling = {0: {"Y": first, "n1": 0.1}, 1: {"Y": 5.0}, 2: {"Y": 0.1, "n1": second}, 3: {"Y": 4.0}}
    assert window_cut.windows(settling, points) == pytest.approx({0.001: 0.9, 0.3: 7.5})


def test_a_grid_point_without_settling_fails():
    points = [characterise.Point(0.0186, 0.001), characterise.Point(0.3294, 0.001)]
    with pytest.raises(window_cut.WindowError, match="grid point 1"):
        window_cut.windows({0: {"Y": 0.4}, 1: {}}, points)


def test_a_cut_point_keeps_the_ramp_and_step_rule_and_sets_its_settling():
    today = characterise.Point(0.3294, 0.0648)
    cut = window_cut.CutPoint(0.3294, 0.0648, 2.4)
    assert cut.period_ns == pytest.approx(characterise.LEAD_NS + today.ramp_ns + 2.4)
    assert (cut.max_step_ns, cut.spice_options) == (today.max_step_ns, today.spice_options)
    assert window_cut.settle_allowed(today) == pytest.approx(characterise.SETTLE_NS + 30 * 0.0648)


def inverter():
    return SimpleNamespace(name="INV", inputs=["A"], outputs=["Y"], function={"Y": "!A"})


@pytest.mark.parametrize("late", [((0.3, 0.5), (0.4, 0.1)), ((0.4, 0.1), (0.3, 0.5))])
def test_settling_is_the_last_sample_outside_the_band_of_rail_or_own_end_level(late):
    cell = inverter()
    steps = characterise.walk(cell.inputs)
    point = characterise.Point(0.0186, 0.001)
    time, y, inner = [], [], []
    for index, step in enumerate(steps):
        start, end = index * point.period_ns, (index + 1) * point.period_ns
        ramp_end = start + characterise.LEAD_NS + point.ramp_ns
        rail = 0.0 if step.after["A"] else 1.2
        out_late, inner_late = late[index]
        # the inner net ends at 0.5 V, no rail, and is 30 mV off it until its settling
        samples = sorted([(start + 1e-3, 0.6, 0.9), (ramp_end + out_late - 1e-4, 0.6, None),
                          (ramp_end + out_late, rail, None), (ramp_end + inner_late - 1e-4, None, 0.53),
                          (ramp_end + inner_late, None, 0.5), (end - 1e-3, rail, 0.5)])
        for when, out_value, inner_value in samples:
            time.append(when * 1e-9)
            y.append(out_value if out_value is not None else y[-1])
            inner.append(inner_value if inner_value is not None else inner[-1])
    found = window_cut.settling({"time": time, "v(y)": y, "v(xdut.n1)": inner}, cell, steps, point, 1.2,
                                {"Y": "v(y)", "n1": "v(xdut.n1)"})
    assert found["Y"] == pytest.approx(0.4, abs=1e-3) and found["n1"] == pytest.approx(0.5, abs=1e-3)


def test_a_step_without_samples_fails():
    cell = inverter()
    steps = characterise.walk(cell.inputs)
    point = characterise.Point(0.0186, 0.001)
    columns = {"time": [0.0, 0.5e-9, 1e-9], "v(y)": [1.2, 1.2, 0.0]}
    with pytest.raises(window_cut.WindowError, match="step 2 holds 0 samples"):
        window_cut.settling(columns, cell, steps, point, 1.2, {"Y": "v(y)"})


def test_a_net_that_the_waveform_lacks_fails():
    cell = inverter()
    with pytest.raises(window_cut.WindowError, match="no column v\\(xdut.n1\\)"):
        window_cut.settling({"time": [0.0], "v(y)": [1.2]}, cell, characterise.walk(cell.inputs),
                            characterise.Point(0.0186, 0.001), 1.2, {"Y": "v(y)", "n1": "v(xdut.n1)"})


# comparison of the walk orders

@pytest.mark.parametrize("values", [(0.200, 0.203, 0.201), (0.203, 0.201, 0.200)])
def test_a_spread_is_the_greatest_less_the_least_in_any_order(values):
    runs = {order: {KEY: value} for order, value in zip("abc", values)}
    assert window_cut.spread(runs)[KEY] == pytest.approx(0.003)


def test_an_edge_that_one_walk_order_lacks_fails():
    with pytest.raises(window_cut.WindowError, match="different edges"):
        window_cut.spread({"a": {KEY: 0.2}, "b": {KEY: 0.2, KEY[:-1] + (True,): 0.2}})


@pytest.mark.parametrize("figure, today, cut, held", [
    (0.1, 0.002, 0.002 + 0.00099, True),       # under 1 ps, though 1% of the figure
    (0.1, 0.002, 0.002 + 0.00101, False),      # just past 1 ps and past 0.5%
    (1.0, 0.002, 0.002 + 0.00499, True),       # under 0.5%, though 5 ps
    (1.0, 0.002, 0.002 + 0.00501, False),      # just past 0.5%
    (1.0, 0.010, 0.001, True),                 # a spread that narrows
])
def test_a_spread_may_grow_by_the_step_checks_limits(figure, today, cut, held):
    grown, key, every = window_cut.growth({KEY: today}, {KEY: cut}, {KEY: figure})
    assert grown == pytest.approx(cut - today) and key == KEY and every is held


@pytest.mark.parametrize("first, second", [(0.0004, 0.0020), (0.0020, 0.0004)])
def test_the_most_growth_is_taken_in_either_order(first, second):
    other = KEY[:-1] + (True,)
    grown, key, every = window_cut.growth({KEY: 0.0, other: 0.0}, {KEY: first, other: second},
                                          {KEY: 0.1, other: 0.1})
    assert grown == pytest.approx(0.002) and key == (other if second > first else KEY) and not every


def test_no_spread_to_compare_fails():
    with pytest.raises(window_cut.WindowError, match="no walk-order figure"):
        window_cut.growth({}, {}, {})


def test_spreads_of_different_edges_fail():
    with pytest.raises(window_cut.WindowError, match="different edges"):
        window_cut.growth({KEY: 0.001}, {KEY: 0.001, KEY[:-1] + (True,): 0.0}, {KEY: 0.1})


@pytest.mark.parametrize("first, second", [(0.002, 0.004), (0.004, 0.002)])
def test_the_widest_spread_is_taken_in_either_order(first, second):
    other = KEY[:-1] + (True,)
    assert window_cut.widest({KEY: first, other: second}) == (0.004, other if second > first else KEY)
    with pytest.raises(window_cut.WindowError):
        window_cut.widest({})


@pytest.mark.parametrize("first, second", [((0.001, 0.002), (0.002, 0.001)), ((0.002, 0.001), (0.001, 0.002))])
def test_the_worst_walk_order_is_the_one_outside_else_the_greatest_share(first, second):
    compared = {("A", "B"): first + (KEY, True), ("B", "A"): second + (KEY, True)}
    assert window_cut.worst_order(compared)[0] == (("A", "B") if first[1] > second[1] else ("B", "A"))
    compared[("A", "B")] = (0.0015, 0.0005, KEY, False)
    assert window_cut.worst_order(compared)[0] == ("A", "B")


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_the_most_needed_settling_names_its_net_and_point(first, second):
    settling = {0: {"Y": first, "n1": 0.1}, 1: {"Y": 0.2, "n1": second}}
    assert window_cut.most_needed(settling, [0, 1]) == ((1, "n1") if second > first else (0, "Y"))


# the whole run

def full_walk(cell, corner, netlist, folder):
    return characterise.walk(cell.inputs)


def stub_ngspice(tmp_path, monkeypatch, ngspice_stub):
    ngspice_stub()
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copyfile(EXTRACTED / "FA_1.spice", extracted / "FA_1.spice")
    monkeypatch.setattr(window_cut, "ROOT", tmp_path)


def test_a_failed_leakage_run_stops_with_one_line(tmp_path, monkeypatch, capsys, ngspice_stub):
    stub_ngspice(tmp_path, monkeypatch, ngspice_stub)
    assert window_cut.main(["FA_1", "slow_1p08V_125C", "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert captured.err.startswith("window cut: FA_1 at slow_1p08V_125C: ngspice failed on FA_1 at slow_1p08V_125C")


def test_a_failed_point_run_stops_with_one_line(tmp_path, monkeypatch, capsys, ngspice_stub):
    stub_ngspice(tmp_path, monkeypatch, ngspice_stub)
    # the pool's workers are forked, so they see the one grid point and the walk
    monkeypatch.setattr(window_cut, "class_walk", full_walk)
    monkeypatch.setattr(characterise, "grid", lambda: [characterise.Point(0.0966, 0.0234)])
    assert window_cut.main(["FA_1", "typ_1p20V_25C", "--jobs", "1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert captured.err.startswith("window cut: FA_1 at typ_1p20V_25C: ngspice failed on FA_1 at typ_1p20V_25C")
    assert not (tmp_path / "build" / "window_cut" / "FA_1_typ_1p20V_25C" / "cut").exists()


def test_a_missing_netlist_stops_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(window_cut, "ROOT", tmp_path)
    assert window_cut.main(["FA_1", "typ_1p20V_25C"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "FA_1.spice is missing" in error


@pytest.mark.parametrize("argv, message", [
    (["NOSUCH", "typ_1p20V_25C"], "no row for NOSUCH"),
    (["FA_1", "nokit_corner"], "no corner nokit_corner"),
    (["typ_1p20V_25C"], "name one cell or give --proxy"),
    (["FA_1", "typ_1p20V_25C", "--proxy"], "name one cell or give --proxy"),
    (["FA_1", "typ_1p20V_25C", "--margin", "0.9"], "less than the settling seen"),
])
def test_bad_arguments_stop_with_one_line(argv, message, capsys):
    assert window_cut.main(argv) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error


SHIFT_NS = 0.0


def _job_of_fixed_figures(args):
    kind, key, cell, netlist, corner, index, point, steps, folder = args
    shift = SHIFT_NS if isinstance(point, window_cut.CutPoint) else 0.0
    figures = {KEY + ("delay",): 0.2 + shift, KEY + ("slew",): 0.1}
    return kind, key, figures, characterise.Cost(1.0, 10, 100), {"Y": 0.3 + point.load_pf, "n1": 0.2}


@pytest.mark.parametrize("shift, holds", [(0.0009, True), (0.0011, False)])
def test_the_cut_holds_only_with_every_figure_within_the_limits(shift, holds, monkeypatch, capsys):
    if not (EXTRACTED / "FA_1.spice").is_file():
        pytest.fail("build/extracted/FA_1.spice is missing; run make extract")
    # the pool's workers are forked, so they see the patched job, walk and grid
    monkeypatch.setattr(sys.modules[__name__], "SHIFT_NS", shift)
    monkeypatch.setattr(window_cut, "_job", _job_of_fixed_figures)
    monkeypatch.setattr(window_cut, "class_walk", full_walk)
    monkeypatch.setattr(characterise, "grid", lambda: [characterise.Point(0.0186, 0.001),
                                                       characterise.Point(0.0186, 0.3)])
    assert window_cut.main(["FA_1", "typ_1p20V_25C", "--jobs", "1"]) == (0 if holds else 1)
    out = capsys.readouterr().out
    assert "| 0.001 | 1.030 | 0.301 ns (Y, slew 0.0186 ns) | 0.46 |" in out
    assert "| 0.3 | 10.000 | 0.600 ns (Y, slew 0.0186 ns) | 0.90 |" in out
    assert out.rstrip().endswith("HOLDS (figures within, walk order held)" if holds else
                                 "DOES NOT HOLD (figures outside, walk order not held)")
