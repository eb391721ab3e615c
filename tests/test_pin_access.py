import re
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


# pins against the topology table, and inputs that cannot be read, all stopped before OpenROAD runs

XOR2 = (CASES / "xor2_pins.lef").read_text()


def without(text, pin):
    start = text.index(f"  PIN {pin}\n")
    end = text.index(f"  END {pin}\n") + len(f"  END {pin}\n")
    return text[:start] + text[end:]


def with_use(text, pin, use):
    start = text.index(f"  PIN {pin}\n")
    return text[:start] + re.sub(r"USE \w+ ;", f"USE {use} ;", text[start:], count=1)


@pytest.fixture
def runs(monkeypatch):
    """OpenROAD replaced by two access points per pin; the list holds every run asked for."""
    asked = []

    def two_points(*key):
        asked.append(key)
        return 2
    monkeypatch.setattr(run, "access_points", two_points)
    return asked


@pytest.fixture
def fresh_kit():
    run.core_site.cache_clear()
    run.track_pitches.cache_clear()
    yield
    run.core_site.cache_clear()
    run.track_pitches.cache_clear()


def test_lef_with_the_rows_ports_runs(tmp_path, capsys, runs):
    assert run.main([str(CASES / "xor2_pins.lef"), "--out", str(tmp_path)]) == 0
    assert "pin access: PASS, 12 pins in four orientations" in capsys.readouterr().out
    assert sorted({key[3] for key in runs}) == ["A", "B", "Y"]


