"""Markdown for reports/xor_study.md."""

import circuits

COMMAND = "python3 study/xor/run.py"
NOMINAL = "tt_25"

COLUMNS = (
    "candidate", "point", "wrong", "flipped", "Y 1 (V)", "Y 0 (V)",
    "restore 1 (V)", "restore 0 (V)", "stage Vth (V)", "margin (V)", "swing_frac", "T",
)
PIN_COLUMNS = ("pin 1 (V)", "pin 0 (V)")

STRUCTURE = {
    "xor_static": "NOR2 into AOI21",
    "xnor_static": "NAND2 into OAI21",
    "xor_4t": "4T XNOR core, one inverter",
    "xnor_4t": "4T XNOR core, two inverters",
    "xnor_3t": "3T XOR core, one inverter",
    "xor_3t": "3T XOR core, two inverters",
}


def run_stamp():
    """The commit this run was made at, as a sentence for a report's opening paragraph."""
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parents[2]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "The commit of this run is not known (no git checkout)."
    return f"The run was made at commit {commit}{' with uncommitted changes' if dirty else ''}."


def volts(value):
    value = round(value, 3)
    return f"{value + 0.0:.3f}"


def signed(value):
    value = round(value, 3)
    return f"{value + 0.0:+.3f}"


def points():
    return {point.name: point for point in circuits.POINTS}


def vector_text(vector):
    return "".join(map(str, vector))


def failing(results, name, drive):
    return [
        point for point in circuits.POINTS
        if results[name, point.name, drive].wrong or results[name, point.name, drive].margin <= 0
    ]


def holds(results, name):
    return not any(failing(results, name, drive) for drive in circuits.DRIVES)


