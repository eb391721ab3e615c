from dataclasses import replace
from types import SimpleNamespace

import pytest

import fa_circuits as circuits
import fa_measure as measure
import fa_report
from fa_measure import MeasureError

VDD = 1.2
PERIOD = 1e-9
HALF = VDD / 2


def stepped(walk, function, fractions=(0.5, 0.96, 1.0), level=VDD):
    """Samples that sit at the function's level inside every vector."""
    time, values = [], []
    for index, vector in enumerate(walk):
        for fraction in fractions:
            time.append((index + fraction) * PERIOD)
            values.append(level * function(*vector))
    return time, values


def trace_of(walk, **functions):
    trace = {}
    for name, function in functions.items():
        time, values = stepped(walk, function)
        trace["scale"] = time
        trace[f"v({name})"] = values
    return trace


WALK = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1)]
OUTPUTS = {"v(sum)": circuits.full_sum, "v(cout)": circuits.carry}


# levels of three-input cells

def test_vector_levels_pass_every_input():
    time, values = stepped(WALK, circuits.carry)
    levels = measure.vector_levels(time, values, WALK, PERIOD, circuits.carry)
    assert [expected for expected, _ in levels] == [0, 0, 1, 1]
    assert [value for _, value in levels] == [0.0, 0.0, VDD, VDD]


def test_correct_trace_has_no_wrong_vector():
    trace = trace_of(WALK, sum=circuits.full_sum, cout=circuits.carry, x=circuits.steering)
    result = measure.evaluate(
        trace, OUTPUTS, [("v(x)", circuits.steering, {"inverter": [0.6]})], WALK, PERIOD, VDD,
    )
    assert (result.wrong, result.flipped, result.swing_frac) == (0, 0, 1.0)
    assert result.least.margin == pytest.approx(0.6)


def test_vector_wrong_on_both_outputs_counts_once():
    trace = trace_of(
        WALK, sum=lambda *vector: 1 - circuits.full_sum(*vector),
        cout=lambda *vector: 1 - circuits.carry(*vector), x=circuits.steering,
    )
    result = measure.evaluate(trace, OUTPUTS, [("v(x)", circuits.steering, {"inverter": [0.6]})], WALK, PERIOD, VDD)
    assert result.wrong == len(WALK)
    assert result.wrong_vectors == (0, 1, 2, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_levels_over_both_outputs(order):
    trace = trace_of(WALK, sum=circuits.full_sum, cout=circuits.carry, x=circuits.steering)
    trace["v(sum)"] = [value * 0.95 if value else 0.05 for value in trace["v(sum)"]]
    trace["v(cout)"] = [value * 0.90 if value else 0.02 for value in trace["v(cout)"]]
    outputs = dict(list(OUTPUTS.items())[::order])
    result = measure.evaluate(trace, outputs, [("v(x)", circuits.steering, {"inverter": [0.6]})], WALK, PERIOD, VDD)
    assert result.output_one == pytest.approx(0.90 * VDD)
    assert result.output_zero == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_restore_node_takes_stage_with_least_margin(order):
    trace = trace_of(WALK, sum=circuits.full_sum, cout=circuits.carry, x=circuits.steering)
    trace["v(x)"] = [0.7 if value else 0.0 for value in trace["v(x)"]]
    stages = dict(list({"inverter": [0.55], "sum stage": [0.50, 0.65]}.items())[::order])
    result = measure.evaluate(trace, OUTPUTS, [("v(x)", circuits.steering, stages)], WALK, PERIOD, VDD)
    assert (result.least.stage, result.least.threshold) == ("sum stage", 0.65)
    assert result.least.margin == pytest.approx(0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_over_restore_nodes(order):
    trace = trace_of(WALK, sum=circuits.full_sum, cout=circuits.carry, x=circuits.steering, y=circuits.steering)
    trace["v(y)"] = [0.8 if value else 0.0 for value in trace["v(y)"]]
    restores = [
        ("v(x)", circuits.steering, {"inverter": [0.6]}),
        ("v(y)", circuits.steering, {"inverter": [0.6]}),
    ][::order]
    result = measure.evaluate(trace, OUTPUTS, restores, WALK, PERIOD, VDD)
    assert result.least.node == "v(y)"
    assert result.least.margin == pytest.approx(0.2)


def test_restore_node_without_threshold_raises():
    trace = trace_of(WALK, sum=circuits.full_sum, cout=circuits.carry, x=circuits.steering)
    with pytest.raises(MeasureError, match="threshold"):
        measure.evaluate(trace, OUTPUTS, [("v(x)", circuits.steering, {"inverter": []})], WALK, PERIOD, VDD)


def test_empty_restore_list_raises():
    trace = trace_of(WALK, sum=circuits.full_sum, cout=circuits.carry)
    with pytest.raises(MeasureError, match="restore"):
        measure.evaluate(trace, OUTPUTS, [], WALK, PERIOD, VDD)


def test_missing_output_trace_raises():
    trace = trace_of(WALK, sum=circuits.full_sum, x=circuits.steering)
    with pytest.raises(KeyError):
        measure.evaluate(trace, OUTPUTS, [("v(x)", circuits.steering, {"inverter": [0.6]})], WALK, PERIOD, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_levels_take_worst_pin(order):
    trace = trace_of(WALK, a=lambda a, b, ci: a, b=lambda a, b, ci: b, ci=lambda a, b, ci: ci)
    trace["v(b)"] = [1.10 if value else 0.0 for value in trace["v(b)"]]
    trace["v(ci)"] = [1.15 if value else 0.03 for value in trace["v(ci)"]]
    pins = ["v(a)", "v(b)", "v(ci)"][::order]
    ordered = [{"v(a)": "a", "v(b)": "b", "v(ci)": "ci"}[pin] for pin in pins]
    columns = {"a": 0, "b": 1, "ci": 2}
    walk = [tuple(vector[columns[name]] for name in ordered) for vector in WALK]
    assert measure.pin_levels(trace, pins, walk, PERIOD) == (1.10, 0.03)


# crossings and delay

def test_crossing_is_interpolated():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.2], HALF, 0.0, 2.0) == [pytest.approx(1.5)]


def test_crossing_outside_window_is_ignored():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.2], HALF, 0.0, 1.4) == []


