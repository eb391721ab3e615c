import os

import pytest

from edder import layout, record, rules, topology


@pytest.fixture
def ngspice_stub(tmp_path, monkeypatch):
    """Puts an ngspice first on PATH that runs the given shell lines in place of a simulation."""
    def put(script: str = "exit 1\n"):
        tools = tmp_path / "bin"
        tools.mkdir(exist_ok=True)
        (tools / "ngspice").write_text("#!/bin/sh\n" + script)
        (tools / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return put


@pytest.fixture(scope="session")
def drawn_xor():
    """XOR2_1 as the generator draws it from its recorded routing: the cell, its drawing and the rail's half
    width."""
    table = rules.load_table()
    cell = topology.build_all(table, None, ["XOR2_1"])["XOR2_1"]
    template = layout.template(table)
    drawn, _ = layout.generate(cell, template, record.load(None, set(topology.load()))["XOR2_1"])
    return cell, drawn, template.rail_half_nm