@pytest.mark.parametrize("text, says", [
    (without(XOR2, "B"), "XOR2_1 has no pin B of its topology row"),
    (without(XOR2, "Y"), "XOR2_1 has no pin Y of its topology row"),
    (without(XOR2, "VSS"), "XOR2_1 has no pin VSS of its topology row"),
    (XOR2.replace("END LIBRARY", "").replace("END XOR2_1", "  PIN C\n    USE SIGNAL ;\n  END C\nEND XOR2_1"),
     "XOR2_1 has pin C, which its topology row lacks"),
    (with_use(XOR2, "VDD", "SIGNAL"), "XOR2_1 has VDD as USE SIGNAL, not POWER"),
    (with_use(with_use(XOR2, "VDD", "GROUND"), "VSS", "POWER"),
     "XOR2_1 has VDD as USE GROUND, not POWER, has VSS as USE POWER, not GROUND"),
    (with_use(XOR2, "A", "POWER"), "XOR2_1 has A as USE POWER, not SIGNAL"),
])
def test_pins_other_than_the_rows_ports_fail(tmp_path, capsys, runs, text, says):
    lef = tmp_path / "xor2.lef"
    lef.write_text(text)
    assert run.main([str(lef), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [f"pin access: {lef}: {says}"]
    assert "PASS" not in captured.out
    assert runs == []


@pytest.mark.parametrize("kit, says", [
    ("nokit", "nokit"),
    ("nokit/ihp-sg13g2", "sg13g2_stdcell.lef"),
])
def test_missing_kit_fails_with_one_line(tmp_path, monkeypatch, capsys, runs, fresh_kit, kit, says):
    (tmp_path / kit).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run.main([str(CASES / "xor2_pins.lef"), "--out", str(tmp_path / "run")]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and says in lines[0] and "ihp-sg13g2" in lines[0]
    assert runs == []


def test_unset_pdk_root_fails_with_one_line(tmp_path, monkeypatch, capsys, runs, fresh_kit):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run.main([str(CASES / "xor2_pins.lef"), "--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err.splitlines() == ["pin access: PDK_ROOT is not set"]


@pytest.mark.parametrize("name, content, says", [
    ("nosuch.lef", None, "no such file or directory"),
    ("folder.lef", "folder", "is a directory"),
    ("binary.lef", b"\xff\xfe\x00MACRO", "not a text LEF"),
])
def test_unreadable_lef_fails_with_one_line(tmp_path, capsys, runs, name, content, says):
    lef = tmp_path / name
    if content == "folder":
        lef.mkdir()
    elif content is not None:
        lef.write_bytes(content)
    assert run.main([str(lef), "--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"pin access: {lef}: {says}"]
    assert runs == []


# double-height cells: a row of their own site, fill cells on the kit's rows beside them

TALL = (CASES / "tall_two_points.lef").read_text()


def test_double_height_cell_has_its_pins_in_both_halves(tmp_path, capsys):
    assert run.main([str(CASES / "tall_two_points.lef"), "--out", str(tmp_path), "--jobs", "2"]) == 0
    out = capsys.readouterr().out
    assert "pin access: PASS, 8 pins in four orientations" in out
    assert "PA_TALL: least 2 access points" in out
    assert (tmp_path / "PA_TALL_MX_B" / "openroad.log").read_text().count("#stdCellPinCnt         = 1") == 1


def test_upper_half_pin_with_one_point_fails(tmp_path, capsys):
    lef = tmp_path / "tall_one.lef"
    lef.write_text(TALL.replace("        RECT 0.865 5.735 1.055 6.025 ;\n", ""))
    assert run.main([str(lef), "--out", str(tmp_path / "run"), "--jobs", "2"]) == 1
    err = capsys.readouterr().err
    for orientation in ("R0", "MY", "MX", "R180"):
        assert f"PA_TALL/B in {orientation} has 1 access points, fewer than 2" in err
    assert "PA_TALL/A" not in err


def rows_and_fills(text):
    rows = re.findall(r"^ROW (\w+) (\w+) (\d+) (\d+) (\w+) ", text, re.M)
    fills = re.findall(r"^- fill_(?:left|right)\d (\S+) \+ PLACED \( \d+ (\d+) \) (\w+) ;", text, re.M)
    cell = re.search(r"^- cell \S+ \+ PLACED \( (\d+) (\d+) \) (\w+) ;", text, re.M).groups()
    return rows, sorted(set(fills)), cell


@pytest.mark.parametrize("orientation, below, above, tall", [
    ("N", "N", "FS", "N"),
    ("FN", "FN", "S", "N"),
    ("FS", "N", "FS", "FS"),
    ("S", "FN", "S", "FS"),
])
def test_tall_cell_stands_on_its_row_with_the_kits_rails(orientation, below, above, tall):
    macro = run.read_lef(CASES / "tall_two_points.lef")["PA_TALL"]
    rows, fills, cell = rows_and_fills(run.placed_def("PA_TALL", macro, orientation, "A"))
    upright = {"N": "N", "FN": "N", "FS": "FS", "S": "FS"}
    assert rows == [("core0", "CoreSite", "0", "0", upright[below]), ("core1", "CoreSite", "0", "3780", upright[above]),
                    ("tall", "DoubleHeightSite", "0", "0", tall)]
    assert fills == [("sg13g2_fill_2", "0", below), ("sg13g2_fill_2", "3780", above)]
    assert cell == ("960", "0", orientation)


@pytest.mark.parametrize("orientation", ["N", "FN", "FS", "S"])
def test_single_height_cell_keeps_one_kit_row(orientation):
    macro = run.read_lef(CASES / "two_points.lef")["PA_TWO"]
    rows, fills, cell = rows_and_fills(run.placed_def("PA_TWO", macro, orientation, "A"))
    assert rows == [("core0", "CoreSite", "0", "0", "N" if orientation in ("N", "FN") else "FS")]
    assert fills == [("sg13g2_fill_2", "0", orientation)]
    assert cell == ("960", "0", orientation)


def test_tall_cell_off_its_row_fails_the_placement_check(tmp_path, monkeypatch, capsys):
    placed = run.placed_def

    def without_tall_row(*args):
        return "\n".join(line for line in placed(*args).splitlines() if not line.startswith("ROW tall"))
    monkeypatch.setattr(run, "placed_def", without_tall_row)
    assert run.main([str(CASES / "tall_two_points.lef"), "--out", str(tmp_path), "--jobs", "2"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert "OpenROAD's placement check failed (Placed in rows check failed (1).)" in lines[0]


def test_placement_failure_is_no_pass():
    log = ("[WARNING DPL-0004] Placed in rows check failed (1).\n cell\n"
           "placement check failed: DPL-0033\n")
    with pytest.raises(run.AccessError, match=r"placement check failed \(Placed in rows check failed"):
        run.judge(log)
    with pytest.raises(run.AccessError, match=r"no reason given"):
        run.judge("placement check failed: DPL-0033\n" + LOG)


def line_of(text, content):
    return text.splitlines().index(content) + 1


@pytest.mark.parametrize("old, new, at, says", [
    # the macro's height against its site's, just past in both orders
    ("SIZE 1.92 BY 7.56 ;", "SIZE 1.92 BY 7.57 ;", "  SIZE 1.92 BY 7.57 ;",
     "PA_TALL is 7.57 um tall, but its SITE DoubleHeightSite is 7.56 um"),
    ("SIZE 1.92 BY 7.56 ;", "SIZE 1.92 BY 7.55 ;", "  SIZE 1.92 BY 7.55 ;",
     "PA_TALL is 7.55 um tall, but its SITE DoubleHeightSite is 7.56 um"),
    ("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 BY 11.34 ;", "  SIZE 1.92 BY 7.56 ;",
     "PA_TALL is 7.56 um tall, but its SITE DoubleHeightSite is 11.34 um"),
    ("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 BY 3.78 ;", "  SIZE 1.92 BY 7.56 ;",
     "PA_TALL is 7.56 um tall, but its SITE DoubleHeightSite is 3.78 um"),
    # a site that does not stack the kit's rows, and a width off its pitch
    ("SIZE 0.48 BY 7.56 ;\nEND", "SIZE 0.48 BY 7.57 ;\nEND", "  SITE DoubleHeightSite ;",
     "SITE DoubleHeightSite is 0.48 by 7.57 um, not a stack of CoreSite rows of 0.48 by 3.78 um"),
    ("SIZE 0.48 BY 7.56 ;", "SIZE 0.96 BY 7.56 ;", "  SITE DoubleHeightSite ;",
     "SITE DoubleHeightSite is 0.96 by 7.56 um, not a stack of CoreSite rows of 0.48 by 3.78 um"),
    ("SIZE 1.92 BY 7.56 ;", "SIZE 1.91 BY 7.56 ;", "  SIZE 1.91 BY 7.56 ;",
     "PA_TALL is 1.91 um wide, not a whole number of DoubleHeightSite sites"),
    # a site the run cannot find
    ("  SITE DoubleHeightSite ;", "  SITE TripleHeightSite ;", "  SITE TripleHeightSite ;",
     "PA_TALL names SITE TripleHeightSite, which neither its LEF nor the kit defines"),
    ("  SITE DoubleHeightSite ;\n", "", "MACRO PA_TALL", "PA_TALL names no SITE"),
    ("  SITE DoubleHeightSite ;", "  SITE ;", "  SITE ;", "unparsed SITE statement"),
    # garbled SITE blocks
    ("END DoubleHeightSite\n", "", "MACRO PA_TALL", "SITE DoubleHeightSite has no END before MACRO"),
    ("END DoubleHeightSite", "END DoubleSite", "END DoubleSite", "SITE DoubleHeightSite ends with END DoubleSite"),
    ("  SIZE 0.48 BY 7.56 ;\n", "", "END DoubleHeightSite", "SITE DoubleHeightSite has no SIZE"),
    ("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 7.56 ;", "  SIZE 0.48 7.56 ;", "unparsed SIZE"),
    ("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 BY tall ;", "  SIZE 0.48 BY tall ;", "unparsed SIZE"),
    ("SIZE 0.48 BY 7.56 ;", "SIZE 0.48 BY 0 ;", "  SIZE 0.48 BY 0 ;", "SIZE 0.48 BY 0 is not positive"),
    ("  CLASS CORE ;\n  SYMMETRY Y ;", "  CLASS PAD ;\n  SYMMETRY Y ;", "END DoubleHeightSite",
     "SITE DoubleHeightSite is not CLASS CORE"),
    ("SITE DoubleHeightSite\n", "SITE DoubleHeightSite CoreSite\n", "SITE DoubleHeightSite CoreSite",
     "unparsed SITE statement"),
    ("END DoubleHeightSite\n", "END DoubleHeightSite\n\nSITE DoubleHeightSite\n  CLASS CORE ;\n"
     "  SIZE 0.48 BY 7.56 ;\nEND DoubleHeightSite\n", "SITE DoubleHeightSite",
     "SITE DoubleHeightSite is defined twice"),
    ("SITE DoubleHeightSite\n  CLASS", "SITE CoreSite\n  CLASS", "SITE CoreSite",
     "defines SITE CoreSite, which is the kit's own"),
    ("END PA_TALL\n", "", "MACRO PA_TALL", "MACRO PA_TALL has no END"),
])
def test_bad_site_fails_with_one_line(tmp_path, capsys, runs, old, new, at, says):
    assert old in TALL
    text = TALL.replace(old, new, 1)
    if says == "SITE DoubleHeightSite is defined twice":
        at_line = [number for number, line in enumerate(text.splitlines(), 1) if line == at][1]
    else:
        at_line = line_of(text, at)
    lef = tmp_path / "tall.lef"
    lef.write_text(text)
    assert run.main([str(lef), "--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"pin access: {lef}:{at_line}: {says}"]
    assert runs == []


def test_site_cut_off_at_the_end_fails(tmp_path, capsys, runs):
    lef = tmp_path / "cut.lef"
    lef.write_text(TALL[:TALL.index("END DoubleHeightSite")])
    assert run.main([str(lef), "--out", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"pin access: {lef}:{line_of(TALL, 'SITE DoubleHeightSite')}: SITE DoubleHeightSite has no END"]
    assert runs == []


def test_macro_left_open_before_the_next_fails(tmp_path, capsys, runs):
    lef = tmp_path / "two.lef"
    body = TALL.replace("END PA_TALL\n", "").replace("END LIBRARY\n", "")
    lef.write_text(body + TALL[TALL.index("MACRO PA_TALL"):].replace("PA_TALL", "PA_OTHER"))
    assert run.main([str(lef), "--out", str(tmp_path / "run")]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and err[0].endswith("MACRO PA_TALL has no END before MACRO PA_OTHER")
    assert runs == []