GRID = [index * 5e-12 for index in range(401)]
EDGE_MIDDLE = 1.05e-9


def wave(corners):
    """A piecewise-linear waveform through (time, level) corners, sampled every 5 ps over two vectors."""
    values = []
    for moment in GRID:
        if moment <= corners[0][0]:
            values.append(corners[0][1])
            continue
        for (start, low), (end, high) in zip(corners, corners[1:]):
            if start <= moment <= end:
                values.append(low + (high - low) * (moment - start) / (end - start))
                break
        else:
            values.append(corners[-1][1])
    return values


def rising(middle):
    return wave([(middle - 10e-12, 0.0), (middle + 10e-12, VDD)])


def ramp_trace(sum_delay=None, cout_delay=None):
    """Input A rising with its 50 % point at 1.05 ns; SUM and COUT rising after their delays."""
    trace = {"scale": GRID, "v(a)": rising(EDGE_MIDDLE), "v(b)": [0.0] * len(GRID), "v(ci)": [0.0] * len(GRID)}
    for name, delay in (("v(sum)", sum_delay), ("v(cout)", cout_delay)):
        trace[name] = rising(EDGE_MIDDLE + delay) if delay else [0.0] * len(GRID)
    return trace


def delay_of(trace, walk=((0, 0, 0), (1, 0, 0)), outputs=None):
    return measure.worst_delay(
        trace, ["v(a)", "v(b)", "v(ci)"], outputs or {"v(sum)": circuits.full_sum, "v(cout)": circuits.carry},
        list(walk), PERIOD, VDD,
    )


def test_delay_runs_from_input_to_output_crossing():
    delay, vector, output = delay_of(ramp_trace(sum_delay=200e-12))
    assert (vector, output) == (1, "v(sum)")
    assert delay == pytest.approx(200e-12, abs=1e-15)


@pytest.mark.parametrize("delays", [(200e-12, 300e-12), (300e-12, 200e-12)])
def test_delay_takes_slowest_output(delays):
    outputs = {"v(sum)": lambda a, b, ci: a, "v(cout)": lambda a, b, ci: a}
    delay, _, output = delay_of(ramp_trace(*delays), outputs=outputs)
    assert delay == pytest.approx(300e-12, abs=1e-15)
    assert output == ("v(cout)" if delays[1] > delays[0] else "v(sum)")


def test_glitch_cannot_shorten_delay():
    trace = ramp_trace(sum_delay=400e-12)
    trace["v(sum)"] = wave([
        (1.10e-9, 0.0), (1.12e-9, VDD), (1.14e-9, VDD), (1.16e-9, 0.0),
        (EDGE_MIDDLE + 390e-12, 0.0), (EDGE_MIDDLE + 410e-12, VDD),
    ])
    delay, _, _ = delay_of(trace)
    assert delay == pytest.approx(400e-12, abs=1e-15)


