"""One arc of the committed typical Liberty against a plain ngspice run written here, apart from the
characteriser: XOR2_1, A to Y with B low (positive unate), at the grid's middle point (0.3294 ns, 0.0648 pF),
a straight ramp from rail to rail and ngspice's own .meas. It runs on the netlist that `signoff extract`
writes (`make lib` writes it first); a missing netlist fails."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from edder import libfile
from edder.layers import kit_root

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "XOR2_1.spice"
LIBERTY = ROOT / "lib" / "edder_typ_1p20V_25C.lib"
SLEW, LOAD = 0.3294, 0.0648          # ns (20 to 80%), pF
# tight enough that a factor of 2, or rise and fall swapped, fails (the two differ by more than this)
TOLERANCE = 0.03

DECK = """* XOR2_1 A to Y with B low: one rising and one falling edge of A
.lib "{models}" mos_tt
.include "{netlist}"
.temp 25
vdd vdd 0 1.2
vss vss 0 0
vb b 0 0
va a 0 pwl(0 0 1n 0 {rise_end}n 1.2 6n 1.2 {fall_end}n 0 12n 0)
cy y 0 {load}p
xdut a b y vdd vss XOR2_1
.control
tran 1p 12n
meas tran rise_ps trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran fall_ps trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
print rise_ps fall_ps
.endc
.end
"""


def simulated(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist at {NETLIST}: run make lib first")
    ramp = SLEW / 0.6
    deck = DECK.format(models=kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib", netlist=NETLIST,
                       rise_end=f"{1 + ramp:.6f}", fall_end=f"{6 + ramp:.6f}", load=LOAD)
    (tmp_path / "arc.cir").write_text(deck)
    (tmp_path / ".spiceinit").write_text((kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
                                         + "\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "arc.cir"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = dict(re.findall(r"^(rise_ps|fall_ps)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    if done.returncode != 0 or set(found) != {"rise_ps", "fall_ps"}:
        pytest.fail(f"the plain ngspice run failed or measured nothing:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found["rise_ps"]) * 1e9, float(found["fall_ps"]) * 1e9


def tabled():
    cell = libfile.read(LIBERTY).get_group("cell", "XOR2_1")
    timing = [t for t in cell.get_group("pin", "Y").get_groups("timing")
              if str(t["related_pin"]).strip('"') == "A" and str(t["when"]).strip('"') == "!B"]
    assert len(timing) == 1
    rise = timing[0].get_group("cell_rise").get_array("values")[2][2]
    fall = timing[0].get_group("cell_fall").get_array("values")[2][2]
    return float(rise), float(fall)


def test_one_arc_against_a_plain_ngspice_run(tmp_path):
    rise, fall = simulated(tmp_path)
    table_rise, table_fall = tabled()
    print(f"XOR2_1 A->Y (B=0) at {SLEW} ns, {LOAD} pF: plain run rise {rise:.4f} ns, fall {fall:.4f} ns; "
          f"typical Liberty rise {table_rise:.4f} ns, fall {table_fall:.4f} ns")
    # the check could tell a swap: rise and fall differ by more than the tolerance
    assert abs(rise - fall) > TOLERANCE * max(rise, fall)
    assert table_rise == pytest.approx(rise, rel=TOLERANCE)
    assert table_fall == pytest.approx(fall, rel=TOLERANCE)
