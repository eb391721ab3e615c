import shutil
import subprocess
from pathlib import Path

import pytest

from edder import rules, tableone, topology

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def fas10_cdl():
    cell = topology.build_all(rules.load_table(), CASES / "topology" / "fas10_tg.toml", ["FAS10_1"])["FAS10_1"]
    return topology.cdl(cell)


def test_expected_rows_follow_table_one():
    # S = B xor C: COUT = S ? A : C and SUM = S ? not A : A, steering by the XNOR
    assert tableone.expected(a=1, b=0, ci=0, steering="x") == {"x": 1, "SUM": 1, "COUT": 0}
    assert tableone.expected(a=1, b=1, ci=0, steering="x") == {"x": 0, "SUM": 0, "COUT": 1}
    assert tableone.expected(a=0, b=1, ci=1, steering="x") == {"x": 1, "SUM": 0, "COUT": 1}
    for c, b, a in tableone.ROWS:
        row = tableone.expected(a, b, c, "x")
        assert row["SUM"] == a ^ b ^ c and row["COUT"] == int(a + b + c >= 2)


@pytest.fixture(scope="module")
def schematic_rows(tmp_path_factory, fas10_cdl):
    folder = tmp_path_factory.mktemp("schematic")
    netlist = folder / "FAS10_1.cdl"
    netlist.write_text(fas10_cdl)
    return tableone.run(netlist, "FAS10_1", "x", folder / "run")


def test_schematic_rows(schematic_rows):
    assert [row.verdict for row in schematic_rows] == ["right"] * 8, [
        (r.a, r.b, r.ci, r.seen) for r in schematic_rows]


def test_schematic_rows_come_in_table_order(schematic_rows):
    # row n drives CI B A = the bits of n, as the paper's table lists them
    for index, row in enumerate(schematic_rows):
        assert (row.ci, row.b, row.a) == ((index >> 2) & 1, (index >> 1) & 1, index & 1)
    assert sorted((row.a, row.b, row.ci) for row in schematic_rows) == [
        (a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)]


def test_each_input_source_carries_its_own_bit_of_every_row(tmp_path):
    # B and CI enter x, SUM and COUT symmetrically, so a swap of their sources shows only in the deck
    text = tableone.deck(tmp_path / "FAS10_1.spice", "FAS10_1", "x", 1.2, "tt", 27, 10)
    for pin, bit in (("A", 0), ("B", 1), ("CI", 2)):
        source = next(line for line in text.splitlines() if line.startswith(f"v{pin.lower()} "))
        levels = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[3::4]]
        assert levels == [1.2 * ((index >> bit) & 1) for index in range(8)], pin


def test_run_without_a_header_simulates_at_27_c(tmp_path, monkeypatch, fas10_cdl):
    netlist = tmp_path / "FAS10_1.cdl"
    netlist.write_text(fas10_cdl)
    monkeypatch.setattr(tableone.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, 1, "", ""))
    with pytest.raises(tableone.TableOneError, match="ngspice failed"):
        tableone.run(netlist, "FAS10_1", "x", tmp_path / "run")
    lines = (tmp_path / "run" / "rows.cir").read_text().splitlines()
    assert [line for line in lines if line.startswith(".temp")] == [".temp 27"]


def test_steering_node_on_a_subcircuit_line_is_found():
    netlist = (".SUBCKT FAS10_1 A B CI COUT SUM VDD VSS\n"
               "X3 x CI B VSS sg13_lv_nmos w=0.74u l=0.13u\n"
               ".ENDS\n")
    assert "x" in tableone.subckt_nodes(netlist, "FAS10_1")


def test_cut_steering_node_is_missing_not_a_crash(tmp_path, fas10_cdl):
    missing = tmp_path / "gone.cdl"
    missing.write_text(fas10_cdl.replace(" x ", " xcut "))
    rows = tableone.run(missing, "FAS10_1", "x", tmp_path / "run")
    assert {row.verdict for row in rows} == {"missing"}


def test_swapped_carry_inputs_make_wrong_rows(tmp_path, fas10_cdl):
    swapped = fas10_cdl.replace("Mcout_n1 cm x CI", "Mcout_n1 cm x A").replace("Mcout_p1 cm xb CI", "Mcout_p1 cm xb A")
    netlist = tmp_path / "swapped.cdl"
    netlist.write_text(swapped)
    rows = tableone.run(netlist, "FAS10_1", "x", tmp_path / "run")
    wrong = {(row.a, row.b, row.ci) for row in rows if row.verdict == "wrong"}
    assert wrong and all(a != ci for a, b, ci in wrong)


def test_garbled_and_short_outputs_fail(tmp_path):
    garbled = tmp_path / "rows.txt"
    shutil.copy(CASES / "tableone" / "garbled_rows.txt", garbled)
    with pytest.raises(tableone.TableOneError, match="does not parse"):
        tableone.read_rows(garbled, 5.0)
    short = tmp_path / "short.txt"
    shutil.copy(CASES / "tableone" / "short_rows.txt", short)
    with pytest.raises(tableone.TableOneError, match="stops before row"):
        tableone.read_rows(short, 5.0)


def test_judge_limits():
    want = {"x": 1, "SUM": 0, "COUT": 1}
    assert tableone.judge({"x": 1.08, "SUM": 0.119, "COUT": 1.2}, want, 1.2) == "right"
    assert tableone.judge({"x": 1.079, "SUM": 0.0, "COUT": 1.2}, want, 1.2) == "wrong"
    assert tableone.judge({"x": 1.2, "SUM": 0.121, "COUT": 1.2}, want, 1.2) == "wrong"
    assert tableone.judge({"x": None, "SUM": 0.0, "COUT": 1.2}, want, 1.2) == "missing"


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.cdl"
    netlist.write_text(".SUBCKT OTHER A B\n.ENDS\n")
    with pytest.raises(tableone.TableOneError, match="no .SUBCKT FAS10_1"):
        tableone.run(netlist, "FAS10_1", "x", tmp_path / "run")


def test_extracted_rows():
    # Table I on FAS10_1 as signoff extract writes it (make lib writes build/extracted first)
    netlist = Path(__file__).resolve().parent.parent / "build" / "extracted" / "FAS10_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist at {netlist}: run make lib first")
    rows = tableone.run(netlist, "FAS10_1", "x", Path(__file__).resolve().parent.parent / "build" / "tableone")
    assert [row.verdict for row in rows] == ["right"] * 8, [(r.a, r.b, r.ci, r.seen) for r in rows]