def test_glitch_on_steady_output_counts():
    trace = ramp_trace(sum_delay=200e-12)
    trace["v(cout)"] = wave([(1.40e-9, 0.0), (1.42e-9, VDD), (1.49e-9, VDD), (1.51e-9, 0.0)])
    delay, _, output = delay_of(trace)
    assert output == "v(cout)"
    assert delay == pytest.approx(1.50e-9 - EDGE_MIDDLE, abs=1e-15)


def test_output_that_does_not_switch_raises():
    with pytest.raises(MeasureError, match="wrong side"):
        delay_of(ramp_trace())


def test_output_that_switched_before_the_input_raises():
    with pytest.raises(MeasureError, match="does not switch"):
        delay_of(ramp_trace(sum_delay=-40e-12))


def test_output_settling_just_below_half_raises():
    trace = ramp_trace(sum_delay=200e-12)
    trace["v(sum)"] = [min(value, HALF - 0.001) for value in trace["v(sum)"]]
    with pytest.raises(MeasureError, match="wrong side"):
        delay_of(trace)


def test_output_settling_just_above_half_is_timed():
    trace = ramp_trace(sum_delay=200e-12)
    trace["v(sum)"] = [min(value, HALF + 0.001) for value in trace["v(sum)"]]
    delay, _, _ = delay_of(trace)
    assert delay == pytest.approx(200e-12, abs=1e-12)


def test_output_that_falls_back_before_the_end_raises():
    trace = ramp_trace(sum_delay=200e-12)
    trace["v(sum)"] = wave([(1.24e-9, 0.0), (1.26e-9, VDD), (1.80e-9, VDD), (1.82e-9, 0.0)])
    with pytest.raises(MeasureError, match="wrong side"):
        delay_of(trace)


def test_input_that_does_not_cross_raises():
    trace = ramp_trace(sum_delay=200e-12)
    trace["v(a)"] = [min(value, HALF - 0.001) for value in trace["v(a)"]]
    with pytest.raises(MeasureError, match="input"):
        delay_of(trace)


def test_repeated_vector_raises():
    with pytest.raises(MeasureError, match="repeats"):
        delay_of(ramp_trace(sum_delay=200e-12), walk=((0, 0, 0), (0, 0, 0)))


# energy

def test_energy_of_constant_current():
    time = [0.0, 1e-9, 2e-9]
    assert measure.energy(time, [1.2] * 3, [-1e-3] * 3) == pytest.approx(2.4e-12)


def test_energy_of_absorbing_source_is_negative():
    assert measure.energy([0.0, 1e-9], [1.2, 1.2], [1e-3, 1e-3]) == pytest.approx(-1.2e-12)


def test_energy_trapezoid_on_uneven_steps():
    time = [0.0, 1e-9, 3e-9]
    assert measure.energy(time, [1.0] * 3, [0.0, -1e-3, -1e-3]) == pytest.approx(0.5e-12 + 2e-12)


def test_energy_needs_matching_lengths():
    with pytest.raises(MeasureError):
        measure.energy([0.0, 1e-9], [1.2], [-1e-3, -1e-3])


def test_walk_energy_splits_supply_and_inputs():
    trace = {
        "scale": [0.0, 1e-9], "i(vdd)": [-1e-3, -1e-3],
        "v(a)": [1.2, 1.2], "i(va)": [-1e-4, -1e-4], "v(b)": [0.0, 0.0], "i(vb)": [1e-4, 1e-4],
    }
    supply, inputs = measure.walk_energy(trace, "i(vdd)", 1.2, {"v(a)": "i(va)", "v(b)": "i(vb)"})
    assert supply == pytest.approx(1.2e-12)
    assert inputs == pytest.approx(0.12e-12)


def test_walk_energy_without_inputs_raises():
    with pytest.raises(MeasureError):
        measure.walk_energy({"scale": [0.0, 1e-9], "i(vdd)": [0.0, 0.0]}, "i(vdd)", 1.2, {})


# output files

def test_current_column_is_read(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a) i(va)\n 0.0 0.0 0.0\n 1e-9 1.2 -2e-7\n")
    assert measure.read_wrdata(path, ["i(va)"], stop=1e-9)["i(va)"] == [0.0, -2e-7]


