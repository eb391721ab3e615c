"""Markdown for reports/fa_study.md."""

import itertools

import fa_circuits as circuits
from report import run_stamp, signed, vector_text, volts

COMMAND = "python3 study/fa/run.py"
COLD = "ss_m40"

OUTPUT_COLUMNS = (
    "candidate", "point", "wrong", "flipped", "out 1 (V)", "out 0 (V)", "swing_frac",
    "least margin (V)", "at node", "T",
)
PIN_COLUMNS = ("pin 1 (V)", "pin 0 (V)")
NODE_COLUMNS = ("candidate", "point", "node", "worst 1 (V)", "worst 0 (V)", "stage", "stage Vth (V)", "margin (V)")

GROUP_NAMES = {
    "core": "steering core",
    "semi": "semi-inverter",
    "restorer": "restorer",
    "muxes": "muxes",
    "buffers": "buffers",
    "carry": "carry-bar stage",
    "sum": "sum-bar stage",
    "outputs": "output inverters",
}


def points():
    return {point.name: point for point in circuits.POINTS}


def node_name(probe):
    return probe[2:-1] if probe.startswith("v(") else probe


def listing(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def failing(results, name, drive):
    """Points among those run where a vector is wrong or a margin is not positive."""
    return [
        point for point in circuits.POINTS
        if (name, point.name, drive) in results
        and (results[name, point.name, drive].wrong or results[name, point.name, drive].least.margin <= 0)
    ]


def failures(results, name):
    found = {point.name for drive in circuits.DRIVES for point in failing(results, name, drive)}
    return [point.label for point in circuits.POINTS if point.name in found]


def complete(results, name):
    return all((name, point.name, drive) in results for point in circuits.POINTS for drive in circuits.DRIVES)


def holds(results, name):
    return complete(results, name) and not failures(results, name)


def cold_margin(results, name):
    return min(results[name, COLD, drive].least.margin for drive in circuits.DRIVES)


def comparison(found, name):
    """Total wrong vectors, failed points and least ss -40 C margin over every run of a cell, and its nominal."""
    if not complete(found.results, name) or name not in found.nominals:
        raise ValueError(f"{name} lacks runs for the comparison")
    wrong = sum(found.results[name, point.name, drive].wrong for point in circuits.POINTS for drive in circuits.DRIVES)
    return wrong, failures(found.results, name), cold_margin(found.results, name), found.nominals[name]


def widened(candidate, reference):
    """Devices wider than their counterparts in the reference, as (device, reference width)."""
    return [
        (device, match.width) for device, match in circuits.counterparts(candidate, reference)
        if device.width > match.width
    ]


def candidates_of(results):
    names = []
    for name, _, _ in results:
        if name not in names:
            names.append(name)
    return names


# tables

def output_table(results, drive, transistors, pins=None):
    columns = OUTPUT_COLUMNS + (PIN_COLUMNS if pins else ())
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for name in candidates_of(results):
        for point in circuits.POINTS:
            key = name, point.name, drive
            result = results[key]
            cells = [
                name, point.label, result.wrong, result.flipped, volts(result.output_one),
                volts(result.output_zero), volts(result.swing_frac), signed(result.least.margin),
                node_name(result.least.node), transistors[name],
            ]
            if pins:
                cells += [volts(level) for level in pins[key]]
            lines.append("| " + " | ".join(str(cell) for cell in cells) + " |")
    return "\n".join(lines)


def node_table(results, drive):
    lines = ["| " + " | ".join(NODE_COLUMNS) + " |", "|" + "---|" * len(NODE_COLUMNS)]
    for name in candidates_of(results):
        for point in circuits.POINTS:
            for node in results[name, point.name, drive].nodes:
                cells = [
                    name, point.label, node_name(node.node), volts(node.one), volts(node.zero), node.stage,
                    volts(node.threshold), signed(node.margin),
                ]
                lines.append("| " + " | ".join(str(cell) for cell in cells) + " |")
    return "\n".join(lines)


def logic_table():
    lines = [
        "| A | B | CI | S = B xor CI | x = B xnor CI | SUM = S ? not A : A | COUT = S ? A : CI |",
        "|---|---|---|---|---|---|---|",
    ]
    for a, b, ci in sorted(itertools.product((0, 1), repeat=3), key=lambda row: row[::-1]):
        total, carry = circuits.table_one(a, b, ci)
        lines.append(f"| {a} | {b} | {ci} | {b ^ ci} | {1 - (b ^ ci)} | {total} | {carry} |")
    return "\n".join(lines)


def candidate_table():
    lines = [
        "| candidate | structure | T | T before buffers | restore nodes (stage fed) |",
        "|---|---|---|---|---|",
    ]
    for candidate in circuits.CANDIDATES:
        nodes = ", ".join(
            f"{restore.node} ({', '.join(stage.name for stage in restore.stages)})" for restore in candidate.restores
        )
        lines.append(
            f"| {candidate.name} | {candidate.structure} | {candidate.transistors} "
            f"| {circuits.CORE_TRANSISTORS[candidate.name]} | {nodes} |"
        )
    return "\n".join(lines)


def widths(devices, kind):
    return ", ".join(f"{width:g}" for width in sorted({device.width for device in devices if device.kind == kind}))


def width_table(candidates):
    lines = ["| candidate | group | NMOS | PMOS | NMOS W (um) | PMOS W (um) |", "|---|---|---|---|---|---|"]
    for candidate in candidates:
        groups = {}
        for device in candidate.devices:
            groups.setdefault(device.group, []).append(device)
        for group, devices in groups.items():
            count = {kind: sum(device.kind == kind for device in devices) for kind in "np"}
            lines.append(
                f"| {candidate.name} | {GROUP_NAMES[group]} | {count['n']} | {count['p']} "
                f"| {widths(devices, 'n')} | {widths(devices, 'p')} |"
            )
    return "\n".join(lines)


def point_table():
    lines = ["| point | model section | temperature | VDD |", "|---|---|---|---|"]
    for point in circuits.POINTS:
        lines.append(f"| {point.name} | mos_{point.corner} | {point.temperature:g} C | {point.vdd:.2f} V |")
    return "\n".join(lines)


def nominal_table(nominals, walk):
    lines = [
        "| candidate | VDD energy (fJ) | input energy (fJ) | power (uW) | worst delay (ps) | at | PDP (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, nominal in nominals.items():
        if nominal.failure:
            delay, where, pdp = "none", nominal.failure.replace("v(", "").replace(")", ""), "none"
        else:
            delay = f"{nominal.delay * 1e12:.0f}"
            where = f"{nominal.output.upper()} in {transition(walk, nominal.vector)}"
            pdp = f"{nominal.pdp * 1e15:.2f}"
        lines.append(
            f"| {name} | {nominal.supply * 1e15:.0f} | {nominal.inputs * 1e15:.0f} | {nominal.power * 1e6:.2f} "
            f"| {delay} | {where} | {pdp} |"
        )
    return "\n".join(lines)


def transition(walk, index):
    return f"{vector_text(walk[index])} from {vector_text(walk[index - 1])}"


def sizing_table(variants, sizing, chosen):
    groups = list(next(iter(variants.values()))[1])
    lines = [
        "| sizing point | " + " | ".join(GROUP_NAMES[group] for group in groups)
        + " | power (uW) | worst delay (ps) | PDP (fJ) | least ss -40 C margin (V) | every point |",
        "|" + "---|" * (len(groups) + 6),
    ]
    for name, (_, multipliers) in variants.items():
        nominal = sizing.nominals[name]
        failed = failures(sizing.results, name)
        if failed:
            status = f"fails at {listing(failed)}"
        else:
            status = "holds" if complete(sizing.results, name) else "not checked"
        label = name.rsplit("_", 1)[1]
        if name == chosen:
            label = f"**{label}**"
        delay = "none" if nominal.failure else f"{nominal.delay * 1e12:.0f}"
        pdp = "none" if nominal.failure else f"{nominal.pdp * 1e15:.2f}"
        lines.append(
            f"| {label} | " + " | ".join(f"{multipliers[group]:g}" for group in groups)
            + f" | {nominal.power * 1e6:.2f} | {delay} | {pdp} | {signed(cold_margin(sizing.results, name))} "
            f"| {status} |"
        )
    return "\n".join(lines)


def drawn_table(main, sizing):
    lines = [
        "| cell | runs | wrong vectors | points failed | least ss -40 C margin (V) | power (uW) "
        "| worst delay (ps) | PDP (fJ) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    cells = (
        ("s20", sizing, circuits.DRAWN_REFERENCE, "sizing/"),
        (circuits.DRAWN.name, main, circuits.DRAWN.name, ""),
    )
    for label, found, name, folder in cells:
        wrong, failed, margin, nominal = comparison(found, name)
        delay = "none" if nominal.failure else f"{nominal.delay * 1e12:.0f}"
        pdp = "none" if nominal.failure else f"{nominal.pdp * 1e15:.2f}"
        lines.append(
            f"| {label} | build/study/fa/{folder}{name}_<point>_<drive> | {wrong} | {len(failed)} "
            f"| {signed(margin)} | {nominal.power * 1e6:.2f} | {delay} | {pdp} |"
        )
    return "\n".join(lines)


# findings

def holder_findings(results):
    names = [name for name in candidates_of(results) if holds(results, name)]
    if not names:
        return "No candidate holds every point with both drives."
    rows = [results[name, point.name, drive] for name in names for point in circuits.POINTS
            for drive in circuits.DRIVES]
    return (
        f"{listing(names)} hold every point with both drives. No vector settles outside 10 % of its rail, "
        f"swing_frac is at least {min(row.swing_frac for row in rows):.3f}, and the least restore margin is "
        f"{min(row.least.margin for row in rows):.3f} V."
    )


def wrong_rows(result, walk):
    return sorted({vector_text(walk[index]) for index in result.wrong_vectors})


def entries_from_low_x(walk):
    """Vectors that enter B=CI=1 from a vector in which B and CI differ, so x was 0."""
    return {
        index for index in range(1, len(walk))
        if walk[index][1] == walk[index][2] == 1 and walk[index - 1][1] != walk[index - 1][2]
    }


def paper_findings(main, walk):
    results, observed = main.results, main.observed
    name = "s10t_paper"
    by_point = points()
    nominal = results[name, circuits.NOMINAL, "ideal"]
    cold = results[name, COLD, "ideal"]
    sum_node = {node_name(node.node): node for node in nominal.nodes}["sm"]
    everywhere = all(failing(results, name, drive) == list(circuits.POINTS) for drive in circuits.DRIVES)
    counts = listing(f"{results[name, point.name, 'ideal'].wrong} at {point.label}" for point in circuits.POINTS)
    from_full = [index for index in nominal.wrong_vectors if walk[index - 1][1] == walk[index - 1][2] == 0]
    table_order = listing(row[::-1] for row in sorted(wrong_rows(nominal, walk), key=lambda row: row[::-1]))
    text = [
        f"s10t_paper loses a threshold at both mux outputs and fails "
        f"{'at every point with both drives' if everywhere else 'at some points'}. The ideal drive gives "
        f"{counts.replace(' at ', ' wrong vectors at ', 1)}.",
        f"At {by_point[circuits.NOMINAL].label} the wrong vectors are in the rows "
        f"{listing(wrong_rows(nominal, walk))} (ABC), which are {table_order} in the C B A order of Table I. "
        f"At B=CI=1 only the pass NMOS drive x, which reaches "
        f"{volts(observed[name, circuits.NOMINAL, 'ideal']['x'][0])} V, and the mux NMOS gated by x passes the "
        f"1 of A or CI with a second threshold loss, so sm settles at {volts(sum_node.one)} V against the "
        f"buffer inverter's {volts(sum_node.threshold)} V. Above VDD - Vtn nothing drives x, so each entry into "
        f"these rows keeps what the vector before left on x and the mux outputs, and only some of the 14 "
        f"entries fail.",
    ]
    if not from_full:
        text.append("None of the entries from B=CI=0, where the PMOS pair leaves x at VDD, fails.")
    text += [
        f"The PMOS side of each mux passes a 0 only down to about a PMOS threshold ({volts(sum_node.zero)} V "
        f"at sm), which the buffer still reads as a 0.",
        f"At {by_point[COLD].label} x stops at {volts(observed[name, COLD, 'ideal']['x'][0])} V and "
        f"{cold.wrong} of the 57 vectors are wrong, in the rows {listing(wrong_rows(cold, walk))}.",
        "Finding 1 in the first round of the project's design review gives 4 and 29 wrong vectors at these two "
        "points with 2 fF loads, from a run that is not recorded. This bench has 20 fF behind the buffers and a different step limit, and we have not traced "
        "the difference further.",
    ]
    return " ".join(text)


def restored_findings(main, walk):
    results, observed = main.results, main.observed
    name = "s10t_restored"
    if holds(results, name):
        return f"{name} holds every point with both drives, down to a margin of {cold_margin(results, name):+.3f} V."
    ideal = failing(results, name, "ideal")
    driven = failing(results, name, "inv_1")
    text = [
        f"{name} holds {len(circuits.POINTS) - len(ideal)} of the six points and fails at "
        f"{listing(point.label for point in ideal)}"
        + (" with both drives." if ideal == driven else
           f" with the ideal drive, and at {listing(point.label for point in driven) or 'no point'} with inv_1.")
    ]
    entries = entries_from_low_x(walk)
    for point in ideal:
        result = results[name, point.name, "ideal"]
        nodes = {node_name(node.node): node for node in result.nodes}
        x_node = nodes["x"]
        exact = set(result.wrong_vectors) == entries
        text.append(
            f"At {point.label} its {result.wrong} wrong vectors are "
            + (f"exactly the {len(entries)} entries into B=CI=1 from a vector with x at 0. " if exact else
               f"in the rows {listing(wrong_rows(result, walk))}. ")
            + f"There only the pass NMOS raise x, to {volts(x_node.one)} V, which is {signed(x_node.margin)} V "
            f"from the restorer's threshold of {volts(x_node.threshold)} V. The restorer's output xb then stops "
            f"at {volts(observed[name, point.name, 'ideal']['xb'][1])} V instead of falling to ground, so the "
            f"keeper hardly conducts and x never reaches VDD. With x and xb both near the middle the "
            f"transmission-gate muxes pass nothing firmly, and sm and cm end with margins down to "
            f"{signed(min(nodes['sm'].margin, nodes['cm'].margin))} V. Entered from B=CI=0, x keeps the full 1 "
            f"of the PMOS pair and the keeper holds it."
        )
    text.append(
        "The restorer's threshold cannot go much lower, since an inverter does not switch below the NMOS "
        "threshold, and at this point that lies close to the NMOS-passed 1. This is the case of the second "
        "review's finding 11."
    )
    return " ".join(text)


def drive_findings(main):
    results, pins = main.results, main.pins
    sag = max(
        (point.vdd - pins[name, point.name, "inv_1"][0], name, point)
        for name in candidates_of(results) for point in circuits.POINTS
    )
    lift = max(
        (pins[name, point.name, "inv_1"][1], name, point)
        for name in candidates_of(results) for point in circuits.POINTS
    )
    changed = [
        f"{name} at {point.label} ({results[name, point.name, 'ideal'].wrong} to "
        f"{results[name, point.name, 'inv_1'].wrong})"
        for name in candidates_of(results) for point in circuits.POINTS
        if results[name, point.name, "ideal"].wrong != results[name, point.name, "inv_1"].wrong
    ]
    text = [
        f"With the inv_1 drive every pin settles within {sag[0] * 1000:.1f} mV of VDD ({sag[1]} at {sag[2].label}) "
        f"and {lift[0] * 1000:.1f} mV of ground ({lift[1]} at {lift[2].label}). None of these cells has a ratioed "
        f"path from a pin to a rail, unlike the 3T XOR, so the pins carry almost no current between edges."
    ]
    if changed:
        text.append(
            f"The count of wrong vectors changes with the drive only for {listing(changed)}. That cell's x and mux "
            f"outputs float in some states and keep the charge of the vector before, so its count can change "
            f"with the input edges."
        )
    else:
        text.append("No count of wrong vectors changes with the drive.")
    return " ".join(text)


def nominal_findings(nominals, transistors):
    timed = {name: nominal for name, nominal in nominals.items() if not nominal.failure}
    if not timed:
        return "No candidate has a delay at the nominal point."
    best = min(timed, key=lambda name: timed[name].pdp)
    share = max(nominal.inputs / (nominal.supply + nominal.inputs) for nominal in nominals.values())
    text = [
        f"At tt 27 C 1.2 V the least PDP is {best}'s, {timed[best].pdp * 1e15:.2f} fJ with "
        f"{transistors[best]} transistors. "
        + " ".join(
            f"{name} has {timed[name].pdp * 1e15:.2f} fJ ({timed[name].power * 1e6:.2f} uW, "
            f"{timed[name].delay * 1e12:.0f} ps)."
            for name in timed if name != best
        ),
        f"The input sources supply at most {share * 100:.0f} % of a cell's energy over the walk.",
    ]
    failed = [name for name, nominal in nominals.items() if nominal.failure]
    if failed:
        text.append(
            f"{listing(failed)} {'has' if len(failed) == 1 else 'have'} no delay, because an output ends a vector "
            f"on the wrong side of VDD/2. Its power is still given."
        )
    return " ".join(text)


def change(new, old):
    return f"{(new / old - 1) * 100:+.0f} %"


def drawn_findings(main, sizing, variants, walk):
    reference = variants[circuits.DRAWN_REFERENCE][0]
    grown = widened(circuits.DRAWN, reference)
    floored = [(device, width) for device, width in grown if device.width == circuits.DRAWN_FLOOR]
    other = [(device, width) for device, width in grown if device.width != circuits.DRAWN_FLOOR]
    wrong, failed, margin, nominal = comparison(main, circuits.DRAWN.name)
    s20_wrong, s20_failed, s20_margin, s20_nominal = comparison(sizing, circuits.DRAWN_REFERENCE)

    def moved(kind):
        found = [width for device, width in floored if device.kind == kind]
        name = {"n": "NMOS", "p": "PMOS"}[kind]
        return f"{len(found)} {name} from {widths_of(found)} um"

    text = [
        f"s10t_tg_drawn is s20 as the layout draws it. Its {circuits.DRAWN.transistors} devices, their names and "
        f"their widths are those of the layout's netlist of FAS10_1, and they connect exactly as in s10t_tg. "
        f"A diffusion contact needs {circuits.DRAWN_FLOOR:.2f} um of Activ (Cnt.a 0.16 um plus twice Cnt.c "
        f"0.07 um), so the generator floors every narrower device to that width. Against s20 that widens "
        f"{len(floored)} devices ({moved('n')} and {moved('p')}), all of them in the "
        f"{listing(dict.fromkeys(GROUP_NAMES[device.group] for device, _ in floored))}."
    ]
    if other:
        text.append(
            f"The layout also draws {listing(sorted(device.name for device, _ in other))} at "
            f"{widths_of([device.width for device, _ in other])} um, where s20 has "
            f"{widths_of([width for _, width in other])} um. Every other width equals s20's."
        )
    if nominal.failure or s20_nominal.failure:
        timing = "One of the two has no delay at tt 27 C 1.2 V, so the PDP is not compared."
    else:
        timing = (
            f"At tt 27 C 1.2 V it takes {nominal.power * 1e6:.2f} uW against {s20_nominal.power * 1e6:.2f} uW "
            f"({change(nominal.power, s20_nominal.power)}), its worst delay is {nominal.delay * 1e12:.0f} ps "
            f"({nominal.output.upper()} in {transition(walk, nominal.vector)}) against "
            f"{s20_nominal.delay * 1e12:.0f} ps ({s20_nominal.output.upper()} in "
            f"{transition(walk, s20_nominal.vector)}), and its PDP is {nominal.pdp * 1e15:.2f} fJ against "
            f"{s20_nominal.pdp * 1e15:.2f} fJ ({change(nominal.pdp, s20_nominal.pdp)})."
        )
    mirror = main.nominals.get("fa_mirror")
    if mirror and mirror.pdp and nominal.pdp and s20_nominal.pdp:
        side = "above" if nominal.pdp > mirror.pdp else "below"
        timing += (
            f" That is {side} the mirror adder's {mirror.pdp * 1e15:.2f} fJ from the run "
            f"build/study/fa/fa_mirror_tt_27_ideal, against which s20 has "
            f"{change(s20_nominal.pdp, mirror.pdp)} and the drawn cell {change(nominal.pdp, mirror.pdp)}."
        )
    text += [
        f"Over the six points with both drives the drawn cell has {wrong} wrong vectors and s20 has {s20_wrong}, "
        f"and the drawn cell "
        + (f"fails at {listing(failed)}." if failed else "holds every point.")
        + f" Its least margin at ss -40 C 1.08 V is {signed(margin)} V against {signed(s20_margin)} V for s20.",
        timing,
        f"The drawn cell's figures come from the runs build/study/fa/{circuits.DRAWN.name}_<point>_<drive> with "
        f"the thresholds of build/study/fa/threshold_<point>, and those of s20 from the runs "
        f"build/study/fa/sizing/{circuits.DRAWN_REFERENCE}_<point>_<drive> with the thresholds of "
        f"build/study/fa/sizing/threshold_<point>, all made by `{COMMAND}`.",
    ]
    return " ".join(text)


def widths_of(values):
    return listing([f"{value:g}" for value in sorted(set(values))]).replace(" and ", " or ")


def setting(multipliers):
    return ", ".join(f"{GROUP_NAMES[group]} {value:g}" for group, value in multipliers.items())


def sit(items):
    return "sits" if len(items) == 1 else "sit"


def sizing_findings(base, held, variants, sizing, main):
    restored = [name for name in ("s10t_restored", "s10t_tg") if holds(main.results, name)]
    if not held:
        why = "no restored variant holds every point, and it has the better ss -40 C margin"
    elif len(restored) > 1:
        why = "it has the lower PDP of the two restored variants, both of which hold every point"
    else:
        why = "it is the restored variant that holds every point with both drives"
    screened = [
        name for name in variants if sizing.nominals[name].pdp and not failures(sizing.results, name)
    ]
    checked = [name for name in variants if complete(sizing.results, name)]
    holding = [name for name in checked if holds(sizing.results, name)]
    text = [
        f"The sweep takes {base} because {why}. Its four groups get the multipliers in the table on the widths "
        f"above (the semi-inverter stays at 1). Each of the {len(variants)} sizing points is simulated at tt 27 C "
        f"1.2 V with the ideal drive, for its PDP, and at ss -40 C 1.08 V with both drives, and {len(screened)} "
        f"of them pass those three runs. Taken in order of PDP, those are then simulated at the other four "
        f"points with both drives until one holds every point."
    ]
    if holding and len(checked) == 1:
        text.append("The first one checked holds.")
    elif holding:
        text.append(f"{len(checked)} were checked before one held.")
    if len(checked) < len(screened):
        text.append("The others are marked \"not checked\" in the table.")
    if not holding:
        text.append("No sizing point holds every point with both drives.")
        return " ".join(text), None
    chosen = min(holding, key=lambda name: sizing.nominals[name].pdp)
    nominal, reference = sizing.nominals[chosen], main.nominals[base]
    multipliers = variants[chosen][1]
    text.append(
        f"The chosen point is {chosen.rsplit('_', 1)[1]} ({setting(multipliers)}): "
        f"{nominal.pdp * 1e15:.2f} fJ from {nominal.power * 1e6:.2f} uW and {nominal.delay * 1e12:.0f} ps, "
        f"against {'none' if reference.failure else f'{reference.pdp * 1e15:.2f} fJ'} at the starting widths. "
        f"Its least margin at ss -40 C 1.08 V is "
        f"{cold_margin(sizing.results, chosen):+.3f} V."
    )
    mirror = main.nominals.get("fa_mirror")
    if mirror and mirror.pdp:
        text.append(
            f"The mirror adder has {mirror.pdp * 1e15:.2f} fJ ({mirror.power * 1e6:.2f} uW, "
            f"{mirror.delay * 1e12:.0f} ps) with 28 transistors at its own widths, which were not swept."
        )
    values = {group: sorted({variant[1][group] for variant in variants.values()}) for group in multipliers}
    high = [GROUP_NAMES[group] for group, value in multipliers.items() if value == values[group][-1]]
    low = [GROUP_NAMES[group] for group, value in multipliers.items() if value == values[group][0]]
    if high:
        text.append(
            f"The {listing(high)} {sit(high)} at the highest value swept, so wider devices there may lower the PDP "
            f"further."
        )
    if low:
        text.append(f"The {listing(low)} {sit(low)} at the lowest value swept.")
    return " ".join(text), chosen


def render(walk, main, base, held, variants, sizing):
    transistors = {candidate.name: candidate.transistors for candidate in circuits.CANDIDATES}
    walk_text = " ".join(vector_text(vector) for vector in walk)
    sizing_text, chosen = sizing_findings(base, held, variants, sizing, main)
    chosen_section = []
    if chosen:
        chosen_section = [
            f"Widths at {chosen.rsplit('_', 1)[1]}:",
            width_table([variants[chosen][0]]).replace(chosen, base),
        ]
    sections = [
        "# Full adder topology study",
        "We want a full adder for the library whose outputs reach their rails at every corner, and we settle "
        "its topology on the schematic before layout. Four candidates are compared: the S10T of \"Two New Low "
        "Power High Performance Full Adders with Minimum Gates\" (Section V.B) rebuilt exactly from the text, "
        "two restored versions of it, and the 28T mirror adder as the reference. Each is simulated at six PVT "
        "points with two input drives, power and delay are taken at the paper's point, and the restored "
        "variant that holds is then sized for the least PDP. A fifth entry, s10t_tg_drawn, is the chosen "
        "sizing of s10t_tg at the widths the layout draws, and it is run like the candidates but not sized. "
        "Every figure in this report comes from one run of "
        f"`{COMMAND}` (ngspice 45 with the PSP models of the kit's cornerMOSlv.lib), which also writes this file. "
        f"{run_stamp()}",
        "## Logic",
        "Table I of the paper gives COUT and SUM from the steering signal S = B xor CI: COUT = S ? A : CI and "
        "SUM = S ? not A : A. The S10T steers by x = B xnor CI (the paper's structure (a)), so the NMOS side "
        "of each mux, on while x is 1, passes A to SUM and CI to COUT, and the PMOS side, on while x is 0, "
        "passes not-A to SUM and A to COUT. The mux outputs are therefore SUM and COUT themselves, and the "
        "two-inverter buffer after each keeps the sense.",
        logic_table(),
        "Both columns equal A xor B xor CI and the majority of A, B and CI on all eight rows. Before any "
        "simulation the run checks this rule and every candidate netlist at the switch level (a device "
        "conducts when its gate is at its on level, threshold losses are ignored) against SUM, COUT and the "
        "function of each restore node over the eight rows, and it stops on any mismatch.",
        "## Candidates",
        candidate_table(),
        "s10t_paper is our rebuild of the paper's Section V.B. The 4T XNOR has N1 (gate B) passing CI to x, N2 "
        "(gate CI) passing B to x, and two series PMOS (gates B and CI) from VDD. The semi-inverter of A has "
        "its NMOS source on x, so not-A is driven low only while x is 0, the one state in which the SUM mux "
        "uses it. The muxes are one NMOS and one PMOS each, both gated by x. Its restore nodes are the mux "
        "outputs sm and cm, which feed the buffers. x feeds only gates and the semi-inverter's source, and its "
        "levels are given in the findings.",
        "s10t_restored is the first restored variant, after finding 1 in the first round of the project's design "
        "review. An inverter on x (the restorer, skewed low "
        "at N 0.45 um, P 0.15 um, so that the NMOS-passed 1 trips it) drives xb, and a minimum-width PMOS "
        "keeper from VDD to x, gated by xb, lifts x to VDD once the restorer has switched. Both muxes are "
        "transmission gates driven by x and xb.",
        "s10t_tg follows finding 11 in the second round of the project's design review and drives x to a rail "
        "in every input state. "
        "Its XNOR is a transmission gate passing CI while B is 1, and an inverter of CI whose PMOS source is "
        "not-B and whose NMOS source is B, which gives not-CI while B is 0 and is off while B is 1. not-B comes "
        "from an in-cell inverter of B. An inverter on x makes xb for the transmission-gate muxes. Against the "
        "paper's ten devices it adds eight: the inverter of B, the inverter of x and four devices in the muxes, "
        "with the XNOR itself still four devices.",
        "s10t_tg_drawn is s10t_tg at sizing point s20 with the devices, names and widths of the layout's "
        "netlist of FAS10_1, in which no device is narrower than 0.30 um. Its widths are compared with s20 "
        "in the section after the sizing.",
        "fa_mirror is the textbook mirror adder: a carry-bar stage (CI over A or B, in parallel with A over B, "
        "and its mirror), a sum-bar stage (carry-bar over A or B or CI, in parallel with A over B over CI, and "
        "its mirror), and an inverter on each. Its widths take twice the paper rule (NMOS 0.30 um, PMOS 0.52 um "
        "per device, n-fold in an n-high stack), so devices in two-high paths get 0.60 and 1.04 um and those "
        "of the three-high path 0.90 and 1.56 um. Its output inverters are the size of the buffers' second "
        "inverter, so every candidate drives its load from the same stage. The carry-bar node feeds the COUT "
        "inverter and the sum-bar stage, and the sum-bar node feeds the SUM inverter.",
        "Every length is 0.13 um. The S10T widths other than s10t_tg_drawn's follow the paper's rule clipped at the kit's 0.15 um minimum "
        "(NMOS 0.15 um, PMOS 0.26 um, n-fold in series), and every S10T output has the two-inverter buffer "
        "(N 0.30 um and P 0.52 um, then N 0.36 um and P 0.62 um). Source and drain areas are left at zero, so "
        "the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits apply their own estimates.",
        width_table(circuits.CANDIDATES),
        "## Testbench",
        f"The inputs (A, B, CI) step through a walk of 57 vectors that covers all 56 ordered pairs of distinct "
        f"input vectors exactly once: {walk_text}. Each vector lasts 2.5 ns (200 MHz) and every input edge "
        "is a 125 ps linear ramp. SUM and COUT each carry 20 fF. The transient limits the step to 8 ps, because "
        "with a 10 ps limit ngspice 45 stopped with \"timestep too small\" at an input breakpoint in some runs.",
        point_table(),
        "With the ideal drive the PWL sources sit on A, B and CI. With the inv_1 drive each pin is the output "
        "of a kit sg13g2_inv_1 from the kit's standard-cell SPICE netlist, fed by a PWL source of the opposite "
        "sense. The pin columns give the worst settled level over A, B and CI in that case.",
        "The settled value of a node in a vector is its worst sample over the last 5 % (125 ps) of the vector, "
        "the least where the node's function says 1 and the greatest where it says 0, and all 57 vectors count. "
        "A vector is wrong when SUM or COUT settles more than 10 % of VDD from its rail, and flipped (a subset) "
        "when one of them is on the wrong side of VDD/2. Out 1 and out 0 are the worst over both outputs, "
        "classified by the function, so an output stuck at the wrong rail shows as a worst 1 near 0 V.",
        "A restore node is every internal node that feeds a restoring stage. Each stage is swept alone in DC "
        "(0.5 mV steps) at the same point, and its threshold is where its output equals its input. The mirror's "
        "sum-bar stage is swept with ABC at each of the six states other than 000 and 111, in which it inverts "
        "carry-bar. The margin is min(worst 1 - Vth, Vth - worst 0), taken over every stage and state a node "
        "feeds. swing_frac is (out 1 - out 0) / VDD. A candidate fails a point when a vector is wrong or a "
        "margin is not positive.",
        "Power and delay are taken at tt 27 C 1.2 V with the ideal drive. The energy is the integral of the "
        "power delivered by VDD and by each input source over the whole walk, and the power is that energy "
        "over 142.5 ns. The delay of a vector runs from the 50 % point of the first switching input to the last "
        "50 % crossing of an output within the vector, so a glitch can only lengthen it. An output that should "
        "switch and does not, or that ends the vector on the wrong side of VDD/2, leaves the cell without a "
        "delay. PDP is the power times the worst delay over the 56 vectors after the first.",
        "## Results with the ideal drive",
        f"Made by `{COMMAND}` from the runs build/study/fa/<candidate>_<point>_ideal and "
        "build/study/fa/threshold_<point>. T is the transistor count, and the least margin is over the "
        "candidate's restore nodes.",
        output_table(main.results, "ideal", transistors),
        node_table(main.results, "ideal"),
        "## Results with the inv_1 drive",
        f"Made by `{COMMAND}` from the runs build/study/fa/<candidate>_<point>_inv_1 and "
        "build/study/fa/threshold_<point>.",
        output_table(main.results, "inv_1", transistors, main.pins),
        node_table(main.results, "inv_1"),
        "## Power and delay",
        f"Made by `{COMMAND}` from the runs build/study/fa/<candidate>_tt_27_ideal.",
        nominal_table(main.nominals, walk),
        "## Findings",
        holder_findings(main.results),
        paper_findings(main, walk),
        restored_findings(main, walk),
        drive_findings(main),
        nominal_findings(main.nominals, transistors),
        "## Sizing",
        f"Made by `{COMMAND}` from the runs build/study/fa/sizing/{base}_s<NN>_<point>_<drive> and "
        "build/study/fa/sizing/threshold_<point>, where s<NN> is the sizing point. The groups scale the widths "
        "given above, rounded to 5 nm and held at 0.15 um or more. A sizing point fails where any run of it "
        "has a wrong vector or a margin that is not positive, and it holds only once all twelve runs are in.",
        sizing_text,
        sizing_table(variants, sizing, chosen),
        *chosen_section,
        "## s20 at the layout's widths",
        drawn_findings(main, sizing, variants, walk),
        drawn_table(main, sizing),
        "This study is on the schematic, with no layout parasitics. The drawn cell is to be confirmed on "
        "the extracted layout, and leakage and area are not measured here.",
        "## Reproduction",
        f"`{COMMAND}` writes one deck per run under build/study/fa/ (a folder per candidate, point and drive, "
        "threshold_<point> for the DC sweeps, and the same under sizing/ for the sweep), runs ngspice in each "
        "with the kit's .spiceinit, PDK set to ihp-sg13g2 and one thread, at most three runs at once, and then "
        "writes this report. It needs PDK_ROOT in the environment. The settling window, rail checks, threshold "
        "sweep and file reader are those of study/xor/measure.py, imported as they are. That module takes two "
        "inputs, one output and one restore node, so the three-input levels, the per-stage margins, the delay "
        "and the energy are in study/fa/fa_measure.py. The netlist, measurement and selection code has its tests "
        "in study/fa/test_fa_circuits.py, test_fa_measure.py and test_fa_run.py (`python3 -m pytest study/fa`).",
    ]
    return "\n\n".join(sections) + "\n"


def summary(walk, main, base, held, variants, sizing):
    transistors = {candidate.name: candidate.transistors for candidate in circuits.CANDIDATES}
    sizing_text, _ = sizing_findings(base, held, variants, sizing, main)
    return "\n\n".join([
        "Ideal drive", output_table(main.results, "ideal", transistors),
        "tt 27 C 1.2 V, ideal drive", nominal_table(main.nominals, walk),
        "Sizing", sizing_text,
        "s20 at the layout's widths", drawn_table(main, sizing),
    ]) + "\n"
