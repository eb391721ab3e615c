import pytest

import circuits
import measure
from measure import MeasureError

VDD = 1.2
PERIOD = 1e-9


def write(path, text):
    path.write_text(text)
    return path


def trace_text(rows, names=("v(y)", "v(x)")):
    lines = [" ".join(("time",) + tuple(names))]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


# rail tolerance

def test_one_just_inside_ten_percent_is_right():
    assert not measure.is_wrong(0.9 * VDD + 0.001, 1, VDD)


def test_one_just_past_ten_percent_is_wrong():
    assert measure.is_wrong(0.9 * VDD - 0.001, 1, VDD)
    assert not measure.is_flipped(0.9 * VDD - 0.001, 1, VDD)


def test_zero_just_inside_ten_percent_is_right():
    assert not measure.is_wrong(0.1 * VDD - 0.001, 0, VDD)


def test_zero_just_past_ten_percent_is_wrong():
    assert measure.is_wrong(0.1 * VDD + 0.001, 0, VDD)


def test_wrong_side_of_half_is_flipped():
    assert measure.is_flipped(VDD / 2 - 0.001, 1, VDD)
    assert measure.is_flipped(VDD / 2 + 0.001, 0, VDD)


# worst picks

@pytest.mark.parametrize("values", [(1.10, 1.05), (1.05, 1.10)])
def test_settled_one_takes_least_sample(values):
    time = [0.95 * PERIOD, 0.97 * PERIOD, PERIOD]
    assert measure.settled(time, [1.2, *values], PERIOD, PERIOD, 1) == 1.05


@pytest.mark.parametrize("values", [(0.02, 0.07), (0.07, 0.02)])
def test_settled_zero_takes_greatest_sample(values):
    time = [0.95 * PERIOD, 0.97 * PERIOD, PERIOD]
    assert measure.settled(time, [0.0, *values], PERIOD, PERIOD, 0) == 0.07


def test_samples_before_window_are_ignored():
    time = [0.5 * PERIOD, 0.96 * PERIOD, PERIOD]
    assert measure.settled(time, [0.0, 1.2, 1.2], PERIOD, PERIOD, 1) == 1.2


def test_empty_window_raises():
    with pytest.raises(MeasureError):
        measure.settled([0.0, 0.5 * PERIOD], [1.2, 1.2], PERIOD, PERIOD, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_levels_in_both_orders(order):
    levels = [(1, 1.15), (1, 0.95), (0, 0.02), (0, 0.11)][::order]
    assert measure.worst_levels(levels) == (0.95, 0.11)


def test_worst_levels_need_both_classes():
    with pytest.raises(MeasureError):
        measure.worst_levels([(1, 1.2), (1, 1.1)])


@pytest.mark.parametrize("thresholds", [(0.55, 0.65), (0.65, 0.55)])
def test_evaluate_takes_threshold_with_least_margin(tmp_path, thresholds):
    walk = [(0, 0), (0, 1), (1, 1)]
    rows = []
    for index, (a, b) in enumerate(walk):
        level = VDD * (1 - (a ^ b))
        for fraction in (0.5, 0.96, 1.0):
            rows.append(((index + fraction) * PERIOD, VDD * (a ^ b), 0.7 if level else 0.0))
    trace = measure.read_wrdata(write(tmp_path / "tran.txt", trace_text(rows)), ["v(y)", "v(x)"])
    result = measure.evaluate(
        trace, "v(y)", "v(x)", walk, PERIOD, VDD, circuits.xor, circuits.xnor, thresholds,
    )
    assert result.threshold == 0.65
    assert result.margin == pytest.approx(0.05)
    assert result.wrong == 0


def test_margin_takes_smaller_side():
    assert measure.margin(1.0, 0.3, 0.6) == pytest.approx(0.3)
    assert measure.margin(0.8, 0.1, 0.6) == pytest.approx(0.2)


# threshold sweep

def test_threshold_interpolates_crossing():
    vin = [0.0, 0.5, 0.7, 1.2]
    vout = [1.2, 0.7, 0.5, 0.0]
    assert measure.switching_threshold(vin, vout) == pytest.approx(0.6)


def test_non_inverting_stage_raises():
    with pytest.raises(MeasureError):
        measure.switching_threshold([0.0, 0.6, 1.2], [0.0, 0.6, 1.2])


# output files

def test_reads_named_columns(tmp_path):
    path = write(tmp_path / "tran.txt", trace_text([(0.0, 1.2, 0.0), (1e-9, 0.0, 1.2)]))
    data = measure.read_wrdata(path, ["v(x)"], stop=1e-9)
    assert data["scale"] == [0.0, 1e-9]
    assert data["v(x)"] == [0.0, 1.2]


def test_missing_node_raises(tmp_path):
    path = write(tmp_path / "tran.txt", trace_text([(0.0, 1.2, 0.0), (1e-9, 0.0, 1.2)]))
    with pytest.raises(MeasureError, match="v\\(nx\\)"):
        measure.read_wrdata(path, ["v(y)", "v(nx)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "tran.txt", ["v(y)"])


def test_empty_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "tran.txt", ""), ["v(y)"])


def test_short_run_raises(tmp_path):
    path = write(tmp_path / "tran.txt", trace_text([(0.0, 1.2, 0.0), (0.5e-9, 0.0, 1.2)]))
    with pytest.raises(MeasureError, match="ends at"):
        measure.read_wrdata(path, ["v(y)"], stop=1e-9)


def test_line_cut_mid_row_raises(tmp_path):
    text = trace_text([(0.0, 1.2, 0.0), (1e-9, 0.0, 1.2)])
    path = write(tmp_path / "tran.txt", text[: text.rindex(" ")])
    with pytest.raises(MeasureError, match="fields"):
        measure.read_wrdata(path, ["v(y)"])


def test_garbled_value_raises(tmp_path):
    text = trace_text([(0.0, 1.2, 0.0), (1e-9, 0.0, 1.2)]).replace("1.200000e+00", "1.2e+0x", 1)
    with pytest.raises(MeasureError, match="unparsed"):
        measure.read_wrdata(write(tmp_path / "tran.txt", text), ["v(y)"])


def test_non_finite_value_raises(tmp_path):
    text = trace_text([(0.0, 1.2, 0.0), (1e-9, 0.0, 1.2)]).replace("1.200000e+00", "nan", 1)
    with pytest.raises(MeasureError, match="non-finite"):
        measure.read_wrdata(write(tmp_path / "tran.txt", text), ["v(y)"])


def test_header_only_raises(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path / "tran.txt", "time v(y)\n"), ["v(y)"])


# stimulus

def test_walk_covers_every_transition_once():
    walk = circuits.euler_walk()
    pairs = list(zip(walk, walk[1:]))
    assert len(walk) == 13
    assert len(set(pairs)) == 12
    assert all(before != after for before, after in pairs)


def test_pwl_ramps_only_on_change():
    text = circuits.pwl([0, 1, 1, 0], 1.2)
    assert text.count(" ") == 2 * 6 - 1
    assert text.startswith("PWL(0 0 2.5e-09 0 2.625e-09 1.2")