def test_missing_current_column_raises(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-9 1.2\n")
    with pytest.raises(MeasureError, match="i\\(va\\)"):
        measure.read_wrdata(path, ["i(va)"])


def test_no_output_raises():
    trace = trace_of(WALK, x=circuits.steering)
    with pytest.raises(MeasureError, match="output"):
        measure.evaluate(trace, {}, [("v(x)", circuits.steering, {"inverter": [0.6]})], WALK, PERIOD, VDD)


# pass and fail of a point

def results_with(wrong=0, margin=0.1):
    node = measure.NodeResult("v(x)", 1.0, 0.0, "inverter", 0.6, margin)
    result = measure.Result(wrong, 0, VDD, 0.0, 1.0, (node,))
    passing = measure.Result(0, 0, VDD, 0.0, 1.0, (measure.NodeResult("v(x)", 1.0, 0.0, "inverter", 0.6, 0.4),))
    return {
        ("trial", point.name, drive): result if point.name == "ss_m40" and drive == "inv_1" else passing
        for point in circuits.POINTS for drive in circuits.DRIVES
    }


def test_margin_just_above_zero_holds():
    assert fa_report.holds(results_with(margin=0.001), "trial")


def test_margin_of_zero_fails():
    results = results_with(margin=0.0)
    assert not fa_report.holds(results, "trial")
    assert [point.name for point in fa_report.failing(results, "trial", "inv_1")] == ["ss_m40"]


def test_missing_run_is_not_a_pass():
    results = results_with()
    del results["trial", "tt_27", "inv_1"]
    assert not fa_report.complete(results, "trial")
    assert not fa_report.holds(results, "trial")
    assert fa_report.failures(results, "trial") == []


def test_failure_is_found_among_partial_runs():
    results = results_with(margin=-0.01)
    del results["trial", "tt_27", "inv_1"]
    assert fa_report.failures(results, "trial") == ["ss -40 C 1.08 V"]


def test_one_wrong_vector_fails():
    assert not fa_report.holds(results_with(wrong=1), "trial")


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_is_taken_over_nodes_in_both_orders(order):
    nodes = (
        measure.NodeResult("v(x)", 1.0, 0.0, "inverter", 0.6, 0.4),
        measure.NodeResult("v(sm)", 1.0, 0.5, "buffer inverter", 0.6, -0.1),
    )[::order]
    assert measure.Result(0, 0, VDD, 0.0, 1.0, nodes).least.node == "v(sm)"


# drawn cell against s20

def study_with(results, nominal=True):
    nominals = {"trial": SimpleNamespace(power=1e-5, delay=3e-10, failure=None)} if nominal else {}
    return SimpleNamespace(results=results, nominals=nominals)


def test_comparison_sums_wrong_vectors_over_every_run():
    results = results_with(wrong=3)
    results["trial", "tt_25", "ideal"] = replace(results["trial", "tt_25", "ideal"], wrong=2)
    wrong, failed, _, _ = fa_report.comparison(study_with(results), "trial")
    assert wrong == 5
    assert failed == ["tt 25 C 1.20 V", "ss -40 C 1.08 V"]


@pytest.mark.parametrize("order", [1, -1])
def test_comparison_takes_least_cold_margin_of_both_drives(order):
    results = results_with()
    for drive, margin in zip(circuits.DRIVES, (0.2, 0.1)[::order]):
        node = measure.NodeResult("v(x)", 1.0, 0.0, "inverter", 0.6, margin)
        results["trial", "ss_m40", drive] = measure.Result(0, 0, VDD, 0.0, 1.0, (node,))
    assert fa_report.comparison(study_with(results), "trial")[2] == 0.1


def test_comparison_with_a_missing_run_raises():
    results = results_with()
    del results["trial", "ss_125", "inv_1"]
    with pytest.raises(ValueError, match="lacks runs"):
        fa_report.comparison(study_with(results), "trial")


def test_comparison_without_nominal_raises():
    with pytest.raises(ValueError, match="lacks runs"):
        fa_report.comparison(study_with(results_with(), nominal=False), "trial")


@pytest.mark.parametrize("widths", [(0.15, 0.30), (0.30, 0.15)])
def test_widened_lists_only_wider_devices(widths):
    reference = circuits.Candidate("reference", "", (), (
        circuits.Device("MN", "n", "y", "a", "vss", widths[0]),
        circuits.Device("MP", "p", "y", "a", "vdd", 0.26),
    ))
    candidate = replace(reference, name="trial", devices=(
        circuits.Device("MA", "n", "y", "a", "vss", widths[1]),
        circuits.Device("MB", "p", "y", "a", "vdd", 0.26),
    ))
    grown = [(device.name, width) for device, width in fa_report.widened(candidate, reference)]
    assert grown == ([("MA", 0.15)] if widths[1] > widths[0] else [])
