import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import followpin_probe as probe  # noqa: E402

# two kit rows under each of two double-height rows, R0 then MX, with the rails a kit floorplan gives them
DUMP = (Path(__file__).parent / "cases" / "followpin_probe" / "two_sites.txt").read_text()


def probed(tmp_path, capsys, text):
    dump = tmp_path / "dump.txt"
    dump.write_text(text)
    code = probe.main(["--dump", str(dump)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err.splitlines(), dump


def test_rails_of_both_sites_agree(tmp_path, capsys):
    code, out, err, _ = probed(tmp_path, capsys, DUMP)
    assert code == 0 and err == []
    assert "    7.560  VSS   agrees        CoreSite: ROW_1 MX top VSS, ROW_2 R0 bottom VSS; DoubleHeightSite: " \
           "ROW_4 R0 top VSS, ROW_5 MX bottom VSS" in out
    assert "   11.340  VDD   agrees        CoreSite: ROW_2 R0 top VDD, ROW_3 MX bottom VDD; DoubleHeightSite: " \
           "ROW_5 MX middle VDD" in out
    assert "CoreSite: 4 of 4 rows keep every rail" in out
    assert "DoubleHeightSite: 2 of 2 rows keep every rail" in out
    assert out.endswith("followpin probe: PASS\n")


@pytest.mark.parametrize("old, new, says", [
    ("rail VSS -1000 7340", "rail VDD -1000 7340",
     "VDD followpin at y = 7.560 um, where ROW_1 (CoreSite MX) wants VSS at its top"),
    ("rail VDD -1000 3560", "rail VSS -1000 3560",
     "VSS followpin at y = 3.780 um, where ROW_4 (DoubleHeightSite R0) wants VDD at its middle"),
])
def test_followpin_on_the_other_net_fails(tmp_path, capsys, old, new, says):
    code, out, err, _ = probed(tmp_path, capsys, DUMP.replace(old, new))
    assert code == 1
    assert f"followpin probe: {says}" in err
    assert "clash" in out and out.endswith("followpin probe: FAIL\n")


def test_tall_rows_alone_show_the_clash(tmp_path, capsys):
    # as PDN draws them from double-height rows without the kit's rows: VDD on top of the R0 row
    text = "\n".join(line for line in DUMP.splitlines() if " CoreSite " not in line and "3560" not in line
                     and "11120" not in line).replace("rail VSS -1000 7340", "rail VDD -1000 7340")
    code, out, err, _ = probed(tmp_path, capsys, text + "\n")
    assert code == 1
    assert "followpin probe: VDD followpin at y = 7.560 um, where ROW_4 (DoubleHeightSite R0) wants VSS at its top" \
        in err
    assert "followpin probe: ROW_4 (DoubleHeightSite R0) has no VDD followpin along its middle at y = 3.780 um" in err
    assert "DoubleHeightSite: 0 of 2 rows keep every rail" in out


@pytest.mark.parametrize("old, new, says", [
    ("rail VDD -1000 11120 10600 11560\n", "",
     "ROW_2 (CoreSite R0) has no VDD followpin along its top at y = 11.340 um"),
    ("rail VDD -1000 11120 10600 11560", "rail VDD 0 11120 9590 11560",
     "ROW_5 (DoubleHeightSite MX) has no VDD followpin along its middle at y = 11.340 um"),
    ("rail VDD -1000 11120 10600 11560", "rail VDD -1000 11120 10600 11560\nrail VDD -1000 5450 10600 5890",
     "VDD followpin at y = 5.670 um meets no row's rail"),
])
def test_missing_short_or_stray_followpin_fails(tmp_path, capsys, old, new, says):
    code, _, err, _ = probed(tmp_path, capsys, DUMP.replace(old, new))
    assert code == 1
    assert f"followpin probe: {says}" in err


@pytest.mark.parametrize("old, new, says", [
    ("rail VSS -1000 14900 10600 15340", "rail VSS -1000 14900 10600",
     "12: unparsed line 'rail VSS -1000 14900 10600'"),
    ("row ROW_0 CoreSite R0 0 0 9600 3780", "row ROW_0 CoreSite R0 0 0 9600 high",
     "2: unparsed line 'row ROW_0 CoreSite R0 0 0 9600 high'"),
    ("row ROW_0 CoreSite R0", "row ROW_0 CoreSite R90", "2: row ROW_0 is R90, not R0, MY, MX or R180"),
    ("end\n", "", "the dump has no end line"),
    ("end\n", "end\nrail VSS 0 0 1 1\n", "14: a line after the end of the dump"),
    ("dbu 1000\n", "", "no database unit"),
    ("dbu 1000", "dbu 2000", "2000 database units to the micron, where the kit has 1000"),
])
def test_garbled_dump_fails_with_one_line(tmp_path, capsys, old, new, says):
    assert old in DUMP
    code, out, err, dump = probed(tmp_path, capsys, DUMP.replace(old, new, 1))
    assert code == 1 and "PASS" not in out
    assert len(err) == 1 and err[0].startswith(f"followpin probe: {dump}") and err[0].endswith(says)


@pytest.mark.parametrize("keep, says", [
    (lambda line: not line.startswith("row"), "no rows"),
    (lambda line: not line.startswith("rail"), "no Metal1 followpin"),
])
def test_dump_without_rows_or_followpins_fails(tmp_path, capsys, keep, says):
    code, _, err, dump = probed(tmp_path, capsys, "\n".join(filter(keep, DUMP.splitlines())) + "\n")
    assert code == 1 and err == [f"followpin probe: {dump}: {says}"]


@pytest.mark.parametrize("height, code", [(7560, 0), (7570, 1), (7550, 1)])
def test_row_height_must_stack_kit_rows(tmp_path, capsys, height, code):
    text = DUMP.replace("R0 0 0 9600 7560", f"R0 0 0 9600 {height}")
    result, _, err, _ = probed(tmp_path, capsys, text)
    assert result == code
    if code:
        assert err == [f"followpin probe: row ROW_4 of DoubleHeightSite is {height / 1000:g} um tall, not a whole "
                       "number of the kit's 3.78 um rows"]


def test_odb_is_read_through_openroad(tmp_path, monkeypatch, capsys):
    tool = tmp_path / "bin" / "openroad"
    tool.parent.mkdir()
    (tmp_path / "dump.txt").write_text(DUMP)
    tool.write_text(f"#!/bin/sh\necho '[INFO ODB-0227] LEF file read'\ncat {tmp_path / 'dump.txt'}\n")
    tool.chmod(0o755)
    odb = tmp_path / "floorplan.odb"
    odb.write_bytes(b"odb")
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    assert probe.main([str(odb)]) == 0
    assert capsys.readouterr().out.endswith("followpin probe: PASS\n")


@pytest.mark.parametrize("body, says", [
    (None, "openroad is not on PATH"),
    ("echo '[ERROR ODB-0001] cannot read'; exit 1", "OpenROAD exited 1 on"),
    ("echo dbu 1000", "the dump has no end line"),
])
def test_openroad_that_cannot_run_fails(tmp_path, monkeypatch, capsys, body, says):
    folder = tmp_path / "bin"
    folder.mkdir()
    if body:
        (folder / "openroad").write_text(f"#!/bin/sh\n{body}\n")
        (folder / "openroad").chmod(0o755)
    odb = tmp_path / "floorplan.odb"
    odb.write_bytes(b"odb")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin" if body else str(folder))
    assert probe.main([str(odb)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and says in err[0]


def test_missing_odb_fails(tmp_path, capsys):
    assert probe.main([str(tmp_path / "none.odb")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"followpin probe: {tmp_path / 'none.odb'}: no such file"]


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    probe.core_site.cache_clear()
    try:
        code, _, err, _ = probed(tmp_path, capsys, DUMP)
    finally:
        probe.core_site.cache_clear()
    assert code == 1 and err == ["followpin probe: PDK_ROOT is not set"]
