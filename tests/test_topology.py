import re
import subprocess
import sys
from pathlib import Path

import pytest

from edder import layout, rules, topology

CASES = Path(__file__).parent / "cases" / "topology"
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rule_table():
    return rules.load_table()


def test_shipped_rows_build(rule_table):
    cells = topology.build_all(rule_table)
    assert set(cells) >= {"XOR2_1", "XNOR2_1"}
    for cell in cells.values():
        assert cell.restore
        assert all(device.width_nm >= 150 for device in cell.devices)


def test_cdl_ports_and_widths(rule_table):
    cell = topology.build_all(rule_table, names=["XOR2_1"])["XOR2_1"]
    text = topology.cdl(cell)
    assert ".SUBCKT XOR2_1 A B Y VDD VSS" in text
    # the NOR's NMOS is floored from 0.225 um to the 0.30 um a contact needs
    assert "Mnor_n_a nx A VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in text
    # 2.38 x 2 x 0.26 um = 1.2376 um, rounded up to the 5 nm grid
    assert "Maoi_p_c Y nx m VDD sg13_lv_pmos w=1.24u l=0.13u" in text
    assert cell.floored == ["nor_n_a", "nor_n_b"]


@pytest.mark.parametrize("case, message", [
    ("unknown_topology", "unknown topology 'xor2_nokit'"),
    ("missing_group", "no W multiplier for group 'out'"),
    ("too_narrow", "below the least width"),
    ("empty_restore", "restore-node list is empty"),
    ("unknown_restore", "restore node 'Y' is not an internal net"),
    ("missing_device", "devices ['aoi_p_c'] are in no row"),
    ("w_text", "XOR2_1: 'w' must be a table of W multipliers by device group, not 'wide'"),
    ("order_text", "XOR2_1: 'p_order' must be a list of names"),
    ("syntax_error", "syntax_error.toml: Expected ']' at the end of a table declaration (at line 9, column 8)"),
    ("height_two", "XNOR2_1: height = 2 is not drawn for xnor2_static; it draws 1"),
    ("drive_four", "XNOR2_1: drive = 4 is not drawn for xnor2_static; it draws 1"),
    ("misspelt_key", "XNOR2_1: unknown key 'narow'"),
    ("placed_twice", "XNOR2_1: n_order places oai_n_a twice"),
])
def test_bad_row_stops(rule_table, case, message):
    with pytest.raises(topology.TopologyError, match=None) as caught:
        topology.build_all(rule_table, CASES / f"{case}.toml")
    assert message in str(caught.value)


def test_least_width_is_allowed_and_floored(rule_table):
    cell = topology.build_all(rule_table, CASES / "least_width.toml")["XOR2_1"]
    narrow = {d.name: d for d in cell.devices}["nor_n_a"]
    assert narrow.width_nm == 300 and narrow.floored


def test_order_that_cannot_share_diffusion(rule_table):
    cell = topology.build_all(rule_table, CASES / "broken_chain.toml")["XOR2_1"]
    with pytest.raises(layout.LayoutError, match="cannot share diffusion"):
        layout.place(cell, layout.template(rule_table))


@pytest.mark.parametrize("case", ["unknown_topology", "too_narrow", "second_bad", "broken_chain", "w_text",
                                  "syntax_error", "height_two", "drive_four", "misspelt_key"])
def test_cli_writes_no_file_on_a_bad_row(tmp_path, case):
    out = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "edder", "cells", "--table", str(CASES / f"{case}.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert re.match(r"edder: \S+\.toml: ", result.stderr) and result.stderr.count("\n") == 1
    assert not out.exists() or not any(out.rglob("*"))


@pytest.mark.parametrize("command", ["cells", "lib", "verilog"])
def test_cli_names_a_cell_without_a_row(tmp_path, command):
    result = subprocess.run([sys.executable, "-m", "edder", command, "NOSUCH", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == "edder: cells/topologies.toml: no row for NOSUCH\n"
    assert not (tmp_path / "out").exists()


def test_cli_stops_on_a_garbled_liberty(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (edder) {\n  cell (XOR2_1 {\n")
    result = subprocess.run([sys.executable, "-m", "edder", "verilog", "XOR2_1", "--lib", str(garbled), "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith(f"edder: {garbled}: does not parse") and result.stderr.count("\n") == 1


def settle(cell, inputs: dict[str, int]) -> dict[str, int | None]:
    """Switch-level value of every net of a static CMOS netlist: each on device joins its two nets."""
    values = dict(inputs, VDD=1, VSS=0)
    for _ in range(len(cell.devices) + 2):
        parent = {}

        def find(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for device in cell.devices:
            gate = values.get(device.gate)
            if gate is None:
                continue
            if (device.kind == "nmos") == bool(gate):
                parent[find(device.drain)] = find(device.source)
        driven = {}
        for net in cell.nets():
            root = find(net)
            for rail, level in (("VDD", 1), ("VSS", 0)):
                if find(rail) == root:
                    if driven.get(net, level) != level:
                        raise AssertionError(f"{net} is driven to both rails")
                    driven[net] = level
        updated = dict(values)
        updated.update(driven)
        if updated == values:
            break
        values = updated
    return values


@pytest.mark.parametrize("table, name", [(None, "XOR2_1"), (None, "XNOR2_1"),
                                         (CASES / "fa_mirror.toml", "FA_1")])
def test_netlist_does_its_function(rule_table, table, name):
    cell = topology.build_all(rule_table, table, [name])[name]
    for bits in range(2 ** len(cell.inputs)):
        inputs = {pin: (bits >> index) & 1 for index, pin in enumerate(cell.inputs)}
        values = settle(cell, inputs)
        names = {pin: bool(value) for pin, value in inputs.items()}
        for output, expression in cell.function.items():
            expected = int(eval(expression.replace("!", " not "), {}, names))
            assert values.get(output) == expected, f"{name} {inputs}: {output} is {values.get(output)}"


def test_settle_finds_a_wrong_netlist(rule_table):
    cell = topology.build_all(rule_table, names=["XOR2_1"])["XOR2_1"]
    for device in cell.devices:
        if device.name == "aoi_n_c":
            device.gate = "A"     # the restoring stage no longer reads nx
    with pytest.raises(AssertionError, match="is driven to both rails"):
        settle(cell, {"A": 1, "B": 0})


def test_mirror_adder_row_fits_its_bar(rule_table):
    cell = topology.build_all(rule_table, CASES / "fa_mirror.toml", ["FA_1"])["FA_1"]
    assert len(cell.devices) == 28 and cell.restore == ["con", "sn"]
    *_, width = layout.place(cell, layout.template(rule_table))
    assert width // 480 <= 25
