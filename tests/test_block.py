"""The multiplier's generated tree and the synthesis figures' reader."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block"
sys.path.insert(0, str(ROOT / "flow" / "mult8"))
sys.path.insert(0, str(ROOT / "rtl"))

import gen_mult8_tree  # noqa: E402
import synth  # noqa: E402


def test_committed_tree_is_what_its_generator_writes():
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "gen_mult8_tree.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_tree_uses_every_two_input_cell_and_the_full_adder():
    text, count = gen_mult8_tree.build()
    assert count["FA_1"] > 0 and count["FAS10_1"] > 0 and count["XOR2_1"] > 0 and count["XNOR2_1"] == 15
    assert count["and"] == 64 + count["XOR2_1"] - 1      # partial products, and a carry per half adder
    for name in ("FA_1", "FAS10_1", "XOR2_1", "XNOR2_1"):
        assert f"  {name} u_" in text


def test_counts_are_read_from_yosys_statistics():
    cells, area = synth.counts(CASES / "stat_three_cells.json")
    assert cells == {"FA_1": 1, "XOR2_1": 1, "XNOR2_1": 1} and area == pytest.approx(98.0)


@pytest.mark.parametrize("case, says", [
    ("stat_garbled.json", "has no cell counts or area"),
    ("stat_no_area.json", "has no cell counts or area"),
    ("stat_zero_area.json", "counts no cell or no area"),
    ("absent.json", "was not written"),
])
def test_garbled_or_missing_statistics_fail(case, says):
    with pytest.raises(synth.SynthError, match=says):
        synth.counts(CASES / case)


def test_an_edder_cell_lost_in_synthesis_fails():
    synth.survived({"FA_1": 31, "FAS10_1": 16, "XOR2_1": 16, "XNOR2_1": 15})
    with pytest.raises(synth.SynthError, match="no XNOR2_1 survived"):
        synth.survived({"FA_1": 31, "FAS10_1": 16, "XOR2_1": 16})
