"""The characteriser's own measurement code, on waveforms written here."""

import dataclasses
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from edder import characterise, classes
from edder import cli, libfile, rules, topology, verilog

CASES = Path(__file__).parent / "cases" / "characterise"
EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"
VDD = 1.2


@pytest.fixture(scope="module")
def xor():
    return topology.build_all(rules.load_table(), None, ["XOR2_1"])["XOR2_1"]


def ramp(t, start, length, low, high):
    if t <= start:
        return low
    if t >= start + length:
        return high
    return low + (high - low) * (t - start) / length


def waveforms(cell, steps, point, delays, slew_ns=0.06, stop_early=0.0, slews=None):
    """Columns as wrdata writes them: ideal input ramps, and each output a ramp whose 50% point comes
    delays[(step index, output)] ns after the input's (default 0.05 ns) and whose 20-80% time is
    slews[(step index, output)] (default slew_ns). The windows are those of the point as given."""
    slews = slews or {}
    period = point.period_ns
    stop = len(steps) * period - stop_early
    times = [k * 0.002 for k in range(int(stop / 0.002) + 1)]
    if times[-1] < stop:
        times.append(stop)
    truths = characterise.functions(cell)
    columns = {"time": [t * 1e-9 for t in times], "i(vdd)": [0.0] * len(times)}
    for pin in cell.inputs:
        columns[f"i(v{pin.lower()})"] = [0.0] * len(times)
        values = []
        for t in times:
            index = min(int(t // period), len(steps) - 1)
            step = steps[index]
            start = index * period + characterise.LEAD_NS
            level = step.before[pin] if pin != step.pin else None
            if level is None:
                values.append(ramp(t, start, point.ramp_ns, step.before[pin] * VDD, step.after[pin] * VDD))
            else:
                values.append(level * VDD)
        columns[f"v({pin.lower()})"] = values
    for out in cell.outputs:
        values = []
        for t in times:
            index = min(int(t // period), len(steps) - 1)
            step = steps[index]
            was, now = characterise.evaluate(truths[out], step.before), characterise.evaluate(truths[out], step.after)
            middle = index * period + characterise.LEAD_NS + point.ramp_ns / 2 + delays.get((index, out), 0.05)
            full = slews.get((index, out), slew_ns) / 0.6
            values.append(ramp(t, middle - full / 2, full, was * VDD, now * VDD))
        columns[f"v({out.lower()})"] = values
    return columns


def no_leakage(cell):
    return {characterise._key(state): 0.0 for state in characterise.states(cell.inputs)}


def test_walk_takes_every_single_input_transition_once():
    for inputs in (["A", "B"], ["A", "B", "CI"]):
        steps = characterise.walk(inputs)
        seen = {(s.pin, s.rise, tuple(sorted(s.before.items()))) for s in steps}
        assert len(seen) == len(steps) == len(inputs) * 2 ** len(inputs)
        assert all(a.after == b.before for a, b in zip(steps, steps[1:]))
        assert steps[0].before == {pin: 0 for pin in inputs} == steps[-1].after


def test_delays_and_slews_are_read_back(xor):
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    delays = {(index, "Y"): 0.03 + 0.01 * index for index in range(len(steps))}
    measured = characterise.measure_point(waveforms(xor, steps, point, delays), xor, steps, point, VDD, no_leakage(xor))
    for index, m in enumerate(measured):
        (edge,) = m.edges
        assert edge.delay_ns == pytest.approx(delays[(index, "Y")], abs=0.002)
        assert edge.slew_ns == pytest.approx(0.06, abs=0.002)


def triangle(t, start, base, charge):
    """A triangular current (A) over start to start + base (ns) that carries charge (C)."""
    if not start < t < start + base:
        return 0.0
    return 2 * charge / (base * 1e-9) * (1 - abs(2 * (t - start) / base - 1))


def test_energy_and_input_charge_are_read_back(xor):
    # each step draws 1 nA of leakage and 5 fC of crowbar charge from VDD, and the load's 28.08 fC
    # (23.4 fF at 1.2 V) when Y rises, and the switching input carries 2.4 fC. With leakage and the
    # load's C V^2 taken off, every step costs 1.2 V x 5 fC = 6 fJ
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    columns = waveforms(xor, steps, point, {})
    times = [t * 1e9 for t in columns["time"]]
    truths = characterise.functions(xor)
    supply = [1e-9] * len(times)
    for index, step in enumerate(steps):
        start = index * point.period_ns
        # XOR2_1 flips Y in every step, so Y rises exactly where it ends high
        drawn = 5e-15 + characterise.evaluate(truths["Y"], step.after) * point.load_pf * 1e-12 * VDD
        sign = -1 if step.rise else 1
        current = columns[f"i(v{step.pin.lower()})"]
        for k, t in enumerate(times):
            supply[k] += triangle(t, start + 0.1, 0.2, drawn)
            current[k] += sign * triangle(t, start + characterise.LEAD_NS, point.ramp_ns, 2.4e-15)
    columns["i(vdd)"] = [-i for i in supply]
    leakage = {state: 1e-9 * VDD for state in no_leakage(xor)}
    measured = characterise.measure_point(columns, xor, steps, point, VDD, leakage)
    for m in measured:
        assert m.energy_pj == pytest.approx(0.006, rel=1e-3)
        assert m.charge_pc == pytest.approx(0.0024, rel=1e-3)


def test_integral_takes_only_its_span():
    assert characterise.integral([0, 1, 2], [1, 1, 1], 0.5, 1.5) == pytest.approx(1.0)
    assert characterise.integral([0, 1, 2], [0, 2, 0], 0.5, 2.0) == pytest.approx(1.75)


def test_an_output_that_does_not_switch_fails(xor):
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    columns = waveforms(xor, steps, point, {})
    columns["v(y)"] = [0.0] * len(columns["v(y)"])
    with pytest.raises(characterise.CharacteriseError, match="not within"):
        characterise.measure_point(columns, xor, steps, point, VDD, no_leakage(xor))


def test_an_output_stuck_between_the_rails_fails(xor):
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    columns = waveforms(xor, steps, point, {})
    columns["v(y)"] = [min(v, 0.7) for v in columns["v(y)"]]
    with pytest.raises(characterise.CharacteriseError, match="not within"):
        characterise.measure_point(columns, xor, steps, point, VDD, no_leakage(xor))


def test_a_missing_input_edge_fails(xor):
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    columns = waveforms(xor, steps, point, {})
    columns[f"v({steps[0].pin.lower()})"] = [0.0] * len(columns["time"])
    with pytest.raises(characterise.CharacteriseError, match="does not cross 50%"):
        characterise.measure_point(columns, xor, steps, point, VDD, no_leakage(xor))


def test_a_transient_that_stops_early_fails(xor):
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    columns = waveforms(xor, steps, point, {}, stop_early=0.5)
    with pytest.raises(characterise.CharacteriseError, match="stops at"):
        characterise.measure_point(columns, xor, steps, point, VDD, no_leakage(xor))


def test_garbled_truncated_and_missing_output_fail(tmp_path):
    names = ["time", "v(a)"]
    for case, says in (("garbled_point.txt", "does not parse"), ("short_row_point.txt", "has 2 values, not 3"),
                       ("no_column_point.txt", "has no column v(a)"), ("empty_point.txt", "is empty")):
        shutil.copy(CASES / case, tmp_path / case)
        with pytest.raises(characterise.CharacteriseError, match=re.escape(says)):
            characterise.read_table(tmp_path / case, names)
    with pytest.raises(characterise.CharacteriseError, match="was not written"):
        characterise.read_table(tmp_path / "absent.txt", names)


def test_every_row_is_read(tmp_path):
    shutil.copy(CASES / "two_rows_point.txt", tmp_path / "point.txt")
    columns = characterise.read_table(tmp_path / "point.txt", ["time", "v(a)"])
    assert columns["time"] == [0.0, 1e-10]
    assert columns["v(a)"] == [0.0, 0.6]


def test_each_operating_point_holds_its_input_state(xor):
    # follow every input source through the alters and read its level where each op runs
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    text = characterise.leakage_deck(xor, corner, Path("XOR2_1.spice"))
    level, held, seen = {}, None, {}
    for line in text.splitlines():
        if match := re.fullmatch(r"v(\w+) \1 0 dc (\S+)", line):
            level[match.group(1)] = float(match.group(2))
        elif match := re.fullmatch(r"alter v(\w+) dc = (\S+)", line):
            level[match.group(1)] = float(match.group(2))
        elif line == "op":
            held = dict(level)
        elif match := re.match(r"wrdata leak(\d+)\.txt ", line):
            seen[int(match.group(1))] = held
    states = characterise.states(xor.inputs)
    assert sorted(seen) == list(range(len(states)))
    for index, state in enumerate(states):
        assert seen[index] == {pin.lower(): state[pin] * VDD for pin in xor.inputs}, f"leak{index:02d}"


def test_each_grid_point_of_a_job_sets_its_own_ramps_and_loads(xor):
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    steps = characterise.walk(xor.inputs)
    points = {3: characterise.Point(0.0966, 0.0234), 7: characterise.Point(0.3294, 0.18)}
    text = characterise.point_deck(xor, corner, Path("XOR2_1.spice"), steps, points)
    ramp, load, seen = {}, {}, {}
    for line in text.splitlines():
        if match := re.fullmatch(r"v(\w+) \1 0 pwl\((.*)\)", line):
            ramp[match.group(1)] = match.group(2).split()
        elif match := re.fullmatch(r"alter @v(\w+)\[pwl\] = \[ (.*) \]", line):
            ramp[match.group(1)] = match.group(2).split()
        elif match := re.fullmatch(r"(?:cl(\w+) \1 0|alter cl(\w+)) (\S+)p", line):
            load[match.group(1) or match.group(2)] = float(match.group(3))
        elif match := re.match(r"tran \S+ (\S+)n ", line):
            stop = float(match.group(1))
        elif match := re.match(r"wrdata point(\d+)\.txt ", line):
            seen[int(match.group(1))] = (dict(ramp), dict(load), stop)
    assert sorted(seen) == [3, 7]
    for index, point in points.items():
        ramps, loads, stop = seen[index]
        assert ramps == {pin.lower(): characterise.pwl_values(pin, steps, point, VDD) for pin in xor.inputs}
        assert loads == {"y": point.load_pf}
        assert stop == pytest.approx(len(steps) * point.period_ns, rel=1e-5)


@pytest.mark.parametrize("name", ["XOR2_1", "FA_1"])
@pytest.mark.parametrize("slew_ns, load_pf", [(0.0186, 0.001), (1.263, 0.18)])
def test_each_input_ramps_once_at_each_of_its_own_steps(name, slew_ns, load_pf):
    cell = topology.build_all(rules.load_table(), None, [name])[name]
    steps = characterise.walk(cell.inputs)
    point = characterise.Point(slew_ns, load_pf)
    for pin in cell.inputs:
        words = characterise.pwl_values(pin, steps, point, VDD)
        pairs = [(float(time.removesuffix("n")), float(level)) for time, level in zip(words[::2], words[1::2])]
        own = [(index, step) for index, step in enumerate(steps) if step.pin == pin]
        assert len(own) == 2 ** len(cell.inputs)
        assert pairs[0] == (0.0, 0.0) and len(pairs) == 1 + 2 * len(own), pin
        for (index, step), start, end in zip(own, pairs[1::2], pairs[2::2]):
            begin = index * point.period_ns + characterise.LEAD_NS
            assert start[0] == pytest.approx(begin, abs=1e-4), (pin, index)
            assert end[0] == pytest.approx(begin + point.ramp_ns, abs=1e-4), (pin, index)
            assert (start[1], end[1]) == (step.before[pin] * VDD, step.after[pin] * VDD), (pin, index)


def counting_only(status: int) -> str:
    """An ngspice run that writes no waveform, counts one iteration and exits with status."""
    return f"echo 'Total iterations = 1'\nexit {status}\n"


def test_ngspice_that_exits_non_zero_fails(tmp_path, xor, ngspice_stub):
    ngspice_stub(counting_only(1))
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed on XOR2_1 at typ_1p20V_25C: exit 1"):
        characterise.run(xor, corner, EXTRACTED / "XOR2_1.spice", tmp_path / "run",
                         [characterise.Point(0.0966, 0.0234)])


def test_a_point_that_writes_no_waveform_is_named(tmp_path, monkeypatch, xor, ngspice_stub):
    ngspice_stub(counting_only(0))
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copyfile(EXTRACTED / "XOR2_1.spice", extracted / "XOR2_1.spice")
    (tmp_path / "build" / "lef").mkdir()
    (tmp_path / "build" / "lef" / "XOR2_1.lef").write_text("MACRO XOR2_1\n  SIZE 3.84 BY 3.78 ;\nEND XOR2_1\n")
    # the leakage job and the classes stand aside, so that the first point job meets the stub; the pool's
    # workers are forked and see the patches
    leakage = characterise.Leakage({}, {}, {}, characterise.Cost())
    monkeypatch.setattr(characterise, "run_leakage", lambda *args: leakage)
    monkeypatch.setattr(characterise, "partition", lambda *args: None)
    errors = cli.build_libraries(["XOR2_1"], tmp_path / "build", jobs=1)
    assert errors and all(error.startswith("XOR2_1 at ") for error in errors)
    assert any("point 0 (slew 0.0186 ns, load 0.001 pF): point00.txt was not written" in error for error in errors)
    assert not (tmp_path / "build" / "lib").exists()


def synthetic_result(cell, slow_side):
    """A Result whose every delay is 0.1 ns but those with the side input at slow_side, which are 0.3 ns."""
    steps = characterise.walk(cell.inputs)
    points = characterise.grid()
    result = characterise.Result(cell, characterise.Corner("typ_1p20V_25C", "tt", VDD, 25), steps, points)
    truths = characterise.functions(cell)
    for point in points:
        row = []
        for step in steps:
            side = [v for p, v in step.before.items() if p != step.pin][0]
            delay = 0.3 if side == slow_side else 0.1
            edge = characterise.Edge("Y", bool(characterise.evaluate(truths["Y"], step.after)), delay, delay / 2)
            row.append(characterise.Measured(step, [edge], 0.002 if side == slow_side else 0.001, 0.005 * VDD))
        result.measured.append(row)
    result.leakage_w = {characterise._key(s): 1e-10 for s in characterise.states(cell.inputs)}
    return result


def test_xor_arcs_have_one_when_for_each_side_state(xor):
    found = characterise.arcs(synthetic_result(xor, slow_side=1))
    summary = sorted((a.pin, a.sense, a.when()) for a in found)
    assert summary == [("A", "negative_unate", "B"), ("A", "positive_unate", "!B"),
                       ("B", "negative_unate", "A"), ("B", "positive_unate", "!A")]
    for arc in found:
        slow = arc.when() in ("A", "B")
        assert arc.delay[True][2][2] == pytest.approx(0.3 if slow else 0.1)
        assert arc.energy[False][0][0] == pytest.approx(0.002 if slow else 0.001)


def carry_result(fast_state):
    """FA_1 with every delay 0.2 ns but A's with (B, CI) = fast_state, which is 0.1 ns."""
    cell = topology.build_all(rules.load_table(), None, ["FA_1"])["FA_1"]
    steps = characterise.walk(cell.inputs)
    truths = characterise.functions(cell)
    result = characterise.Result(cell, characterise.Corner("typ_1p20V_25C", "tt", VDD, 25), steps, characterise.grid())
    for point in result.points:
        row = []
        for step in steps:
            edges = []
            for out in cell.outputs:
                was, now = characterise.evaluate(truths[out], step.before), characterise.evaluate(truths[out], step.after)
                if was != now:
                    fast = step.pin == "A" and (step.before["B"], step.before["CI"]) == fast_state
                    edges.append(characterise.Edge(out, bool(now), 0.1 if fast else 0.2, 0.1))
            row.append(characterise.Measured(step, edges, 0.001, 0.005))
        result.measured.append(row)
    return result


@pytest.mark.parametrize("fast_state, slow_state", [((1, 0), (0, 1)), ((0, 1), (1, 0))])
def test_unate_carry_arc_keeps_both_side_states(fast_state, slow_state):
    # review row 17: A to COUT is positive unate in (B, CI) = (1, 0) and (0, 1), with unequal delays; each
    # state is written with its own when and its own figure, whichever of the two is the faster
    carry = [a for a in characterise.arcs(carry_result(fast_state)) if a.output == "COUT" and a.pin == "A"]
    when = {(a.side["B"], a.side["CI"]): a for a in carry}
    assert sorted(when) == [(0, 1), (1, 0)]
    assert all(a.sense == "positive_unate" for a in carry)
    assert when[fast_state].delay[True][1][3] == pytest.approx(0.1)
    assert when[slow_state].delay[False][4][0] == pytest.approx(0.2)
    assert {a.when() for a in carry} == {"!B&CI", "B&!CI"}


def test_a_side_state_measured_twice_fails(xor):
    result = synthetic_result(xor, slow_side=1)
    result.measured[0].append(result.measured[0][0])
    with pytest.raises(characterise.CharacteriseError, match="not one"):
        characterise.arcs(result)


def test_liberty_round_trip_and_verilog(tmp_path, xor):
    result = synthetic_result(xor, slow_side=1)
    corner = result.corner
    cell = libfile.cell_group(result, 14.5152)
    path = tmp_path / "edder_typ_1p20V_25C.lib"
    libfile.write(path, libfile.library(corner, [cell], "a test"))
    back = libfile.read(path)
    group = back.get_group("cell", "XOR2_1")
    assert float(group["area"]) == pytest.approx(14.5152)
    timings = group.get_group("pin", "Y").get_groups("timing")
    assert len(timings) == 4
    slow = [t for t in timings if str(t["when"]).strip('"') == "B"][0]
    assert slow.get_group("cell_rise").get_array("values")[2][2] == pytest.approx(0.3)
    assert float(group.get_group("pin", "A")["capacitance"]) == pytest.approx(0.005)
    text = verilog.model(xor, group)
    assert "assign Y = A ^ B;" in text
    assert "if (B) (A -=> Y) = (0.3000, 0.3000);" in text
    assert "if (!B" not in text and "if (~B) (A +=> Y) = (0.1000, 0.1000);" in text


def round_trip(tmp_path, result):
    path = tmp_path / f"edder_{result.corner.name}.lib"
    libfile.write(path, libfile.library(result.corner, [libfile.cell_group(result, 14.5152)], "a test"))
    return libfile.read(path).get_group("cell", result.cell.name)


def test_liberty_states_the_kit_units(tmp_path, xor):
    result = synthetic_result(xor, slow_side=1)
    path = tmp_path / "edder_typ_1p20V_25C.lib"
    libfile.write(path, libfile.library(result.corner, [libfile.cell_group(result, 14.5152)], "a test"))
    back = libfile.read(path)
    units = {attribute.name: attribute.value for attribute in back.attributes if attribute.name.endswith("_unit")}
    assert units.pop("capacitive_load_unit") == [1, "pf"]
    assert {name: str(value).strip('"') for name, value in units.items()} == {
        "current_unit": "1uA", "leakage_power_unit": "1pW", "pulling_resistance_unit": "1kohm",
        "time_unit": "1ns", "voltage_unit": "1V"}


def test_liberty_holds_leakage_of_every_input_state(tmp_path, xor):
    result = synthetic_result(xor, slow_side=1)
    result.leakage_w = {state: (index + 1) * 1e-10 for index, state in enumerate(no_leakage(xor))}
    group = round_trip(tmp_path, result)
    leakage = {str(g["when"]).strip('"'): float(g["value"]) for g in group.get_groups("leakage_power")}
    assert len(group.get_groups("leakage_power")) == 4
    assert leakage == {"!A&!B": 100.0, "!A&B": 200.0, "A&!B": 300.0, "A&B": 400.0}
    assert float(group["cell_leakage_power"]) == pytest.approx(250.0)


def test_liberty_holds_the_internal_power_of_its_output(tmp_path, xor):
    group = round_trip(tmp_path, synthetic_result(xor, slow_side=1))
    powers = group.get_group("pin", "Y").get_groups("internal_power")
    found = {(str(p["related_pin"]).strip('"'), str(p["when"]).strip('"')): p for p in powers}
    assert sorted(found) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    for (_, when), power in found.items():
        energy = 0.002 if when in ("A", "B") else 0.001
        for table in ("rise_power", "fall_power"):
            values = power.get_group(table).get_array("values")
            assert values.shape == (len(characterise.SLEWS_NS), len(characterise.LOADS_PF)) and values == pytest.approx(energy)


def test_function_with_an_unknown_sign_is_not_written():
    with pytest.raises(ValueError):
        verilog.verilog_expression("A + B")


def test_committed_verilog_is_written_from_the_committed_typical_liberty():
    root = Path(__file__).resolve().parent.parent
    typical = libfile.read(root / "lib" / "edder_typ_1p20V_25C.lib")
    cells = topology.build_all(rules.load_table())
    for name, cell in cells.items():
        committed = (root / "verilog" / f"{name}.v").read_text()
        assert committed == verilog.model(cell, typical.get_group("cell", name)), \
            f"verilog/{name}.v is stale: run make views"


@pytest.mark.parametrize("factor, slow", [(1.01, True), (0.99, False)])
def test_the_ramp_takes_over_the_step_just_past_eight_output_edges(factor, slow):
    load = 0.01
    edge = characterise.Point(0.1, load).output_edge_ns
    slew = factor * characterise.RAMP_OVER_EDGE * edge * (characterise.SLEW_HIGH_PCT - characterise.SLEW_LOW_PCT) / 100
    point = characterise.Point(slew, load)
    assert point.slow is slow
    if slow:
        assert point.max_step_ns == pytest.approx(point.ramp_ns / 80)
        assert point.spice_options == characterise.OPTIONS_SLOW
    else:
        assert point.max_step_ns == pytest.approx(max(0.005, edge / 20))
        assert point.spice_options == characterise.OPTIONS_FAST


def test_largest_steps_keep_their_bounds():
    steps = {(p.slew_ns, p.load_pf): p.max_step_ns for p in characterise.grid()}
    assert steps[0.0186, 0.001] == characterise.STEP_MIN_NS
    assert steps[0.0186, 0.3] == characterise.STEP_MAX_NS
    assert characterise.Point(100.0, 0.001).max_step_ns == characterise.STEP_MAX_SLOW_NS


def test_grid_points_are_grouped_by_the_cell_cost(xor):
    fa = topology.build_all(rules.load_table(), None, ["FA_1"])["FA_1"]
    points = characterise.grid()
    assert characterise.job_groups(xor, points) == [list(range(start, start + 5)) for start in range(0, 25, 5)]
    groups = characterise.job_groups(fa, points)
    assert [index for group in groups for index in group] == list(range(25))
    assert max(len(group) for group in groups) == 3


def test_energy_loses_only_the_leakage_of_vdd(xor):
    steps = characterise.walk(xor.inputs)
    measured = [[characterise.Measured(step, [], 0.010, 0.0, 2.0) for step in steps]]
    total = {characterise._key(state): 5e-9 for state in characterise.states(xor.inputs)}
    supply = {characterise._key(state): 1e-9 for state in characterise.states(xor.inputs)}
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    result = characterise.assemble(xor, corner, [characterise.Point(0.1, 0.01)], measured, (total, supply))
    # 1 nW of VDD's leakage over a 2 ns window is 2 aJ; every source's 5 nW stays the Liberty's leakage
    assert [m.energy_pj for m in result.measured[0]] == pytest.approx([0.010 - 2e-6] * len(steps))
    assert result.leakage_w == total


@pytest.mark.parametrize("lef, says", [(None, "no LEF; run make cells"), ("MACRO XOR2_1\n  SIZE 3.84 BY x ;\n",
                                                                         "no SIZE line that parses")])
def test_a_missing_or_garbled_lef_stops_characterisation_first(tmp_path, lef, says):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "XOR2_1.spice").write_text("* stands in for the netlist\n")
    if lef is not None:
        (tmp_path / "lef").mkdir()
        (tmp_path / "lef" / "XOR2_1.lef").write_text(lef)
    errors = cli.build_libraries(["XOR2_1"], tmp_path, jobs=1)
    assert len(errors) == 1 and errors[0].startswith("XOR2_1: ") and says in errors[0]
    assert not (tmp_path / "char").exists()


def test_iterations_are_the_last_tally_of_the_log():
    log = "Total iterations = 87\nnoise\n  Total iterations = 1231  \n"
    assert characterise.iterations(log, "a run") == 1231


@pytest.mark.parametrize("log", ["", "Total iterations = many\n", "Transient iterations = 368\n"])
def test_a_log_without_an_iteration_tally_fails(log):
    with pytest.raises(characterise.CharacteriseError, match="ngspice's log of a run holds no iteration count"):
        characterise.iterations(log, "a run")


def test_costs_add_their_evaluations_not_their_products():
    xor = characterise.Cost(1.0, 100).of_devices(10)
    fa = characterise.Cost(2.0, 100).of_devices(28)
    total = xor + fa
    assert (total.cpu_s, total.iterations, total.evaluations) == (3.0, 200, 3800)


def test_a_run_counts_its_iterations_and_devices(tmp_path, xor, ngspice_stub):
    ngspice_stub(counting_only(0))
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    leakage = None
    with pytest.raises(characterise.CharacteriseError, match="leak00.txt was not written"):
        leakage = characterise.run_leakage(xor, corner, EXTRACTED / "XOR2_1.spice", tmp_path / "leak")
    assert leakage is None
    assert characterise.device_count(xor, EXTRACTED / "XOR2_1.spice") == 10


def test_an_arc_of_a_class_holds_every_member_in_its_when(tmp_path):
    cell = topology.build_all(rules.load_table(), None, ["FA_1"])["FA_1"]
    singles = {pin: [[side] for side in classes.side_states(cell.inputs, pin)] for pin in ("B", "CI")}
    partition = dict(singles, A=[[{"B": 0, "CI": 0}, {"B": 1, "CI": 1}], [{"B": 0, "CI": 1}], [{"B": 1, "CI": 0}]])
    steps = characterise.walk(cell.inputs, partition)
    assert len(steps) == 2 * (3 + 4 + 4) and all(step.measured for step in steps)
    truths = characterise.functions(cell)
    result = characterise.Result(cell, characterise.Corner("typ_1p20V_25C", "tt", VDD, 25), steps,
                                 characterise.grid(), partition=partition)
    for point in result.points:
        row = []
        for step in steps:
            edges = [characterise.Edge(out, bool(characterise.evaluate(truths[out], step.after)), 0.1, 0.05)
                     for out in cell.outputs
                     if characterise.evaluate(truths[out], step.before) != characterise.evaluate(truths[out], step.after)]
            row.append(characterise.Measured(step, edges, 0.001, 0.005 * VDD))
        result.measured.append(row)
    result.leakage_w = {characterise._key(s): 1e-10 for s in characterise.states(cell.inputs)}
    whens = sorted((arc.output, arc.when()) for arc in characterise.arcs(result) if arc.pin == "A")
    assert whens == sorted([("COUT", "!B&CI"), ("COUT", "B&!CI"), ("SUM", "!B&CI"), ("SUM", "B&!CI"),
                            ("SUM", "(!B&!CI)|(B&CI)")])
    group = round_trip(tmp_path, result)
    model = verilog.model(cell, group)
    assert "    if ((~B&~CI)|(B&CI)) (A +=> SUM) = (0.1000, 0.1000);" in model.splitlines()


def test_a_long_walk_stops_at_its_end_written_in_full(xor):
    point = characterise.Point(0.0966, 0.0234)
    steps = characterise.walk(xor.inputs) * 140
    deck = characterise.point_deck(xor, characterise.Corner("typ_1p20V_25C", "tt", VDD, 25), Path("x.spice"),
                                   steps, {7: point})
    stop = [line.split()[2] for line in deck.splitlines() if line.startswith("tran ")]
    assert len(steps) * point.period_ns > 1000
    assert stop == [f"{len(steps) * point.period_ns:.10g}n"] and float(stop[0][:-1]) == pytest.approx(
        len(steps) * point.period_ns, abs=1e-9)


def test_inner_nets_are_saved_and_written_beside_the_probes(xor):
    deck = characterise.point_deck(xor, characterise.Corner("typ_1p20V_25C", "tt", VDD, 25), Path("x.spice"),
                                   characterise.walk(xor.inputs), {0: characterise.Point(0.0966, 0.0234)},
                                   ["nx", "Y"])
    saves = [line for line in deck.splitlines() if line.startswith(("save ", "wrdata point"))]
    assert len(saves) == 2 and all(line.endswith("v(xdut.nx)") for line in saves)
    assert all(line.count("v(y)") == 1 for line in saves)


# windows by depth

def test_a_depth_one_window_is_exactly_the_old_one():
    cells = topology.build_all(rules.load_table(), None, ["XOR2_1", "XNOR2_1", "FA_1", "FAS10_1"])
    for point in characterise.grid():
        old = characterise.LEAD_NS + point.ramp_ns + characterise.SETTLE_NS + characterise.SETTLE_NS_PER_PF * point.load_pf
        assert point.period_ns == old
        for cell in cells.values():
            assert characterise.windowed(point, cell).period_ns == old, cell.name


def test_a_depth_two_window_doubles_only_its_fixed_allowance(xor):
    deep = dataclasses.replace(xor, depth=2)
    for point in characterise.grid():
        windowed = characterise.windowed(point, deep)
        assert windowed.depth == 2 and point.depth == 1
        assert windowed.period_ns - point.period_ns == pytest.approx(characterise.SETTLE_NS, abs=1e-12)
    middle = characterise.windowed(characterise.grid()[12], deep)
    assert middle.period_ns == pytest.approx(0.05 + 0.3294 / 0.6 + 2.0 + 30 * 0.0648)


def test_a_subclass_keeps_its_own_fields_after_the_depth():
    @dataclasses.dataclass
    class Given(characterise.Point):
        settle_ns: float = 0.5

        @property
        def period_ns(self):
            return characterise.LEAD_NS + self.ramp_ns + self.settle_ns

    point = Given(0.0966, 0.0234, 0.7)
    assert (point.settle_ns, point.depth) == (0.7, 1)
    deep = characterise.windowed(point, SimpleNamespace(name="DEEP", depth=2))
    assert type(deep) is Given and (deep.settle_ns, deep.depth) == (0.7, 2)


@pytest.mark.parametrize("depth", [0, -1, 1.5, "2", True, None])
def test_a_garbled_depth_fails_naming_the_cell(depth):
    with pytest.raises(characterise.CharacteriseError, match=r"^DEEP: depth .* is not a whole number of adder cores"):
        characterise.windowed(characterise.grid()[0], SimpleNamespace(name="DEEP", depth=depth))


def test_a_cell_without_a_depth_has_one_core():
    assert characterise.windowed(characterise.grid()[0], SimpleNamespace(name="FLAT")).depth == 1


def test_the_deck_of_a_depth_two_cell_runs_its_longer_windows(xor):
    deep = dataclasses.replace(xor, depth=2)
    steps = characterise.walk(xor.inputs)
    points = {3: characterise.Point(0.0966, 0.0234), 7: characterise.Point(0.3294, 0.18)}
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    for cell, depth in ((xor, 1), (deep, 2)):
        deck = characterise.point_deck(cell, corner, Path("XOR2_1.spice"), steps, points)
        stops = [float(line.split()[2].removesuffix("n")) for line in deck.splitlines() if line.startswith("tran ")]
        periods = [dataclasses.replace(point, depth=depth).period_ns for point in points.values()]
        assert stops == pytest.approx([len(steps) * period for period in periods], abs=1e-9)
        first = characterise.pwl_values("B", steps, dataclasses.replace(points[3], depth=depth), VDD)
        assert f"pwl({' '.join(first)})" in deck


def late_edge(cell, steps, point, share):
    """Waveforms whose first step's output is a 1 ns ramp that is share of VDD short of its rail at the end of
    the point's window; every other edge is prompt. A sample is put at the window's end, so that the level
    read there is the ramp's and not a mix with the next step's first sample."""
    end = point.period_ns
    middle = end - (1 - share) + 0.5
    columns = waveforms(cell, steps, point, {(0, "Y"): middle - characterise.LEAD_NS - point.ramp_ns / 2},
                        slews={(0, "Y"): 0.6})
    at = next(k for k, t in enumerate(columns["time"]) if t * 1e9 >= end)
    for name, values in columns.items():
        values.insert(at, values[at - 1])
    columns["time"][at] = end * 1e-9
    columns["v(y)"][at] = (1 - share) * VDD
    return columns


@pytest.mark.parametrize("share, settles", [(0.0195, True), (0.0205, False)])
def test_a_depth_two_output_must_settle_by_the_end_of_its_window(xor, share, settles):
    deep = dataclasses.replace(xor, depth=2)
    steps = characterise.walk(xor.inputs)
    point = characterise.windowed(characterise.Point(0.0966, 0.0234), deep)
    columns = late_edge(deep, steps, point, share)
    if settles:
        measured = characterise.measure_point(columns, deep, steps, point, VDD, no_leakage(xor))
        assert measured[0].window_ns == pytest.approx(point.period_ns)
    else:
        with pytest.raises(characterise.CharacteriseError, match=r"^Y ends step 1 .* not within 2% of"):
            characterise.measure_point(columns, deep, steps, point, VDD, no_leakage(xor))


def test_an_edge_past_the_depth_one_window_needs_the_depth_two_one(xor):
    # the same edge, 1.5 ns after the ramp, settles in a depth-2 window and not in a depth-1 one
    steps = characterise.walk(xor.inputs)
    for depth in (1, 2):
        cell = dataclasses.replace(xor, depth=depth)
        point = characterise.windowed(characterise.Point(0.0186, 0.001), cell)
        columns = waveforms(cell, steps, point, {(0, "Y"): 1.5})
        if depth == 2:
            (edge,) = characterise.measure_point(columns, cell, steps, point, VDD, no_leakage(xor))[0].edges
            assert edge.delay_ns == pytest.approx(1.5, abs=0.002)
        else:
            with pytest.raises(characterise.CharacteriseError, match="ends step 1"):
                characterise.measure_point(columns, cell, steps, point, VDD, no_leakage(xor))


def write_wrdata(path: Path, columns: dict) -> None:
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][k]:.12g}" for name in names)
                                for k in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("share, settles", [(0.0195, True), (0.0205, False)])
def test_a_run_of_a_depth_two_cell_measures_and_fails_on_its_own_window(tmp_path, xor, ngspice_stub, share,
                                                                         settles):
    deep = dataclasses.replace(xor, depth=2)
    steps = characterise.walk(xor.inputs)
    point = characterise.Point(0.0966, 0.0234)
    write_wrdata(tmp_path / "wave.txt", late_edge(deep, steps, characterise.windowed(point, deep), share))
    ngspice_stub(f"cp {tmp_path / 'wave.txt'} point07.txt\n" + counting_only(0))
    corner = characterise.Corner("typ_1p20V_25C", "tt", VDD, 25)
    run = lambda: characterise.run_points(deep, corner, EXTRACTED / "XOR2_1.spice", tmp_path / "job", {7: point},
                                          steps)
    if settles:
        measured, cost = run()
        assert [m.window_ns for m in measured[7]] == pytest.approx([point.period_ns + 1.0] * len(steps))
        assert cost.iterations == 1
    else:
        with pytest.raises(characterise.CharacteriseError,
                           match=r"^point 7 \(slew 0.0966 ns, load 0.0234 pF\): Y ends step 1 .* not within 2%"):
            run()
