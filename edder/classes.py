"""Side-state classes of a cell's inputs, and the walk that measures one transition of each class.

Two side states of an input are one class when every node that shares a device (gate, source or drain) with a
node that the toggle moves sits at the same level in both, before and after the toggle. Levels come from the
operating points of the leakage job, the devices from the netlist that is simulated. A class never comes from
figures that happen to look alike.
"""

import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RAILS = {"VDD", "VSS"}
# a node at neither rail is compared by its voltage, within this share of VDD
LEVEL_SHARE = 0.02


class ClassError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


def _logical_lines(path: Path) -> list[tuple[int, str]]:
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise ClassError(f"{path}: {error.strerror.lower()}") from None
    lines = []
    for number, line in enumerate(raw, 1):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def read_subcircuits(path: Path, found: dict | None = None) -> dict[str, tuple[list[str], list[tuple]]]:
    """Every .subckt of path and of the files it includes: name to (ports, element lines)."""
    found = {} if found is None else found
    path = Path(path)
    current = None
    for number, line in _logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            if len(words) < 2:
                raise ClassError(f"{path}:{number}: .include names no file")
            included = Path(words[1].strip("\"'"))
            read_subcircuits(included if included.is_absolute() else path.parent / included, found)
        elif keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ClassError(f"{path}:{number}: a .subckt inside another, or without a name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise ClassError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            found[current][1].append((f"{path}:{number}", words))
    if current is not None:
        raise ClassError(f"{path}: .subckt {current} has no .ends")
    return found


def flatten(subcircuits: dict, name: str) -> list[Transistor]:
    """The MOS devices of subcircuit name, every net named as ngspice names it inside an instance of it: a
    port by the port's name, an inner net in lower case behind the names of the instances that hold it."""
    if name not in subcircuits:
        raise ClassError(f"no .subckt {name} in the netlist")

    def expand(cell, nets, prefix, depth):
        if depth > 20:
            raise ClassError(f".subckt {name}: instances nest more than 20 deep")
        ports, elements = subcircuits[cell]

        def net(local):
            if local in nets:
                return nets[local]
            return f"{prefix}{local.lower()}"

        devices = []
        for where, words in elements:
            params = next((k for k, word in enumerate(words) if "=" in word), len(words))
            model = words[params - 1]
            nodes = words[1:params - 1]
            instance = words[0].lower()
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise ClassError(f"{where}: {words[0]} has {len(nodes)} nodes, not drain, gate, source, bulk")
                devices.append(Transistor(f"{prefix}{instance}", MOS_MODELS[model], net(nodes[0]), net(nodes[1]),
                                          net(nodes[2])))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(nodes) != len(inner_ports):
                    raise ClassError(f"{where}: {words[0]} gives {len(nodes)} nets to {model}'s "
                                     f"{len(inner_ports)} ports")
                inner = {port: net(node) for port, node in zip(inner_ports, nodes)}
                devices += expand(model, inner, f"{prefix}{instance}.", depth + 1)
            elif words[0][0].lower() == "m":
                raise ClassError(f"{where}: {words[0]} has the model {model}, which is not a MOS device of the kit")
            else:
                raise ClassError(f"{where}: {words[0]} instantiates {model}, which is neither a kit MOS device "
                                 f"nor a .subckt of the netlist")
        return devices

    ports = subcircuits[name][0]
    devices = expand(name, {port: port for port in ports}, "", 0)
    if not devices:
        raise ClassError(f".subckt {name} holds no MOS device")
    return devices


def read_devices(netlist: Path, name: str) -> list[Transistor]:
    return flatten(read_subcircuits(netlist), name)


def nets(devices: list[Transistor], leave_out=RAILS) -> list[str]:
    found = {net for device in devices for net in (device.drain, device.gate, device.source)}
    return sorted(found - set(leave_out))


def neighbours(devices: list[Transistor]) -> dict[str, set[str]]:
    """Each net and the nets that share a device with it, rails left out, since their level never changes."""
    found = {}
    for device in devices:
        terminals = {device.drain, device.gate, device.source} - RAILS
        for net in terminals:
            found.setdefault(net, set()).update(terminals)
    return found


def _state(side: dict[str, int], pin: str, value: int, order) -> tuple[int, ...]:
    full = dict(side, **{pin: value})
    return tuple(full[name] for name in order)


def side_states(inputs: list[str], pin: str) -> list[dict[str, int]]:
    others = [name for name in inputs if name != pin]
    n = len(others)
    return [{name: (s >> (n - 1 - i)) & 1 for i, name in enumerate(others)} for s in range(2 ** n)]


def classes(inputs: list[str], devices: list[Transistor], levels: dict[tuple, dict[str, float]],
            vdd: float) -> dict[str, list[list[dict[str, int]]]]:
    """Each input's side states in classes, in the order of the side states. levels holds, for every input
    state (a tuple of bits in the order of inputs), the voltage of every net but the rails."""
    near = neighbours(devices)
    tolerance = LEVEL_SHARE * vdd
    nets = set(near)
    for key, volts in levels.items():
        missing = sorted(nets - set(volts))
        if missing:
            raise ClassError(f"no level of {missing[0]} in input state {''.join(map(str, key))}")
    found = {}
    for pin in inputs:
        if pin not in near:
            raise ClassError(f"input {pin} reaches no device")
        sides = side_states(inputs, pin)
        region = []
        for side in sides:
            before = levels[_state(side, pin, 0, inputs)]
            after = levels[_state(side, pin, 1, inputs)]
            moved = {net for net in nets if abs(after[net] - before[net]) > tolerance}
            region.append(set().union(*(near[net] for net in moved)) if moved else set())

        def alike(a, b):
            shared = region[a] | region[b]
            for value in (0, 1):
                first = levels[_state(sides[a], pin, value, inputs)]
                second = levels[_state(sides[b], pin, value, inputs)]
                if any(abs(first[net] - second[net]) > tolerance for net in shared):
                    return False
            return True

        groups = []
        for index in range(len(sides)):
            home = next((group for group in groups if all(alike(index, member) for member in group)), None)
            if home is None:
                groups.append([index])
            else:
                home.append(index)
        found[pin] = [[sides[index] for index in group] for group in groups]
    return found


def refine(partitions: list[dict[str, list[list[dict[str, int]]]]]) -> dict[str, list[list[dict[str, int]]]]:
    """The classes that every partition agrees on: two side states stay together only where they are one
    class in each (the corners of a cell, for one)."""
    if not partitions:
        raise ClassError("no partition to refine")
    first = partitions[0]
    found = {}
    for pin, groups in first.items():
        def label(side):
            return tuple(next(k for k, group in enumerate(partition[pin]) if side in group)
                         for partition in partitions)
        merged = {}
        for group in groups:
            for side in group:
                merged.setdefault(label(side), []).append(side)
        found[pin] = list(merged.values())
    return found


def transitions(partition: dict[str, list[list[dict[str, int]]]]) -> int:
    """Transitions a walk must hold: one rise and one fall for each class of each input."""
    return sum(2 * len(groups) for groups in partition.values())


def when(members: list[dict[str, int]]) -> str:
    """A Liberty condition that holds in exactly the given side states: the state itself for one, otherwise
    the least sum of products, and nothing where the members are every side state."""
    def term(state):
        return "&".join(name if value else f"!{name}" for name, value in state.items())
    if len(members) == 1:
        return term(members[0])
    from sympy import And, Not, Or, Symbol, true
    from sympy.logic import SOPform
    names = list(members[0])
    found = SOPform([Symbol(name) for name in names], [[state[name] for name in names] for state in members])
    if found == true:
        return ""

    def literal(atom):
        return f"!{atom.args[0]}" if isinstance(atom, Not) else str(atom)

    def product(term):
        atoms = term.args if isinstance(term, And) else (term,)
        return "&".join(sorted((literal(atom) for atom in atoms), key=lambda text: names.index(text.lstrip("!"))))

    terms = found.args if isinstance(found, Or) else (found,)
    text = "|".join(sorted(f"({product(term)})" if len(terms) > 1 else product(term) for term in terms))
    if not re.fullmatch(r"[A-Za-z0-9_!&|()]+", text):
        raise ClassError(f"the condition of {len(members)} side states came out as {text}")
    return text
