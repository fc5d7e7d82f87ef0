"""Loop capacitors of the two integrators, read from SPICE netlists by topology."""

import re
from collections import defaultdict
from dataclasses import dataclass, field


# cap_cmim as the kit gives it at typical, w and l in um. The corner's cap setting scales every
# unit alike (its area term), so the ratios hold at every corner, while kT/C is taken from these
# typical values.
CMIM_AREA = 1.5e-15  # F/um^2
CMIM_PERIMETER = 40e-18  # F/um
UNIT_SIDE = 10.0  # um

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
MOS = re.compile(r"^sg13_(hv|lv)_[np]mos$")
P2_GATES = ("p2", "p2b")


class NetlistError(ValueError):
    pass


def spice_number(text):
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def cmim_capacitance(w_um, l_um):
    return CMIM_AREA * w_um * l_um + CMIM_PERIMETER * 2 * (w_um + l_um)


@dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = 0.0


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


# Parsing

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return [line.lower() for line in lines]


def parse_element(line):
    tokens = line.replace(" = ", "=").split()
    name = tokens[0]
    words = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key] = value
    if name[0] == "c":
        if len(words) == 3:
            return Element(name, words[:2], value=spice_number(words[2]))
        if len(words) == 2 and "c" in params:
            return Element(name, words, value=spice_number(params["c"]))
        raise NetlistError(f"capacitor {name}: cannot read {line!r}")
    if name[0] == "x":
        if len(words) < 2:
            raise NetlistError(f"instance {name} has no subcircuit: {line!r}")
        return Element(name, words[:-1], model=words[-1], params=params)
    return Element(name, words, params=params)


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f".subckt inside subcircuit {current.name}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"subcircuit without a name: {line!r}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1], ports, [])
        elif line.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif current is not None and not line.startswith("."):
            current.elements.append(parse_element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


# Element kinds

def is_cmim(element):
    return element.model == "cap_cmim"


def multiplier(element):
    return int(round(spice_number(element.params.get("m", "1"))))


def cmim_size(element):
    try:
        w_um = spice_number(element.params["w"]) * 1e6
        l_um = spice_number(element.params["l"]) * 1e6
    except KeyError:
        raise NetlistError(f"cap_cmim {element.name} has no w or l") from None
    if len(element.nets) != 2:
        raise NetlistError(f"cap_cmim {element.name} has {len(element.nets)} terminals")
    return round(w_um, 6), round(l_um, 6)


def wiring_capacitance(element):
    """Plain capacitor or kit wire load between two nets, else None."""
    if element.name[0] == "c":
        return element.value
    if element.model == "cparasitic":
        if len(element.nets) != 2 or "c" not in element.params:
            raise NetlistError(f"cparasitic {element.name} needs two nets and c=")
        return spice_number(element.params["c"]) * multiplier(element)
    return None


def switches(element, library):
    """(net, net, gate) of each transistor that the element puts between two of its nets."""
    if MOS.match(element.model):
        if len(element.nets) != 4:
            raise NetlistError(f"transistor {element.name} has {len(element.nets)} terminals")
        drain, gate, source, _ = element.nets
        return [(drain, source, gate)]
    if element.name[0] != "x" or element.model not in library:
        return []
    definition = library[element.model]
    if len(definition.ports) != len(element.nets):
        raise NetlistError(f"{element.name} has {len(element.nets)} nets, "
                           f"{definition.name} has {len(definition.ports)} ports")
    ports = dict(zip(definition.ports, element.nets))
    found = []
    for inner in definition.elements:
        if MOS.match(inner.model) and len(inner.nets) == 4:
            drain, gate, source, _ = inner.nets
            if drain in ports and gate in ports and source in ports:
                found.append((ports[drain], ports[source], ports[gate]))
    return found


# Device count

def transistor_instances(library, name, counted=None):
    """Transistor instances within subcircuit name, through every level below it.

    An instance with a multiplier counts once, since ngspice evaluates its model once.
    """
    counted = {} if counted is None else counted
    if name not in counted:
        if name not in library:
            raise NetlistError(f"no subcircuit {name}")
        total = 0
        for element in library[name].elements:
            if MOS.match(element.model):
                total += 1
            elif element.name[0] == "x" and element.model in library:
                total += transistor_instances(library, element.model, counted)
        counted[name] = total
    return counted[name]


def deck_transistors(deck, library):
    """Transistor instances that a deck's top-level instances put in the circuit."""
    top = [parse_element(line) for line in logical_lines(deck) if line.startswith("x")]
    counted = {}
    return sum(1 if MOS.match(element.model)
               else transistor_instances(library, element.model, counted) for element in top)


# Integrators

@dataclass
class Side:
    output: str
    summing: str
    plate: str  # summing plate of the sampling capacitors, joined to the summing node in p2
    integrating: float  # F, unit capacitors from the summing node to the output
    integrating_units: int
    groups: dict  # input-plate net -> [F, units] of the sampling capacitors
    wiring: dict  # (summing or plate, far net) -> F of plain capacitors and wire loads


@dataclass
class Integrator:
    sides: dict  # "p", "n" -> Side
    sense: str  # CMFB sense node, the one net with capacitors to both outputs
    dummies: int
    others: int  # capacitors of other sizes away from the loop nets (CMFB)


def capacitors_within(subckt, library):
    """The subcircuit's capacitors and wire loads, with those of its instances one level down.

    Nets inside an instance that are not its ports are named instance.net.
    """
    found = []
    for element in subckt.elements:
        if is_cmim(element) or wiring_capacitance(element) is not None:
            found.append(element)
            continue
        definition = library.get(element.model) if element.name[0] == "x" else None
        if definition is None:
            continue
        if len(definition.ports) != len(element.nets):
            raise NetlistError(f"{element.name} has {len(element.nets)} nets, "
                               f"{definition.name} has {len(definition.ports)} ports")
        ports = dict(zip(definition.ports, element.nets))
        for inner in definition.elements:
            if is_cmim(inner) or wiring_capacitance(inner) is not None:
                nets = [ports.get(net, f"{element.name}.{net}") for net in inner.nets]
                found.append(Element(f"{element.name}.{inner.name}", nets, inner.model,
                                     inner.params, inner.value))
    return found


def analyse(subckt, library, outputs=("outp", "outn")):
    for port in outputs:
        if port not in subckt.ports:
            raise NetlistError(f"{subckt.name} has no port {port}")

    within = capacitors_within(subckt, library)
    caps = [element for element in within if is_cmim(element)]
    sizes = {element.name: cmim_size(element) for element in caps}
    dummies = [element for element in caps if element.nets[0] == element.nets[1]]
    live = [element for element in caps if element.nets[0] != element.nets[1]]

    def other(element, net):
        first, second = element.nets
        return second if first == net else first

    # summing nodes: the other plates of the output capacitors, less the CMFB sense node
    reached = {port: {other(element, port) for element in live if port in element.nets}
               for port in outputs}
    shared = reached[outputs[0]] & reached[outputs[1]]
    summing = {}
    for port in outputs:
        nets = reached[port] - shared - set(outputs)
        if len(nets) != 1:
            raise NetlistError(f"{subckt.name}: {len(nets)} summing nodes on {port} "
                               f"({', '.join(sorted(nets)) or 'none'}), one expected")
        summing[port] = nets.pop()

    # summing plates, joined to the summing node by the p2 switch
    joined = defaultdict(set)
    for element in subckt.elements:
        for first, second, gate in switches(element, library):
            if gate in P2_GATES:
                joined[first].add(second)
                joined[second].add(first)
    plates = {}
    for port, node in summing.items():
        nets = joined[node] - {node}
        if len(nets) != 1:
            raise NetlistError(f"{subckt.name}: summing node {node} has {len(nets)} p2 switches "
                               f"to other nets, one expected")
        plates[port] = nets.pop()

    # loop capacitors
    loop_nets = set(summing.values()) | set(plates.values())
    unit = (UNIT_SIDE, UNIT_SIDE)
    sides = {}
    claimed = set()
    for port, side_name in zip(outputs, ("p", "n")):
        node, plate = summing[port], plates[port]
        side = Side(port, node, plate, 0.0, 0, {}, defaultdict(float))
        for element in live:
            capacitance = cmim_capacitance(*sizes[element.name]) * multiplier(element)
            if set(element.nets) == {node, port}:
                if sizes[element.name] != unit:
                    raise NetlistError(f"{subckt.name}: {element.name} from {node} to {port} "
                                       f"is {sizes[element.name]} um, not a unit")
                side.integrating += capacitance
                side.integrating_units += multiplier(element)
            elif plate in element.nets and node not in element.nets:
                far = other(element, plate)
                if far in loop_nets:
                    raise NetlistError(f"{subckt.name}: {element.name} on {plate} returns to "
                                       f"the summing net {far}")
                group = side.groups.setdefault(far, [0.0, 0])
                group[0] += capacitance
                group[1] += multiplier(element)
            else:
                continue
            claimed.add(element.name)
        sides[side_name] = side

    # the rest are dummies or keep off the loop nets (CMFB)
    others = 0
    for element in live:
        if element.name in claimed:
            continue
        if sizes[element.name] == unit:
            raise NetlistError(f"{subckt.name}: unit capacitor {element.name} between "
                               f"{element.nets[0]} and {element.nets[1]} is no loop capacitor "
                               f"and no dummy")
        if set(element.nets) & loop_nets:
            raise NetlistError(f"{subckt.name}: {element.name} of {sizes[element.name]} um "
                               f"touches the summing net {set(element.nets) & loop_nets}")
        others += 1

    # wiring on the summing node and plate
    for side in sides.values():
        own = {side.summing: "summing", side.plate: "plate"}
        for element in within:
            value = wiring_capacitance(element)
            if value is None or element.nets[0] == element.nets[1]:
                continue
            for near, far in (element.nets, element.nets[::-1]):
                if near in own and far not in own:
                    side.wiring[own[near], far] += value

    if len(shared) != 1:
        raise NetlistError(f"{subckt.name}: {len(shared)} nets with capacitors to both outputs "
                           f"({', '.join(sorted(shared)) or 'none'}), one CMFB sense node expected")
    return Integrator(sides=sides, sense=shared.pop(), dummies=len(dummies), others=others)


def differential(found, roles):
    """Loop capacitors of each side, with the wiring on its summing nets given its share.

    roles maps a name to the far net of the loop capacitor on each side: ("summing", {"p": outp,
    "n": outn}) or ("plate", {"p": input plate, ...}), and starts with the integrating capacitor.
    Wiring from a summing net to the far net of its own side is in parallel with that capacitor,
    and wiring to the far net of the other side counts against it, because the differential
    signal moves the two far nets in opposite directions. Wiring between the two sides' summing
    nets counts twice to ground for the same reason, and all other wiring once.
    """
    names = ("p", "n")
    result = {name: {} for name in roles}
    result["parasitic"] = {}
    for side_name in names:
        side = found.sides[side_name]
        opposite_name = names[1 - names.index(side_name)]
        opposite = found.sides[opposite_name]
        wiring = dict(side.wiring)
        for role, (near, far) in roles.items():
            value = far[side_name][0]
            value += wiring.pop((near, far[side_name][1]), 0.0)
            value -= wiring.pop((near, far[opposite_name][1]), 0.0)
            result[role][side_name] = value
        parasitic = 0.0
        for (_, far), value in wiring.items():
            parasitic += 2 * value if far in (opposite.summing, opposite.plate) else value
        result["parasitic"][side_name] = parasitic
    return result


def find_subcircuit(text, name):
    library = subcircuits(text)
    if name not in library:
        raise NetlistError(f"no subcircuit {name}")
    return library[name], library


def same_units(what, counts):
    """The unit count of a capacitor, which must be the same on both sides."""
    if len(set(counts.values())) != 1:
        raise NetlistError(f"{what}: " + ", ".join(f"{count} units on side {side}"
                                                  for side, count in counts.items())
                           + "; the two sides must match")
    return next(iter(counts.values()))


@dataclass(frozen=True)
class Integ1Capacitors:
    cs1: dict  # side -> F
    ci1: dict
    cp1: dict
    summing: dict  # side -> net
    sense: str  # CMFB sense net
    dummies: int
    units: dict  # capacitor -> unit count of one side


@dataclass(frozen=True)
class Integ2Capacitors:
    cs2: dict
    ci2: dict
    ca2: dict
    cp2: dict
    summing: dict
    sense: str
    units: dict


def integ1_capacitors(text):
    """Cs1, Ci1 and the summing-node parasitic of each side of integ1 in a netlist."""
    subckt, library = find_subcircuit(text, "integ1")
    found = analyse(subckt, library)
    inputs = {}
    counts = {"cs1": {}, "ci1": {}}
    for name, side in found.sides.items():
        if len(side.groups) != 1:
            raise NetlistError(f"integ1 side {name}: Cs1 has {len(side.groups)} input plates "
                               f"({', '.join(sorted(side.groups)) or 'none'}), one expected")
        (net, (_, units)), = side.groups.items()
        counts["cs1"][name] = units
        counts["ci1"][name] = side.integrating_units
        inputs[name] = (side.groups[net][0], net)
    units = {key: same_units(f"integ1 {key.capitalize()}", value) for key, value in counts.items()}
    outputs = {name: (side.integrating, side.output) for name, side in found.sides.items()}
    shares = differential(found, {"ci1": ("summing", outputs), "cs1": ("plate", inputs)})
    summing = {name: side.summing for name, side in found.sides.items()}
    return Integ1Capacitors(shares["cs1"], shares["ci1"], shares["parasitic"], summing,
                            found.sense, found.dummies, units)


def integ2_capacitors(text, inputs=("x1p", "x1n"), reference="vref"):
    """Cs2, Ci2, Ca2 and the summing-node parasitic of each side of integ2 in a netlist.

    Cs2 is the group whose input plate is switched to the integrator's input, Ca2 the one
    switched to the reference.
    """
    subckt, library = find_subcircuit(text, "integ2")
    found = analyse(subckt, library)
    reach = defaultdict(set)
    for element in subckt.elements:
        for first, second, _ in switches(element, library):
            reach[first].add(second)
            reach[second].add(first)
    sampled, dac = {}, {}
    counts = {"cs2": {}, "ca2": {}, "ci2": {}}
    for (name, side), source in zip(found.sides.items(), inputs):
        to_input = [net for net in side.groups if source in reach[net]]
        to_reference = [net for net in side.groups if reference in reach[net]]
        if len(side.groups) != 2 or len(to_input) != 1 or len(to_reference) != 1 \
                or to_input == to_reference:
            raise NetlistError(f"integ2 side {name}: input plates {sorted(side.groups)} are not "
                               f"one switched to {source} and one to {reference}")
        counts["cs2"][name] = side.groups[to_input[0]][1]
        counts["ca2"][name] = side.groups[to_reference[0]][1]
        counts["ci2"][name] = side.integrating_units
        sampled[name] = (side.groups[to_input[0]][0], to_input[0])
        dac[name] = (side.groups[to_reference[0]][0], to_reference[0])
    units = {key: same_units(f"integ2 {key.capitalize()}", value) for key, value in counts.items()}
    outputs = {name: (side.integrating, side.output) for name, side in found.sides.items()}
    shares = differential(found, {"ci2": ("summing", outputs), "cs2": ("plate", sampled),
                                  "ca2": ("plate", dac)})
    summing = {name: side.summing for name, side in found.sides.items()}
    return Integ2Capacitors(shares["cs2"], shares["ci2"], shares["ca2"], shares["parasitic"],
                            summing, found.sense, units)
