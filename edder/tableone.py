"""Table I of the paper on a full adder netlist: the steering node and both outputs in each of the eight rows."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .layers import kit_root

# the paper's Table I, in its own C B A order: the steering signal S = B xor C picks COUT and SUM
ROWS = [(c, b, a) for c in (0, 1) for b in (0, 1) for a in (0, 1)]


@dataclass
class Row:
    a: int
    b: int
    ci: int
    expected: dict[str, int]
    seen: dict[str, float | None]
    verdict: str          # right, wrong or missing


class TableOneError(RuntimeError):
    pass


def expected(a: int, b: int, ci: int, steering: str) -> dict[str, int]:
    s = b ^ ci
    return {steering: 1 - s, "SUM": (1 - a) if s else a, "COUT": a if s else ci}


def subckt_nodes(netlist: str, cell: str) -> set[str]:
    """Every node that an element of the cell's subcircuit touches, as written."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise TableOneError(f"no .SUBCKT {cell} in the netlist")
    lines = body.group(1).splitlines()
    nodes = set(lines[0].split())
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0][0].lower() in "mx":
            nodes.update(w for w in words[1:5] if "=" not in w)
        elif words[0][0].lower() in "rcd":
            nodes.update(words[1:3])
    return nodes


def as_subcircuit_devices(netlist: str) -> str:
    """The kit's MOS models are subcircuits in ngspice, so a CDL's M lines become X lines."""
    out = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and len(words) > 5 and words[5].startswith("sg13_"):
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def deck(netlist_path: Path, cell: str, steering: str, vdd: float, corner: str, temp: float, hold_ns: float,
         header: Path | None = None, present: bool = True) -> str:
    """The Table I deck; with header (signoff's, for a command bench) its models and temperature stand in for
    the kit's corner library and temp."""
    models = ([f'.include "{header}"'] if header else
              [f'.lib "{kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"}" mos_{corner}', f".temp {temp}"])
    lines = [f"* Table I rows on {cell}", *models,
             f'.include "{netlist_path}"',
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0"]
    for pin in ("A", "B", "CI"):
        points = []
        for index, (c, b, a) in enumerate(ROWS):
            level = {"A": a, "B": b, "CI": c}[pin] * vdd
            start = index * hold_ns
            points += [f"{start + 0.05:g}n {level}", f"{start + hold_ns:g}n {level}"]
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 {' '.join(points)})")
    lines += [f"xdut a b ci sum cout vdd vss {cell}",
              "csum sum 0 2f", "ccout cout 0 2f",
              ".control",
              f"tran 10p {len(ROWS) * hold_ns:g}n",
              # a steering node that the netlist lacks is not probed: SUM stands in its column
              f"wrdata rows.txt {f'v(xdut.{steering})' if present else 'v(sum)'} v(sum) v(cout)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_rows(path: Path, hold_ns: float) -> list[tuple[float, float, float]]:
    """The three probed levels at the end of each row's hold."""
    samples = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 6:
            raise TableOneError(f"{path.name} line {number} is not six columns: {line.strip()[:60]}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableOneError(f"{path.name} line {number} does not parse: {line.strip()[:60]}") from None
        samples.append((values[0], values[1], values[3], values[5]))
    rows = []
    for index in range(len(ROWS)):
        end = (index + 1) * hold_ns * 1e-9
        window = [s for s in samples if end - 0.1 * hold_ns * 1e-9 <= s[0] <= end + 1e-15]
        if not window:
            raise TableOneError(f"{path.name} stops before row {index + 1} settles")
        rows.append(window[-1][1:])
    return rows


def judge(levels: dict[str, float | None], want: dict[str, int], vdd: float) -> str:
    if any(value is None for value in levels.values()):
        return "missing"
    for name, value in levels.items():
        target = want[name] * vdd
        if abs(value - target) > 0.1 * vdd:
            return "wrong"
    return "right"


def run(netlist_path: Path, cell: str, steering: str, folder: Path, vdd: float = 1.2, corner: str = "tt",
        temp: float = 27, hold_ns: float = 5.0, header: Path | None = None) -> list[Row]:
    """Each row of Table I, with the levels seen; a steering node the netlist lacks is reported missing,
    apart from a wrong row, while SUM and COUT are still simulated and shown. With header (signoff's) the run
    takes its models and temperature, and ngspice its start-up file from signoff."""
    text = Path(netlist_path).read_text()
    present = steering in subckt_nodes(text, cell)
    results = []
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        spiceinit = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
        (folder / ".spiceinit").write_text(spiceinit)
    (folder / "cell.sp").write_text(as_subcircuit_devices(text))
    (folder / "rows.cir").write_text(deck(Path("cell.sp"), cell, steering, vdd, corner, temp, hold_ns, header,
                                          present))
    (folder / "rows.txt").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "rows.cir"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise TableOneError("ngspice did not finish the Table I run") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "rows.txt").exists():
        raise TableOneError(f"ngspice failed on the Table I deck (see {folder / 'ngspice.log'})")
    levels_by_row = read_rows(folder / "rows.txt", hold_ns)
    for index, (c, b, a) in enumerate(ROWS):
        want = expected(a, b, c, steering)
        node, total, carry = levels_by_row[index]
        seen = {steering: node if present else None, "SUM": total, "COUT": carry}
        results.append(Row(a, b, c, want, seen, judge(seen, want, vdd)))
    return results
