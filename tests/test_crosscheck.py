"""FAS10_1's energy, leakage and input capacitance in the typical Liberty against our own ngspice deck."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from edder import libfile
from edder.layers import kit_root

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).parent / "cases" / "crosscheck" / "fas10_typ.cir"
NETLIST = ROOT / "build" / "extracted" / "FAS10_1.spice"
LIBERTY = ROOT / "lib" / "edder_typ_1p20V_25C.lib"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix", re.I | re.M)

# the deck's point, arc and windows
VDD = 1.2
SLEW_NS, LOAD_PF, WINDOW_NS = 0.3294, 0.0648, 3.543
CELL, OUTPUT, PIN, WHEN = "FAS10_1", "SUM", "CI", "!A&!B"
LOW_STATE, HIGH_STATE = "!A&!B&!CI", "!A&!B&CI"
SIDE_STATES = ("00", "01", "11", "10")
SETTLED = 0.02

# Our deck and the Liberty differed by 0.6% and 0.1% in energy, 0.1% and 1.8% in capacitance and under
# 0.01% in leakage. The rise energy is what is left of the supply's energy after the load's CV2, a quarter
# of it at this point, so 1% in the supply's figure moves it by 4%. Energy has the widest limit for that reason.
TOLERANCE = {"rise_energy_pj": 0.10, "fall_energy_pj": 0.10,
             "rise_capacitance_pf": 0.05, "fall_capacitance_pf": 0.05,
             "low_leakage_pw": 0.02, "high_leakage_pw": 0.02}


class CrosscheckError(RuntimeError):
    pass


def extracted_netlist(path: Path = NETLIST) -> Path:
    if not path.is_file():
        pytest.fail(f"no extracted netlist at {path}: run make extract first")
    return path


def run_deck(folder: Path, deck: str, netlist: Path) -> str:
    """ngspice's log of deck, run on one thread in folder next to a copy of netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / "FAS10_1.spice")
    spiceinit = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "crosscheck.cir").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "crosscheck.cir"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise CrosscheckError(f"ngspice failed: {reason} (see {folder / 'ngspice.log'})")
    return log


def read_measures(log: str) -> dict[str, float]:
    """Every .meas of the deck from the log; a missing or unreadable one fails."""
    found = {}
    for name in re.findall(r"^\.meas\s+tran\s+(\w+)", DECK.read_text(), re.M):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise CrosscheckError(f"no .meas {name} in the log")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise CrosscheckError(f".meas {name} does not parse: {match.group(1)}") from None
        if not math.isfinite(found[name]):
            raise CrosscheckError(f".meas {name} is {found[name]}")
    return found


def figures(measures: dict[str, float]) -> dict[str, float]:
    """The Liberty's quantities from the deck's measures (pJ, pF, pW), and what the CI source delivers over
    the arc's two windows (pJ)."""
    m = measures

    # the arc must be the one measured
    if abs(m["sum_rise_end"] - VDD) > SETTLED * VDD or abs(m["sum_fall_end"]) > SETTLED * VDD:
        raise CrosscheckError(f"SUM ends its windows at {m['sum_rise_end']:.3f} V and {m['sum_fall_end']:.3f} V, "
                              f"not within {SETTLED:.0%} of the rails")
    if m["cout_peak"] > VDD / 2:
        raise CrosscheckError(f"COUT reaches {m['cout_peak']:.3f} V in the arc's windows")

    # leakage, every source counted
    low = -VDD * m["i_vdd_low"]
    high = -VDD * (m["i_vdd_high"] + m["i_ci_high"])

    # internal energy: VDD only, less leakage and the load's CV2 where SUM rises
    leak = (low + high) / 2 * WINDOW_NS * 1e-9
    supply_rise, supply_fall = -VDD * m["q_vdd_rise"], -VDD * m["q_vdd_fall"]
    rise = supply_rise - leak - LOAD_PF * 1e-12 * VDD ** 2
    fall = supply_fall - leak

    # input charge over swing, mean over the side states
    rise_caps = [abs(m[f"q_ci_rise_{state}"]) / VDD for state in SIDE_STATES]
    fall_caps = [abs(m[f"q_ci_fall_{state}"]) / VDD for state in SIDE_STATES]

    inputs = m["e_ci_rise"] + m["e_ci_fall"]
    return {"rise_energy_pj": rise * 1e12, "fall_energy_pj": fall * 1e12,
            "rise_capacitance_pf": sum(rise_caps) / len(rise_caps) * 1e12,
            "fall_capacitance_pf": sum(fall_caps) / len(fall_caps) * 1e12,
            "low_leakage_pw": low * 1e12, "high_leakage_pw": high * 1e12,
            "input_rise_pj": m["e_ci_rise"] * 1e12, "input_fall_pj": m["e_ci_fall"] * 1e12,
            "input_share": inputs / (inputs + supply_rise + supply_fall)}


def text(value) -> str:
    return str(value).strip('"')


def energy_arc(cell):
    found = [group for pin in cell.get_groups("pin") if text(pin.args[0]) == OUTPUT
             for group in pin.get_groups("internal_power")
             if text(group["related_pin"]) == PIN and text(group["when"]) == WHEN]
    if len(found) != 1:
        raise CrosscheckError(f"{len(found)} internal_power groups of {OUTPUT} for {PIN} when {WHEN}, not one")
    return found[0]


