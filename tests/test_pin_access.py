import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pin_access"))

import run  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pin_access"
# the statistics of OpenROAD's pin access on two_points.lef in R0
LOG = (Path(__file__).parent / "fixtures" / "pin_access" / "two_points_r0.log").read_text()


@pytest.mark.parametrize("case, code, says", [
    ("one_point", 1, "PA_ONE/A in R0 has 1 access points, fewer than 2"),
    ("two_points", 0, "pin access: PASS, 4 pins in four orientations"),
])
def test_least_access_points(tmp_path, capsys, case, code, says):
    assert run.main([str(CASES / f"{case}.lef"), "--out", str(tmp_path), "--jobs", "2"]) == code
    captured = capsys.readouterr()
    assert says in captured.out + captured.err
    assert f"{'PA_ONE' if code else 'PA_TWO'}: least {1 if code else 2} access points" in captured.out


def test_statistics_are_read():
    assert run.judge(LOG) == 2


@pytest.mark.parametrize("error", [
    "[ERROR DRT-0073] No access point for cell/A (PA_ONE).",
    "[ERROR DRT-0085] Valid access pattern combination not found for ",
])
def test_router_error_is_no_access_point(error):
    assert run.judge(f"{LOG}\n{error}\npin_access stopped: DRT\n") == 0


@pytest.mark.parametrize("log, says", [
    ("", "no #stdCellPinCnt"),
    (LOG.replace("#stdCellValidViaAp     = 2\n", ""), "no #stdCellValidViaAp"),
    (LOG.replace("#stdCellValidViaAp     = 2", "#stdCellValidViaAp     = two"), "unparsed line"),
    (LOG.replace("#stdCellPinCnt         = 1", "#stdCellPinCnt         = 2"), "saw 2 pins where one was connected"),
])
def test_empty_or_garbled_log_fails(log, says):
    with pytest.raises(run.AccessError, match=says):
        run.judge(log)


def test_missing_openroad_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run.main([str(CASES / "two_points.lef"), "--out", str(tmp_path / "run"), "--jobs", "1"]) == 1
    assert "openroad is not on PATH" in capsys.readouterr().err


def test_lef_without_a_signal_pin_fails(tmp_path, capsys):
    lef = tmp_path / "bare.lef"
    lef.write_text("\n".join(line for line in (CASES / "two_points.lef").read_text().splitlines()
                             if "USE SIGNAL" not in line).replace("PIN A", "PIN A\n    USE POWER ;"))
    assert run.main([str(lef), "--out", str(tmp_path / "run")]) == 1
    assert "no SIZE or no signal pin" in capsys.readouterr().err


def test_no_lef_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    assert run.main(["--out", str(tmp_path / "run")]) == 1
    assert "no LEF" in capsys.readouterr().err


@pytest.mark.parametrize("body, says", [
    ("sleep 5", "did not finish"),
    ("echo 'Segmentation fault'; exit 139", "no #stdCellPinCnt"),
])
def test_hung_or_crashed_openroad_fails(tmp_path, monkeypatch, capsys, body, says):
    tool = tmp_path / "bin" / "openroad"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    monkeypatch.setattr(run, "TIME_LIMIT_S", 0.5)
    assert run.main([str(CASES / "two_points.lef"), "--out", str(tmp_path / "run"), "--jobs", "1"]) == 1
    assert says in capsys.readouterr().err


def test_a_table_cell_without_a_lef_fails(tmp_path, monkeypatch, capsys):
    lef = tmp_path / "build" / "lef" / "XOR2_1.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text((CASES / "two_points.lef").read_text().replace("PA_TWO", "XOR2_1"))
    monkeypatch.setattr(run, "ROOT", tmp_path)
    assert run.main(["--out", str(tmp_path / "run"), "--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert "in the topology table, but in no LEF read" in error
    assert "FA_1" in error and "XOR2_1" not in error
