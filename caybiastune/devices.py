"""Mirror devices from a netlist"""

# Standard library only, so that a sign-off bench command can read the netlist under test with any python3.

import dataclasses
import re
from pathlib import Path

MIRROR = "cbt_mirror"
MIRROR_PORTS = ("IIN", "IOUT", "VB", "VDD", "VSS")

# Scale words of SPICE numbers
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A netlist that is missing, garbled, or lacks a device that a figure needs."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float


@dataclasses.dataclass(frozen=True)
class Role:
    """One device of the mirror, such as M1, as series stacks of segments in parallel."""
    name: str
    model: str
    stacks: tuple

    @property
    def squares(self):
        """W/L of the whole device, each stack counted as W over its summed length."""
        return sum(stack[0].w / sum(segment.l for segment in stack) for stack in self.stacks)

    @property
    def segment_lengths(self):
        """The segment lengths in um that the device uses."""
        return sorted({segment.l for stack in self.stacks for segment in stack})

    @property
    def gate_area(self):
        return sum(segment.w * segment.l for stack in self.stacks for segment in stack)


def number(text, where):
    """A SPICE number with its scale word."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def subcircuit_lines(text, name, where):
    """The cards of one subcircuit, with continuation lines joined, as (port names, card lines)."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    inside, ports, body = False, None, []
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise NetlistError(f"{where}: subcircuit {name} is defined twice")
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(card)
    if ports is None:
        raise NetlistError(f"{where}: no subcircuit {name}")
    if inside:
        raise NetlistError(f"{where}: subcircuit {name} has no .ends")
    return ports, body


def transistors(text, models, microns_per_unit, where, name=MIRROR):
    """The kit transistors of a subcircuit, sizes in um.

    models are the kit's transistor names. microns_per_unit turns the netlist's W and L into um: 1 where the
    kit takes um, 1e6 where it takes metres.
    """
    ports, body = subcircuit_lines(text, name, where)
    wanted = {model.lower(): model for model in models}
    found = []
    for card in body:
        words = card.split()
        if words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or nodes[-1].lower() not in wanted:
            continue
        if len(nodes) != 5:
            raise NetlistError(f"{where}: {words[0]} has {len(nodes) - 1} terminals, where a transistor has four")
        parameters = {}
        for word in " ".join(words[1:]).replace(" = ", "=").split():
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: {words[0]} has no {key.upper()}")
        if any(key in parameters for key in ("m", "mult", "nf", "ng")) and any(
                number(parameters[key], where) != 1 for key in ("m", "mult", "nf", "ng") if key in parameters):
            raise NetlistError(f"{where}: {words[0]} has a multiplier or fingers, which the mirror never uses")
        drain, gate, source, bulk = (node.upper() for node in nodes[:4])
        found.append(Device(words[0], drain, gate, source, bulk, wanted[nodes[-1].lower()],
                            number(parameters["w"], where) * microns_per_unit, number(parameters["l"], where) * microns_per_unit))
    if not found:
        raise NetlistError(f"{where}: subcircuit {name} holds no transistor of the kit")
    return [port.upper() for port in ports], found


def stacks_between(devices, gate, low, high, where, role):
    """Series stacks of devices on one gate that start on net low and end on net high.

    Walk from the net that only the wanted device touches, since M2 and M6 share M1's gate and VDD.
    """
    pool = [device for device in devices if device.gate == gate]
    stacks = []
    for first in [device for device in pool if low in (device.drain, device.source)]:
        stack, net, used = [first], ({first.drain, first.source} - {low}).pop(), {first.name}

        # Walk the inner nets of the stack, each of which joins exactly two segments
        while net != high:
            onward = [device for device in pool if device.name not in used and net in (device.drain, device.source)]
            if len(onward) != 1:
                raise NetlistError(f"{where}: {role}: net {net} does not lead on to {high} through one segment")
            stack.append(onward[0])
            used.add(onward[0].name)
            net = ({onward[0].drain, onward[0].source} - {net}).pop()
        if len({(segment.model, segment.w) for segment in stack}) != 1:
            raise NetlistError(f"{where}: {role}: a stack mixes widths or models")
        stacks.append(tuple(stack))
    if not stacks:
        raise NetlistError(f"{where}: {role}: no device on gate {gate} joins {low} to {high}")
    return stacks


def mirror_roles(text, kit, where="netlist"):
    """{'M1': Role, 'M3': Role} of cbt_mirror, found by how the devices connect.

    M3 is the cascode on VB whose drain is IIN, and M1 the devices on gate IIN from VDD to M3's source.
    Names are not used, because an extracted netlist renumbers the devices.
    """
    microns_per_unit = 1e6 if kit.length_scale == "u" else 1.0
    ports, devices = transistors(text, (kit.pfet, kit.nfet), microns_per_unit, where)
    if ports != list(MIRROR_PORTS):
        raise NetlistError(f"{where}: {MIRROR} has ports {' '.join(ports)}, expected {' '.join(MIRROR_PORTS)}")
    pfets = [device for device in devices if device.model == kit.pfet]

    # Find the source net of M3 from the cascodes on IIN
    cascodes = [device for device in pfets if device.gate == "VB" and "IIN" in (device.drain, device.source)]
    sources = {({device.drain, device.source} - {"IIN"}).pop() for device in cascodes}
    if len(sources) != 1:
        raise NetlistError(f"{where}: M3: expected one source net of the cascodes on IIN, found {len(sources)}")
    middle = sources.pop()
    if middle in MIRROR_PORTS:
        raise NetlistError(f"{where}: M3: its source is the port {middle}, not an inner net")

    # Collect the stacks of each role
    roles = {
        "M1": Role("M1", kit.pfet, tuple(stacks_between(pfets, "IIN", middle, "VDD", where, "M1"))),
        "M3": Role("M3", kit.pfet, tuple(stacks_between(pfets, "VB", "IIN", middle, where, "M3"))),
    }
    return roles


def read_mirror(path, kit):
    """mirror_roles of a netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't be read: {error}") from None
    return mirror_roles(text, kit, str(path))


def geometries(text, kit, where="netlist"):
    """Sorted (model, w, l) of every transistor of cbt_mirror, sizes in um, for the device fits."""
    microns_per_unit = 1e6 if kit.length_scale == "u" else 1.0
    devices = transistors(text, (kit.pfet, kit.nfet), microns_per_unit, where)[1]
    return sorted({(device.model, device.w, device.l) for device in devices})
