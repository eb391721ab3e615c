"""The bench-cost script's deck, output check and failures."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bench_cost  # noqa: E402
from bench_cost import restore, spec_bench  # noqa: E402
import walks  # noqa: E402

EXTRACTED = bench_cost.ROOT / "build" / "extracted"
PERIOD = restore.PERIOD


# deck

def test_the_walk_and_its_cut_are_the_spec_benchs_own():
    assert bench_cost.pair_walk is walks.pair_walk and bench_cost.segments is walks.segments


def full_adder():
    return SimpleNamespace(name="FA_1", inputs=["A", "B", "CI"], outputs=["SUM", "COUT"],
                           function={"SUM": "A ^ B ^ CI", "COUT": "(A & B) | (CI & (A | B))"})


def test_the_deck_drives_and_loads_as_the_spec_bench_and_saves_only_the_pins():
    ours = bench_cost.pattern_deck(full_adder(), ["A", "B", "CI", "SUM", "COUT", "VDD", "VSS"], Path("h.spice"),
                                   Path("fa.spice"), bench_cost.pair_walk(3), 0).splitlines()
    theirs = spec_bench.pattern_deck("FA_1", "h.spice", "fa.spice").splitlines()

    def stimulus(lines):
        return [line for line in lines if line.startswith(("V", "+", "XDRIVE", "C", "XDUT"))]
    assert stimulus(ours) == stimulus(theirs)
    assert "save a b ci sum cout" in ours and "tran 1p 142.5n 0 100p" in ours
    assert "rusage totiter accept rejected" in ours


def test_a_segment_starts_its_sources_at_its_first_vector():
    vectors = [(1, 0, 1), (1, 1, 0), (0, 0, 0)]
    deck = bench_cost.pattern_deck(full_adder(), ["A", "B", "CI", "SUM", "COUT", "VDD", "VSS"], Path("h.spice"),
                                   Path("fa.spice"), vectors, 40)
    assert "vectors 40 to 42 of the walk" in deck.splitlines()[0]
    assert "VAN an 0 PWL(0 0 5n 0 5.125n {vdd})" in deck
    assert "VBN bn 0 PWL(0 {vdd} 2.5n {vdd} 2.625n 0 5n 0 5.125n {vdd})" in deck
    assert "tran 1p 7.5n 0 100p" in deck


def test_ports_follow_the_subcircuit_and_must_be_the_pins(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt FA_1 CI A B COUT SUM VDD VSS\nX0 SUM A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert bench_cost.dut_ports(full_adder(), netlist) == ["CI", "A", "B", "COUT", "SUM", "VDD", "VSS"]
    netlist.write_text(".subckt FA_1 A B CI SUM VDD VSS\nX0 SUM A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(bench_cost.CostError, match="not the inputs"):
        bench_cost.dut_ports(full_adder(), netlist)


# output check

def inverter_pair():
    return SimpleNamespace(name="INV2", inputs=["A"], outputs=["Y", "Z"], function={"Y": "!A", "Z": "A"})


def waveform(levels: list[tuple[float, float]]) -> dict:
    """Columns that hold each vector's output levels from just after its start to its end."""
    columns = {"scale": [], "v(a)": [], "v(y)": [], "v(z)": []}
    for index, (y, z) in enumerate(levels):
        for when in (index * PERIOD + 0.2e-9, (index + 1) * PERIOD):
            columns["scale"].append(when)
            columns["v(a)"].append(0.0)
            columns["v(y)"].append(y)
            columns["v(z)"].append(z)
    return columns


@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False)])
def test_an_output_may_end_a_vector_up_to_five_percent_off_its_rail(share, passes):
    vdd = 1.2
    levels = [(vdd, 0.0), (share * vdd, vdd), (vdd * (1 - share), 0.0)]
    vectors = [(0,), (1,), (0,)]
    if passes:
        assert bench_cost.check_outputs(waveform(levels), inverter_pair(), vectors, vdd) == pytest.approx(share)
    else:
        with pytest.raises(bench_cost.CostError, match=r"Y ends vector 1 \(inputs 1\)"):
            bench_cost.check_outputs(waveform(levels), inverter_pair(), vectors, vdd)


@pytest.mark.parametrize("y, z", [(0.012, 0.036), (0.036, 0.012)])
def test_the_farthest_output_is_taken_in_either_order(y, z):
    vdd = 1.2
    levels = [(vdd - y, z), (0.0, vdd)]
    assert bench_cost.check_outputs(waveform(levels), inverter_pair(), [(0,), (1,)], vdd) == pytest.approx(0.03)


