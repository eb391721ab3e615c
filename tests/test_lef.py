import dataclasses
import re

import pytest

from edder import rules, topology, views
from edder.cli import build_cells
from edder.layout import Rect

CELLS = ["XOR2_1", "XNOR2_1", "FA_1", "FAS10_1"]
LENGTH_UM = 0.13
# drawn length of a source or drain at the end of a diffusion run, gate edge to diffusion edge
END_UM = 0.34


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    assert build_cells(CELLS, out, jobs=2) == []
    return {name: (out / "lef" / f"{name}.lef").read_text() for name in CELLS}


def pins(text):
    """Each pin's statements ahead of its PORT, by pin name."""
    return {name: body.split("PORT")[0] for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S)}


def figure(statements, keyword):
    found = re.findall(rf"{keyword} ([\d.]+) LAYER Metal1 ;", statements)
    assert len(found) == 1, statements
    return float(found[0])


def widths(cell, net, role):
    return {d.name: d.width_nm / 1000 for d in cell.devices
            if (d.gate == net if role == "gate" else net in (d.drain, d.source))}


# hand sums: the named devices' W in um, times L for a gate and times END_UM for a source or drain
def test_gate_area_of_fa_a(built):
    gates = {"c_n_a1": 0.30, "c_n_a2": 0.30, "c_p_a1": 0.52, "c_p_a2": 0.52,
             "s_n_a1": 0.45, "s_n_a2": 0.30, "s_p_a1": 0.78, "s_p_a2": 0.52}
    cell = topology.build_all(rules.load_table(), None, ["FA_1"])["FA_1"]
    assert widths(cell, "A", "gate") == gates
    assert figure(pins(built["FA_1"])["A"], "ANTENNAGATEAREA") == round(LENGTH_UM * sum(gates.values()), 4) == 0.4797


@pytest.mark.parametrize("name, pin, drains", [
    ("FA_1", "COUT", {"o_n_co": 0.36, "o_p_co": 0.625}),
    ("FAS10_1", "B", {"xnor_n2": 0.30}),
])
def test_diffusion_area(built, name, pin, drains):
    cell = topology.build_all(rules.load_table(), None, [name])[name]
    assert widths(cell, pin, "diffusion") == drains
    assert figure(pins(built[name])[pin], "ANTENNADIFFAREA") == round(END_UM * sum(drains.values()), 4)


def test_every_pin_carries_its_antenna_figures(built):
    table = rules.load_table()
    for name, text in built.items():
        cell = topology.build_all(table, None, [name])[name]
        terminals = {net for d in cell.devices for net in (d.drain, d.source)}
        found = pins(text)
        for pin in cell.inputs:
            assert "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA" in found[pin], (name, pin)
            assert figure(found[pin], "ANTENNAGATEAREA") > 0
        for pin in cell.inputs + cell.outputs:
            assert ("ANTENNADIFFAREA" in found[pin]) == (pin in terminals), (name, pin)
        for pin in ("VDD", "VSS"):
            assert "ANTENNA" not in found[pin]
    # the S10T's inputs reach its transmission gates' sources
    assert all("ANTENNADIFFAREA" in pins(built["FAS10_1"])[pin] for pin in ("A", "B", "CI"))


@pytest.mark.parametrize("nm2, written", [(640049, "0.64"), (640050, "0.6401"), (102000, "0.102")])
def test_rounding(nm2, written):
    assert views._area(nm2) == written


def test_input_without_gate_fails(tmp_path, drawn_xor):
    # no row of the table can take a gate off an input, so B's gates are moved to A here
    cell, drawn, rail_half = drawn_xor
    moved = dataclasses.replace(cell, devices=[dataclasses.replace(d, gate="A" if d.gate == "B" else d.gate)
                                               for d in cell.devices])
    with pytest.raises(views.LefError, match="input B drives no gate"):
        views.write_lef(moved, drawn, tmp_path / "XOR2_1.lef", rail_half)
    assert not (tmp_path / "XOR2_1.lef").exists()


def without_metal(drawn, net):
    return dataclasses.replace(drawn, metal={k: v for k, v in drawn.metal.items() if k != net})


def with_layer(drawn, name, rects):
    return dataclasses.replace(drawn, layers={**drawn.layers, name: rects})


def test_garbled_layout_fails(tmp_path, drawn_xor):
    cell, drawn, rail_half = drawn_xor
    y_contacts = [c for c in drawn.layers["Cont"]
                  if any(r.x0 <= c.x0 and c.x1 <= r.x1 and r.y0 <= c.y0 and c.y1 <= r.y1 for r in drawn.metal["Y"])]
    assert y_contacts
    kept = [c for c in drawn.layers["Cont"] if c not in y_contacts]
    # a short: one of Y's diffusion contacts also under nx's Metal1
    shorted = dataclasses.replace(drawn, metal={**drawn.metal, "nx": drawn.metal["nx"] + [y_contacts[0]]})
    cases = [
        (with_layer(drawn, "Activ", []), "draws no source or drain"),
        (with_layer(drawn, "Cont", kept), "Y is on a source or drain in the netlist, but the layout draws none"),
        (without_metal(drawn, "Y"), "has no Metal1 on it"),
        (shorted, r"contacted by \['Y', 'nx'\]"),
    ]
    for garbled, says in cases:
        with pytest.raises(views.LefError, match=says):
            views.write_lef(cell, garbled, tmp_path / "XOR2_1.lef", rail_half)
    assert not (tmp_path / "XOR2_1.lef").exists()


def test_diffusion_on_a_gate_only_input_fails(tmp_path, drawn_xor):
    # a contacted diffusion under A's Metal1: XOR2_1's inputs drive gates only
    cell, drawn, rail_half = drawn_xor
    poly = drawn.layers["GatPoly"]
    x, y = next(((r.x0 + r.x1) // 2, (r.y0 + r.y1) // 2) for r in drawn.metal["A"]
                if all(Rect(r.x0 - 10, r.y0 - 10, r.x1 + 10, r.y1 + 10).gap(g) > 0 for g in poly))
    garbled = with_layer(with_layer(drawn, "Activ", drawn.layers["Activ"] + [Rect(x - 10, y - 10, x + 10, y + 10)]),
                         "Cont", drawn.layers["Cont"] + [Rect(x - 5, y - 5, x + 5, y + 5)])
    with pytest.raises(views.LefError, match="A is not on a source or drain in the netlist, but the layout draws some"):
        views.write_lef(cell, garbled, tmp_path / "XOR2_1.lef", rail_half)
