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
    assert "Maoi_p_c Y nx m VDD sg13_lv_pmos w=1.25u l=0.13u" in text
    assert cell.floored == ["nor_n_a", "nor_n_b"]


@pytest.mark.parametrize("case, message", [
    ("unknown_topology", "unknown topology 'xor2_nokit'"),
    ("missing_group", "no W multiplier for group 'out'"),
    ("too_narrow", "below the least width"),
    ("empty_restore", "restore-node list is empty"),
    ("unknown_restore", "restore node 'Y' is not an internal net"),
    ("missing_device", "devices ['aoi_p_c'] are in no row"),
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


@pytest.mark.parametrize("case", ["unknown_topology", "too_narrow", "second_bad", "broken_chain"])
def test_cli_writes_no_file_on_a_bad_row(tmp_path, case):
    out = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "edder", "cells", "--table", str(CASES / f"{case}.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("edder: ")
    assert not out.exists() or not any(out.rglob("*"))