def listing(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def table(results, drive, pins=None):
    columns = COLUMNS + (PIN_COLUMNS if pins else ())
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for candidate in circuits.CANDIDATES:
        for point in circuits.POINTS:
            key = candidate.name, point.name, drive
            result = results[key]
            cells = [
                candidate.name, point.label, result.wrong, result.flipped,
                volts(result.output_one), volts(result.output_zero),
                volts(result.restore_one), volts(result.restore_zero),
                volts(result.threshold), signed(result.margin), volts(result.swing_frac),
                candidate.transistors,
            ]
            if pins:
                cells += [volts(level) for level in pins[key]]
            lines.append("| " + " | ".join(str(cell) for cell in cells) + " |")
    return "\n".join(lines)


def candidate_table():
    lines = [
        "| candidate | function | structure | T | restore node | stage fed by it | stage states (AB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for candidate in circuits.CANDIDATES:
        states = ", ".join(vector_text(state) for state in candidate.stage_states if state) or "none"
        lines.append(
            f"| {candidate.name} | {candidate.function.__name__.upper()} | {STRUCTURE[candidate.name]} "
            f"| {candidate.transistors} | {candidate.restore} | {candidate.stage_name} | {states} |"
        )
    return "\n".join(lines)


def point_table():
    lines = ["| point | model section | temperature | VDD |", "|---|---|---|---|"]
    for point in circuits.POINTS:
        lines.append(f"| {point.name} | mos_{point.corner} | {point.temperature:g} C | {point.vdd:.2f} V |")
    return "\n".join(lines)


def static_findings(results):
    names = [candidate.name for candidate in circuits.CANDIDATES if holds(results, candidate.name)]
    if not names:
        return "No candidate holds every point with both drives."
    rows = [results[name, point.name, drive] for name in names for point in circuits.POINTS
            for drive in circuits.DRIVES]
    return (
        f"{listing(names)} hold every point with both drives. No vector settles outside 10 % of its rail, "
        f"swing_frac is at least {min(row.swing_frac for row in rows):.3f}, and the restore margin is at least "
        f"{min(row.margin for row in rows):.3f} V."
    )


def transition(walk, index):
    if index == 0:
        return f"the first vector ({vector_text(walk[0])}, from the operating point)"
    return f"the {vector_text(walk[index])} vector entered from {vector_text(walk[index - 1])}"


def loser_findings(results, walk):
    by_point = points()
    paragraphs = []
    for candidate in circuits.CANDIDATES:
        if holds(results, candidate.name):
            continue
        name, node = candidate.name, candidate.restore
        nominal = results[name, NOMINAL, "ideal"]
        vdd = by_point[NOMINAL].vdd
        degraded = []
        if vdd - nominal.restore_one > 0.1 * vdd:
            degraded.append(f"reaches only {volts(nominal.restore_one)} V for a 1")
        if nominal.restore_zero > 0.1 * vdd:
            degraded.append(f"falls only to {volts(nominal.restore_zero)} V for a 0")
        text = [
            f"{name} loses a threshold at {node}, which {' and '.join(degraded) or 'stays near its rails'} "
            f"at {by_point[NOMINAL].label}, against the {candidate.stage_name} threshold of "
            f"{volts(nominal.threshold)} V."
        ]

        ideal = failing(results, name, "ideal")
        driven = failing(results, name, "inv_1")
        where = "every point" if len(ideal) == len(circuits.POINTS) else listing(point.label for point in ideal)
        if ideal == driven:
            text.append(f"It fails at {where} with both drives.")
        else:
            text.append(
                f"It fails at {where} with the ideal drive and at "
                f"{listing(point.label for point in driven) or 'no point'} with the inv_1 drive."
            )

        rows = [(point, results[name, point.name, "ideal"]) for point in ideal]
        slow = [(point, row) for point, row in rows if row.margin > 0]
        negative = [(point, row) for point, row in rows if row.margin <= 0]
        if slow:
            where = (
                "each of these points" if len(slow) == len(rows)
                else listing(point.label for point, _ in slow)
            )
            text.append(
                f"At {where} the margin is still positive "
                f"({listing(signed(row.margin) for _, row in slow)} V), but Y had not reached its rail at the end "
                f"of the vector and was still moving by up to {max(row.output_drift for _, row in slow):.3f} V over "
                f"the last 125 ps."
            )
        if len(negative) == len(circuits.POINTS):
            text.append(
                f"The margin is negative at every point, down to {signed(min(row.margin for _, row in negative))} V."
            )
        elif negative:
            text.append(
                f"At {listing(point.label for point, _ in negative)} the margin is negative "
                f"({listing(signed(row.margin) for _, row in negative)} V)."
            )

        peak = max(
            ((results[name, point.name, "ideal"].restore_peak, point) for point in circuits.POINTS),
            key=lambda item: item[0][0] - item[1].vdd,
        )
        floor = min(
            ((results[name, point.name, "ideal"].restore_floor, point) for point in circuits.POINTS),
            key=lambda item: item[0][0],
        )
        if peak[0][0] - peak[1].vdd > 0.02:
            text.append(
                f"{node} settles {peak[0][0] - peak[1].vdd:.3f} V above VDD at {peak[1].label} in "
                f"{transition(walk, peak[0][1])}. There no device drives it, and coupling from the rising "
                f"inputs has lifted it."
            )
        if floor[0][0] < -0.02:
            text.append(
                f"{node} settles at {volts(floor[0][0])} V at {floor[1].label} in "
                f"{transition(walk, floor[0][1])}, held there by charge and leakage after coupling from the "
                f"falling inputs."
            )
        paragraphs.append(" ".join(text))
    return paragraphs


def drive_findings(results, pins):
    steady, sagging = [], {}
    for candidate in circuits.CANDIDATES:
        sag, point = max(
            ((point.vdd - pins[candidate.name, point.name, "inv_1"][0], point) for point in circuits.POINTS),
            key=lambda item: item[0],
        )
        if sag > 0.01:
            ideal = results[candidate.name, NOMINAL, "ideal"].restore_one
            driven = results[candidate.name, NOMINAL, "inv_1"].restore_one
            key = (round(sag, 3), point.name, volts(ideal), volts(driven), candidate.restore)
            sagging.setdefault(key, []).append(candidate.name)
        else:
            steady.append(candidate)

    text = []
    if steady:
        shift = max(
            abs(getattr(results[candidate.name, point.name, "ideal"], field)
                - getattr(results[candidate.name, point.name, "inv_1"], field))
            for candidate in steady for point in circuits.POINTS
            for field in ("output_one", "output_zero", "restore_one", "restore_zero")
        )
        text.append(
            f"With the inv_1 drive, {listing(candidate.name for candidate in steady)} load the driver only "
            f"while switching. The driver settles to its rails and their worst levels move by at most "
            f"{shift:.3f} V from the ideal drive."
        )
    for (sag, point, ideal, driven, node), names in sagging.items():
        text.append(
            f"{listing(names)} draw DC current from the A pin at A=1, B=0, which holds the inv_1 output "
            f"{sag * 1000:.0f} mV below VDD at {points()[point].label}. At {points()[NOMINAL].label} the ratioed "
            f"1 at {node} drops from {ideal} V to {driven} V."
        )
    return " ".join(text)


def render(walk, results, pins):
    walk_text = " ".join(vector_text(vector) for vector in walk)
    sections = [
        "# XOR2_1 and XNOR2_1 topology study",
        "We want the smallest XOR2 and XNOR2 that give full swing at every corner, and we settle the topology "
        "on the schematic before any layout. Six candidates are simulated at five PVT points with two input "
        f"drives. Every figure in this report comes from one run of `{COMMAND}` (ngspice 45 with the PSP models "
        f"of the kit's cornerMOSlv.lib), which also writes this file. {run_stamp()}",
        "## Candidates",
        candidate_table(),
        "Every length is 0.13 um. The static candidates are a NOR2 or NAND2 feeding a complex gate, so every "
        "node is driven to a rail. The 4T core (\"Two New Low Power High Performance Full Adders with Minimum "
        "Gates\", Section IV.A) has NMOS pass devices, gate A passing B and gate B passing A to x, and two series "
        "PMOS from VDD with gates A and B. Node x is XNOR(A,B), and at A=B=1 the NMOS pass devices carry the 1, "
        "so it stops about a threshold below VDD. The table in that section places the degraded level at "
        "CB=00, but with this wiring 00 pulls x up through the PMOS pair to VDD.",
        "The 3T core follows Section IV.B of the same paper. The PMOS with its gate on A passes B to x, the "
        "PMOS with its gate on B passes A to x, and the NMOS has its gate on A, its drain on x and its source "
        "on VSS. The paper states that at A=1, B=0 the output comes from ratio logic and a high current flows "
        "from input A to ground. This wiring does that, because the B-gated PMOS passes A=1 while the "
        "A-gated NMOS pulls x to VSS. With the NMOS source on B instead, that state would connect A to B and "
        "not to ground, and at A=B=1 x would get a degraded 1 where XOR needs a 0. x is XOR(A,B), ratioed at "
        "A=1, B=0 and a PMOS threshold above ground at A=B=0.",
        "Source and drain areas are left at zero on the instance lines, so the kit's sg13_lv_nmos and "
        "sg13_lv_pmos subcircuits apply their own pre-layout estimates.",
        "## Testbench",
        f"The inputs step through the walk {walk_text}, which covers all 12 ordered pairs of distinct input "
        "vectors exactly once. Each vector lasts 2.5 ns and every input edge is a 125 ps linear ramp. The "
        "output Y carries 20 fF. The transient uses a 10 ps maximum step and saves only Y, the restore node "
        "and, with the inv_1 drive, the pins A and B.",
        point_table(),
        "With the ideal drive the PWL sources sit on A and B. With the inv_1 drive each pin is the output of a "
        "kit sg13g2_inv_1 instance from the kit's standard-cell SPICE netlist, fed by a PWL source of the "
        "opposite sense with the same 125 ps edges. The pin columns give the worst level at A or B in that "
        "case.",
        "The settled value of a node in a vector is its worst sample over the last 5 % (125 ps) of the vector, "
        "the least where the function says 1 and the greatest where it says 0. All 13 vectors are counted, the "
        "first one starting from the operating point. A vector is wrong when Y settles more than 10 % of VDD "
        "from the correct rail, and flipped (a subset) when it is on the wrong side of VDD/2. Worst 1 and "
        "worst 0 are classified by the function of the node, not by the level seen, so a node stuck at the "
        "wrong rail shows up as a worst 1 near 0 V.",
        "The stage threshold is the point where output equals input in a DC sweep (0.5 mV steps) of the stage "
        "the restore node feeds, simulated alone at the same point. The AOI21 is swept with AB at 00, 01 and "
        "10, and the OAI21 with AB at 01, 10 and 11, the states in which they invert the restore node. The "
        "margin is min(worst 1 - Vth, Vth - worst 0) at the restore node, and for the complex gates the table "
        "gives the state with the smallest margin. swing_frac is (worst 1 - worst 0) / VDD at Y.",
        "## Results with the ideal drive",
        f"Made by `{COMMAND}` from the runs build/study/xor/<candidate>_<point>_ideal and "
        "build/study/xor/threshold_<point>. T is the transistor count.",
        table(results, "ideal"),
        "## Results with the inv_1 drive",
        f"Made by `{COMMAND}` from the runs build/study/xor/<candidate>_<point>_inv_1 and "
        "build/study/xor/threshold_<point>.",
        table(results, "inv_1", pins),
        "## Findings",
        static_findings(results),
        *loser_findings(results, walk),
        drive_findings(results, pins),
        "This study covers logic levels only. Delay, power, leakage and the layout area are not measured here, "
        "and the transistor count is the only size figure.",
        "## Reproduction",
        f"`{COMMAND}` writes one deck per run under build/study/xor/ (a folder per candidate, point and drive, "
        "plus threshold_<point> for the DC sweeps), runs ngspice in each with the kit's .spiceinit, PDK set to "
        "ihp-sg13g2 and one thread, at most three runs at once, and then writes this report. It needs "
        "PDK_ROOT in the environment. The measurement code has its tests in study/xor/test_measure.py "
        "(`python3 -m pytest study/xor`).",
    ]
    return "\n\n".join(sections) + "\n"


def summary(results):
    return f"Ideal drive\n\n{table(results, 'ideal')}\n"
