import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from edder import topology

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def tree(tmp_path):
    """The Makefile with the sources a cell build names, a virtual environment stamp and a full build, all
    newer than their sources."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    for folder in ("cells", "rules", "edder"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / ".installed").write_text("")
    later = time.time() + 60
    cells = list(topology.load())
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl"), ("extracted", "spice")):
        (tmp_path / "build" / folder).mkdir(parents=True)
        for cell in cells:
            (tmp_path / "build" / folder / f"{cell}.{suffix}").write_text("")
    for stamp in (".cells", ".extracted"):
        (tmp_path / "build" / stamp).write_text("")
        os.utime(tmp_path / "build" / stamp, (later, later))
    return tmp_path


def dry_run(tree, target) -> str:
    environment = dict(os.environ, PDK="sky130A")
    return subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True,
                          env=environment).stdout


def test_a_full_build_is_up_to_date(tree):
    assert "edder cells" not in dry_run(tree, "cells")
    assert "signoff extract" not in dry_run(tree, "extract")


@pytest.mark.parametrize("gone", ["lef/XOR2_1.lef", "gds/FA_1.gds", "cdl/FAS10_1.cdl"])
def test_a_missing_view_brings_the_cells_back(tree, gone):
    (tree / "build" / gone).unlink()
    assert "-m edder cells" in dry_run(tree, "cells")


def test_a_missing_netlist_brings_the_extraction_back(tree):
    (tree / "build" / "extracted" / "FA_1.spice").unlink()
    out = dry_run(tree, "extract")
    assert "signoff extract" in out and "-m edder cells" not in out


def test_an_inherited_pdk_is_overridden(tree):
    (tree / "probe.mk").write_text("include Makefile\nprobe:\n\t@echo PDK=$$PDK\n")
    result = subprocess.run(["make", "-s", "-f", "probe.mk", "probe"], cwd=tree, capture_output=True, text=True,
                            env=dict(os.environ, PDK="sky130A"))
    assert result.stdout.strip() == "PDK=ihp-sg13g2"