def fas10(library):
    found = [cell for cell in library.get_groups("cell") if text(cell.args[0]) == CELL]
    if len(found) != 1:
        raise CrosscheckError(f"{len(found)} cells {CELL}, not one")
    return found[0]


def grid_value(table) -> float:
    slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    s = [k for k, v in enumerate(slews) if abs(v - SLEW_NS) < 1e-6]
    l = [k for k, v in enumerate(loads) if abs(v - LOAD_PF) < 1e-6]
    if len(s) != 1 or len(l) != 1:
        raise CrosscheckError(f"{table.group_name} has no point at {SLEW_NS} ns and {LOAD_PF} pF")
    return float(table.get_array("values")[s[0]][l[0]])


def liberty_figures(path: Path) -> dict[str, float]:
    library = libfile.read(path)
    if text(library["leakage_power_unit"]) != "1pW" or list(library["capacitive_load_unit"]) != [1, "pf"]:
        raise CrosscheckError(f"{path.name} does not use pW and pF")
    cell = fas10(library)
    arc = energy_arc(cell)
    leakage = {text(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    pins = [pin for pin in cell.get_groups("pin") if text(pin.args[0]) == PIN]
    if len(pins) != 1 or LOW_STATE not in leakage or HIGH_STATE not in leakage:
        raise CrosscheckError(f"{CELL} in {path.name} lacks pin {PIN} or a leakage state")
    return {"rise_energy_pj": grid_value(arc.get_group("rise_power")),
            "fall_energy_pj": grid_value(arc.get_group("fall_power")),
            "rise_capacitance_pf": float(pins[0]["rise_capacitance"]),
            "fall_capacitance_pf": float(pins[0]["fall_capacitance"]),
            "low_leakage_pw": leakage[LOW_STATE], "high_leakage_pw": leakage[HIGH_STATE]}


def compare(liberty: Path, own: dict[str, float]) -> list[str]:
    """Each figure of the Liberty whose ratio to ours lies outside its tolerance."""
    return judge(liberty_figures(liberty), own)


def judge(theirs: dict[str, float], own: dict[str, float]) -> list[str]:
    problems = []
    for name, tolerance in TOLERANCE.items():
        ratio = own[name] / theirs[name] if theirs[name] > 0 else math.nan
        if not abs(ratio - 1) <= tolerance:
            problems.append(f"{name}: Liberty {theirs[name]:.6g}, deck {own[name]:.6g}, ratio {ratio:.3f}, "
                            f"limit {tolerance:.0%}")
    return problems


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("crosscheck"), DECK.read_text(), extracted_netlist())


@pytest.fixture(scope="module")
def own(log):
    return figures(read_measures(log))


def test_liberty_matches_own_deck(own):
    assert compare(LIBERTY, own) == []


def test_swapped_energy_tables_fail(tmp_path, own):
    library = libfile.read(LIBERTY)
    arc = energy_arc(fas10(library))
    rise, fall = arc.get_group("rise_power"), arc.get_group("fall_power")
    rise.group_name, fall.group_name = "fall_power", "rise_power"
    swapped = tmp_path / "swapped.lib"
    libfile.write(swapped, library)
    problems = compare(swapped, own)
    assert [p.split(":")[0] for p in problems] == ["rise_energy_pj", "fall_energy_pj"]


def test_limits_both_ways():
    theirs = liberty_figures(LIBERTY)
    for name, tolerance in TOLERANCE.items():
        for sign in (1, -1):
            inside = dict(theirs, **{name: theirs[name] * (1 + sign * (tolerance - 0.001))})
            outside = dict(theirs, **{name: theirs[name] * (1 + sign * (tolerance + 0.001))})
            assert judge(theirs, inside) == []
            assert [p.split(":")[0] for p in judge(theirs, outside)] == [name]


def test_liberty_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text(LIBERTY.read_text().replace(CELL, "FAS10_2"))
    with pytest.raises(CrosscheckError, match="0 cells FAS10_1"):
        liberty_figures(other)


def test_failed_run_fails(tmp_path):
    netlist = tmp_path / "FAS10_1.spice"
    netlist.write_text("* no cell\n")
    deck = DECK.read_text().replace(".include FAS10_1.spice", ".include missing.spice")
    assert deck != DECK.read_text()
    with pytest.raises(CrosscheckError, match="ngspice failed"):
        run_deck(tmp_path / "run", deck, netlist)


def test_missing_or_garbled_measure_fails(log):
    line = next(row for row in log.splitlines() if row.startswith("q_vdd_fall"))
    with pytest.raises(CrosscheckError, match="no .meas q_vdd_fall"):
        read_measures(log.replace(line, " .meas tran q_vdd_fall integ i(vdd) from=6n to=9.543n failed!"))
    with pytest.raises(CrosscheckError, match="q_vdd_fall does not parse"):
        read_measures(log.replace(line, re.sub(r"=\s*\S+", "= 1.5x-14", line, count=1)))


def test_output_that_does_not_switch_fails(log):
    measures = read_measures(log)
    assert figures(dict(measures, sum_rise_end=VDD * (1 - SETTLED) + 0.001))
    with pytest.raises(CrosscheckError, match="SUM ends"):
        figures(dict(measures, sum_rise_end=VDD * (1 - SETTLED) - 0.001))
    with pytest.raises(CrosscheckError, match="COUT reaches"):
        figures(dict(measures, cout_peak=VDD / 2 + 0.001))


def test_missing_netlist_names_make_extract(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make extract"):
        extracted_netlist(tmp_path / "FAS10_1.spice")
