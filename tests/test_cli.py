import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv" / "bin" / "python3"


def edder(*args, **environment):
    return subprocess.run([sys.executable, "-m", "edder", *args], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **environment))


def one_line(result) -> str:
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.count("\n") == 1, result.stderr
    return result.stderr


def test_cells_without_the_kit_stop_with_one_line(tmp_path):
    out = tmp_path / "build"
    result = edder("cells", "XOR2_1", "--out", str(out), PDK_ROOT=str(tmp_path / "nokit"))
    assert one_line(result) == f"edder: PDK_ROOT={tmp_path / 'nokit'}: no ihp-sg13g2 kit there\n"
    assert not out.exists()


def test_lib_without_the_kit_stops_with_one_line(tmp_path):
    result = edder("lib", "XOR2_1", "--out", str(ROOT / "build"), PDK_ROOT=str(tmp_path / "nokit"))
    assert "no ihp-sg13g2 kit there" in one_line(result)


@pytest.mark.parametrize("command", ["cells", "lib", "verilog"])
def test_output_that_is_a_file_is_named(tmp_path, command):
    target = tmp_path / "afile"
    target.write_text("")
    result = edder(command, "XOR2_1", "--out", str(target))
    assert one_line(result) == f"edder: {target}: a file, not a folder to write into\n"


def test_output_under_a_file_is_named(tmp_path):
    (tmp_path / "afile").write_text("")
    result = edder("verilog", "XOR2_1", "--out", str(tmp_path / "afile" / "models"))
    assert one_line(result) == f"edder: {tmp_path / 'afile'}: a file, so {tmp_path / 'afile' / 'models'} cannot be made\n"


def test_verilog_writes_nothing_when_one_cell_is_missing_from_the_liberty(tmp_path):
    typical = (ROOT / "lib" / "edder_typ_1p20V_25C.lib").read_text()
    assert "cell (XOR2_1)" in typical
    lib = tmp_path / "partial.lib"
    lib.write_text(typical.replace("cell (XOR2_1)", "cell (XOR2_X)", 1))
    out = tmp_path / "models"
    result = edder("verilog", "XNOR2_1", "XOR2_1", "--lib", str(lib), "--out", str(out))
    assert "0 cells named XOR2_1" in one_line(result)
    assert not out.exists()


def readme_commands() -> list[str]:
    """The tree's own Python commands as the README writes them, in backquotes."""
    text = (ROOT / "README.md").read_text()
    return sorted(set(re.findall(r"`(\.venv/bin/python3 [^`]+)`", text)))


def plain_shell(tmp_path) -> dict:
    """A shell as a new user has it after make setup: no virtual environment on PATH, another kit's PDK."""
    path = os.pathsep.join(part for part in os.environ.get("PATH", "").split(os.pathsep)
                           if not part.startswith(str(ROOT / ".venv")))
    environment = {key: value for key, value in os.environ.items() if key not in ("VIRTUAL_ENV", "PYTHONPATH")}
    environment.update(PATH=path, PDK="sky130A", HOME=str(tmp_path))
    return environment


def test_readme_gives_its_python_commands_with_the_tree_interpreter():
    commands = readme_commands()
    assert ".venv/bin/python3 -m edder.rules" in commands
    assert any(command.startswith(".venv/bin/python3 -m edder cells") for command in commands)
    text = (ROOT / "README.md").read_text()
    bare = re.findall(r"`python3 (?:-m edder|scripts/|study/|pin_access/|benches/)[^`]*`", text)
    assert not bare, f"README commands without the tree's interpreter: {bare}"


def test_readme_command_runs_as_written_in_a_plain_shell(tmp_path):
    assert PYTHON.exists(), "make setup makes .venv, from which the tests run"
    result = subprocess.run(".venv/bin/python3 -m edder.rules", shell=True, cwd=ROOT, capture_output=True,
                            text=True, env=plain_shell(tmp_path))
    assert result.returncode == 0, result.stderr
    result = subprocess.run(f".venv/bin/python3 -m edder cells XOR2_1 --out {tmp_path / 'build'}", shell=True,
                            cwd=ROOT, capture_output=True, text=True, env=plain_shell(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "lef" / "XOR2_1.lef").is_file()


def test_lef_area_is_the_macros_and_not_its_sites(tmp_path):
    from edder.cli import lef_area
    path = tmp_path / "TALL.lef"
    site = "SITE DoubleHeightSite\n  CLASS CORE ;\n  SIZE 0.48 BY 7.56 ;\nEND DoubleHeightSite\n"
    macro = "MACRO TALL\n  CLASS CORE ;\n  SIZE 9.12 BY 7.56 ;\n  SITE DoubleHeightSite ;\nEND TALL\n"
    path.write_text(site + macro)
    assert lef_area(path) == pytest.approx(68.9472)
    path.write_text(macro)
    assert lef_area(path) == pytest.approx(68.9472)


@pytest.mark.parametrize("text", ["", "SITE S\n  SIZE 0.48 BY 7.56 ;\nEND S\nMACRO TALL\nEND TALL\n",
                                  "MACRO TALL\n  SIZE 9.12 BY wide ;\nEND TALL\n"])
def test_lef_area_without_a_macro_size_fails(tmp_path, text):
    from edder.cli import lef_area
    path = tmp_path / "TALL.lef"
    path.write_text(text)
    with pytest.raises(ValueError, match="no SIZE line that parses"):
        lef_area(path)
    with pytest.raises(ValueError, match="no LEF"):
        lef_area(tmp_path / "MISSING.lef")