def test_a_segment_names_the_vector_by_its_place_in_the_walk():
    with pytest.raises(bench_cost.CostError, match=r"Z ends vector 41 \(inputs 1\)"):
        bench_cost.check_outputs(waveform([(1.2, 0.0), (0.0, 0.0)]), inverter_pair(), [(0,), (1,)], 1.2, 40)


def test_a_run_that_stops_before_the_walk_ends_fails():
    columns = waveform([(1.2, 0.0), (0.0, 1.2)])
    for values in columns.values():
        values.pop()
    with pytest.raises(bench_cost.CostError, match="before the walk does"):
        bench_cost.check_outputs(columns, inverter_pair(), [(0,), (1,)], 1.2)


def test_a_waveform_without_an_output_column_fails(tmp_path):
    path = tmp_path / "pattern.txt"
    path.write_text(" time v(a) v(y)\n 0 0 1.2\n 2.5e-09 0 1.2\n")
    with pytest.raises(bench_cost.CostError, match=r"no column v\(z\)"):
        bench_cost.read_pattern(path, inverter_pair())


def test_a_garbled_or_missing_waveform_fails(tmp_path):
    path = tmp_path / "pattern.txt"
    path.write_text(" time v(a) v(y) v(z)\n 0 0 1.2 0\n 2.5e-09 0 1.2x 0\n")
    with pytest.raises(bench_cost.CostError, match="unparsed line"):
        bench_cost.read_pattern(path, inverter_pair())
    with pytest.raises(bench_cost.CostError, match="no such file"):
        bench_cost.read_pattern(tmp_path / "none.txt", inverter_pair())


def test_a_log_without_time_points_fails():
    assert bench_cost.time_points("Accepted timepoints = 31708\nRejected timepoints = 975\n") == (31708, 975)
    with pytest.raises(bench_cost.CostError, match="no count of time points"):
        bench_cost.time_points("Accepted timepoints = 31708\n")


# the whole run

def stub_ngspice(tmp_path, monkeypatch, ngspice_stub, script: str):
    if not (EXTRACTED / "FA_1.spice").is_file():
        pytest.fail("build/extracted/FA_1.spice is missing; run make extract")
    ngspice_stub(script)
    monkeypatch.setattr(bench_cost, "ROOT", tmp_path)


def test_a_failed_ngspice_stops_with_one_line(tmp_path, monkeypatch, capsys, ngspice_stub):
    stub_ngspice(tmp_path, monkeypatch, ngspice_stub, "exit 1\n")
    assert bench_cost.main(["--segments", "2", "--jobs", "2"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert captured.err.startswith("bench cost: CMP42P at typ_1p20V_25C: segment 1 of 2: ngspice failed: exit 1")


def test_a_wrong_output_stops_with_one_line(tmp_path, monkeypatch, capsys, ngspice_stub):
    # every pin held low over the whole walk, which is right only while the inputs are all low
    stub_ngspice(tmp_path, monkeypatch, ngspice_stub,
                 "printf ' time v(x1) v(x2) v(x3) v(x4) v(ci) v(sum) v(carry) v(cout)\\n' > pattern.txt\n"
                 "printf ' 0 0 0 0 0 0 0 0 0\\n 2.4825e-06 0 0 0 0 0 0 0 0\\n' >> pattern.txt\n"
                 "printf 'Total iterations = 10\\nAccepted timepoints = 2\\nRejected timepoints = 0\\n'\n")
    assert bench_cost.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert "segment 1 of 1: SUM ends vector 1 (inputs 00001) at 0.0000 V" in captured.err


@pytest.mark.parametrize("argv, code, message", [
    (["--corner", "nokit_corner"], 2, "no corner nokit_corner"),
    (["NOSUCH"], 1, "no row for NOSUCH"),
    (["--jobs", "0"], 2, "runs nothing"),
    (["--segments", "0"], 1, "0 segments do not cut a walk of 992 pairs"),
    (["--segments", "993"], 1, "993 segments do not cut a walk of 992 pairs"),
])
def test_bad_arguments_stop_with_one_line(argv, code, message, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench_cost, "ROOT", tmp_path)
    assert bench_cost.main(argv) == code
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("text, message", [
    ('name = "CMP42P"\ninputs = [\n', "garbled.toml: "),
    ('name = "CMP42P"\nnetlist = "x.cir"\ninputs = ["A"]\n', "garbled.toml: no key outputs"),
])
def test_a_bad_cell_file_stops_with_one_line_naming_it(text, message, tmp_path, monkeypatch, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    monkeypatch.setattr(bench_cost, "ROOT", tmp_path)
    assert bench_cost.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error
    assert not (tmp_path / "build").exists()


def test_a_cell_without_its_extracted_netlist_stops_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench_cost, "ROOT", tmp_path)
    assert bench_cost.main(["FA_1"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "FA_1.spice is missing; run make extract" in error
