"""Half circuits and the loop-gain probe"""

# Standard library only, so that a sign-off bench command can run it with any python3.

import dataclasses
import os
from collections import defaultdict

from .devices import NetlistError, number

GROUND = "0"

# An AC short that is open at DC: 1 F from a net to ground is 6 S at 1 Hz, nine decades above any conductance of
# the core, and it leaves the operating point alone.
AC_GROUND_F = 1.0

# Time constant of the hold that lets the differential mirror of a net follow at DC but not in AC, 1e9 s
HOLD_OHM = 1e9
HOLD_F = 1.0


@dataclasses.dataclass(frozen=True)
class Element:
    """One element of a flat netlist. A MOS device has the nets (drain, gate, source, bulk), the others two nets."""
    name: str
    kind: str
    nets: tuple
    model: str = ""
    value: str = ""

    def card(self):
        """The SPICE line of the element."""
        nets = " ".join(spice_name(net) for net in self.nets)
        if self.kind == "mos":
            return f"X{spice_name(self.name)} {nets} {self.model} {self.value}"
        return f"{self.kind.upper()}{spice_name(self.name)} {nets} {self.value}"


@dataclasses.dataclass
class Pairing:
    """The mirror of every net, which side each side net is on, and the element pairs of a symmetric circuit."""
    mirror: dict
    side: dict
    pairs: list
    plane: list
    crossing: list

    def is_plane(self, net):
        """Whether a net of the paired circuit lies on the symmetry plane."""
        return self.mirror.get(net) == net


@dataclasses.dataclass
class Half:
    """A written half circuit: its elements and a line for each branch that crosses the plane."""
    mode: str
    elements: list
    notes: list


class HalvesError(NetlistError):
    """A circuit that can't be split into halves, or a probe that can't be inserted."""


def spice_name(name):
    """A flat name that ngspice takes, with the hierarchy's dots turned into underscores."""
    return name.replace(".", "_")


# Reading ------------------------------------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, all in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing to continue: {raw.strip()[:60]}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_cells(text):
    """{subcircuit name: (ports, lines)} of every .subckt in a netlist."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt open")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    if not cells:
        raise NetlistError("no .subckt in the netlist")
    return cells


def flatten(cells, cell, prefix, connections, models):
    """The flat elements of one instance of a cell, with its ports on the nets that connections gives.

    Nets and names inside the instance get the prefix, such as 'x1.', and a kit device is a MOS element.
    """
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")
    ports, lines = cells[cell]
    if len(ports) != len(connections):
        raise NetlistError(f"{prefix}: {cell} has {len(ports)} ports, the instance gives {len(connections)} nets")
    local = dict(zip(ports, connections))

    def net(name):
        if name in ("0", "gnd"):
            return GROUND
        return local.get(name, prefix + name)

    elements = []
    for line in lines:
        words = line.split()
        name, kind = words[0], words[0][0]
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = " ".join(word for word in words[1:] if "=" in word)
            target, nodes = plain[-1], plain[:-1]
            if target in cells:
                elements += flatten(cells, target, f"{prefix}{name}.", [net(node) for node in nodes], models)
            elif target in models:
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix}{name}: a {target} needs 4 nets, found {len(nodes)}")
                elements.append(Element(prefix + name[1:], "mos", tuple(net(node) for node in nodes), target, parameters))
            else:
                raise NetlistError(f"{prefix}{name}: {target} is neither a subcircuit nor a device of the kit")
        elif kind in "cr":
            if len(words) < 4:
                raise NetlistError(f"{prefix}{name}: a {kind.upper()} needs two nets and a value")
            elements.append(Element(prefix + name[1:], kind, (net(words[1]), net(words[2])), value=words[3]))
        elif kind == ".":
            continue
        else:
            raise NetlistError(f"{prefix}{name}: the element kind {kind.upper()} can't be split into halves")
    return elements


# Pairing ------------------------------------------------------------------------------------------------------------

def _sizes(element):
    """What two elements must share to be mirror images: kind, model and sizes."""
    return element.kind, element.model, element.value


def _orders(element):
    """The orders in which an element's nets may be read, drain and source or the two terminals swapped."""
    if element.kind == "mos":
        drain, gate, source, bulk = element.nets
        return [(drain, gate, source, bulk), (source, gate, drain, bulk)]
    if element.kind in "cr":
        return [element.nets, element.nets[::-1]]
    return [element.nets]


def _roles(element, net):
    """The terminals of an element on a net, with a MOS's drain and source and a two-terminal's ends alike."""
    if element.kind == "mos":
        names = ("channel", "gate", "channel", "bulk")
    elif element.kind in "cr":
        names = ("end", "end")
    else:
        names = tuple(f"terminal{index}" for index in range(len(element.nets)))
    return tuple(sorted(name for name, each in zip(names, element.nets) if each == net))


def _signatures(elements):
    """{net: the sorted sizes and terminals of every element on it}, which a net and its mirror must share."""
    found = defaultdict(list)
    for element in elements:
        for net in set(element.nets):
            found[net].append((_sizes(element), _roles(element, net)))
    return {net: sorted(entries, key=repr) for net, entries in found.items()}


def _match(element, candidate, mirror):
    """The nets that pairing element with candidate would infer, or None where they don't mirror each other."""
    for order in _orders(candidate):
        inferred = {}
        for mine, theirs in zip(element.nets, order):
            known = mirror.get(mine, inferred.get(mine))
            if known is None:
                inferred[mine] = theirs
            elif known != theirs:
                break
        else:
            return inferred
    return None


def pair(elements, seeds):
    """Pair the a and b elements and nets of a symmetric circuit, starting from the seed net pairs (a, b).

    The pairing walks out from the seeds. An element on a known side net must have exactly one kind of mirror among
    the elements of its sizes, and that mirror gives the mirrors of its other nets. Nets that the walk does not reach
    lie on the symmetry plane. An element that does not pair is an error that names it.
    """
    mirror, side = {}, {}
    for a, b in seeds:
        for net, other, where in ((a, b, "a"), (b, a, "b")):
            if mirror.get(net, other) != other:
                raise HalvesError(f"seed nets {a} and {b}: {net} is already paired with {mirror[net]}")
            mirror[net], side[net] = other, where
    on_net = defaultdict(list)
    for element in elements:
        for net in set(element.nets):
            on_net[net].append(element)
    by_sizes = defaultdict(list)
    for element in elements:
        by_sizes[_sizes(element)].append(element)
    signatures = _signatures(elements)

    # Walk out from the seeds
    partner = {}
    queue = [net for a, b in seeds for net in (a, b)]
    deferred = []
    while queue or deferred:
        if not queue:
            progress = [element for element in deferred if element.name not in partner]
            if not progress:
                break
            if not _pair_deferred(progress, partner, mirror, side, by_sizes, queue, signatures):

                # Take any of twins that no later net tells apart, such as the segments of parallel stacks
                first = min(progress, key=lambda element: element.name)
                if not _pair_one(first, partner, mirror, side, by_sizes, queue, signatures, twins=True):
                    names = ", ".join(sorted(element.name for element in progress)[:6])
                    raise HalvesError(f"the mirrors of these elements are ambiguous: {names}")
            deferred = [element for element in progress if element.name not in partner]
            continue
        net = queue.pop(0)
        for element in on_net[net]:
            if element.name in partner:
                continue
            if not _pair_one(element, partner, mirror, side, by_sizes, queue, signatures):
                deferred.append(element)

    # Put every net that the walk did not reach on the plane
    for element in elements:
        for net in element.nets:
            mirror.setdefault(net, net)

    # Sort the elements into pairs, plane elements and crossing branches
    pairs, plane, crossing, unpaired = [], [], [], []
    for element in elements:
        other = partner.get(element.name)
        if other is None:
            if _match(element, element, mirror) is not None and all(mirror[net] == net for net in element.nets):
                plane.append(element)
            else:
                unpaired.append(element.name)
        elif other == element.name:
            crossing.append(element)
        elif element.name < other:
            pairs.append((element.name, other))
    if unpaired:
        raise HalvesError(f"{len(unpaired)} elements have no mirror: {', '.join(sorted(unpaired)[:8])}")
    _orient(elements, mirror, side, seeds, crossing)
    return Pairing(mirror, side, pairs, plane, crossing)


def _orient(elements, mirror, side, seeds, crossing):
    """Put side nets that a channel joins on one side, so that a half crosses the plane only at gates.

    The walk names sides in the order it meets nets, and a core whose inputs are crossed, such as the second core of
    the section, is met from both of its sides. Nets joined through a drain, source, bulk or two-terminal branch
    form a group. The group of each seed's a net is side a, and every other group takes the walk's side of its
    least net. A group that holds a net and its mirror keeps the walk's sides.
    """
    root = {net: net for net in side}

    def find(net):
        while root[net] != net:
            net = root[net]
        return net

    skip = {element.name for element in crossing}
    for element in elements:
        if element.name in skip:
            continue
        channel = [net for index, net in enumerate(element.nets) if net in side and (element.kind != "mos" or index != 1)]
        for net in channel[1:]:
            one, two = find(channel[0]), find(net)
            if one != two:
                root[two] = one
    groups = defaultdict(set)
    for net in side:
        groups[find(net)].add(net)

    # Orient each pair of mirror groups once
    done = set()
    order = [find(a) for a, _ in seeds] + sorted(groups, key=lambda key: min(groups[key]))
    for key in order:
        if key in done:
            continue
        other = find(mirror[next(iter(groups[key]))])
        if other == key:
            continue
        if {find(mirror[net]) for net in groups[key]} != {other}:
            continue
        here = "a" if key in order[:len(seeds)] else side[min(groups[key])]
        there = "b" if here == "a" else "a"
        for net in groups[key]:
            side[net] = here
        for net in groups[other]:
            side[net] = there
        done |= {key, other}


def _pair_one(element, partner, mirror, side, by_sizes, queue, signatures, twins=False):
    """Pair one element with a mirror whose nets all agree, and queue the side nets that it infers.

    A net and the net it would mirror must carry the same elements in the same terminals, which tells apart the
    segments of a stack whose gates all sit on one side net. With twins, where the walk has stalled, the element
    takes one of several mirrors that differ only in nets the walk has not reached, such as the segments of
    parallel stacks. Any choice gives a mirror image if the rest of the circuit pairs with it, and one that does
    not leaves an element without a mirror, which is an error. The name nearest the element's is taken, so that
    the pairs read alike.
    """
    found = []
    for candidate in by_sizes[_sizes(element)]:
        if candidate.name in partner and candidate.name != element.name:
            continue
        inferred = _match(element, candidate, mirror)
        if inferred is not None and all(signatures[net] == signatures[other] for net, other in inferred.items()):
            found.append((candidate, inferred))
    if not found:
        names = ", ".join(f"{net}={mirror.get(net, '?')}" for net in element.nets)
        raise HalvesError(f"element {element.name} has no mirror with its sizes and the nets {names}")
    if len({tuple(sorted(inferred.items())) for _, inferred in found}) > 1:

        # Prefer the mirrors in the same instance, such as x1. for an element of x1.
        shared = [len(os.path.commonprefix([element.name, candidate.name])) for candidate, _ in found]
        found = [entry for entry, length in zip(found, shared) if length == max(shared)]
        if len({tuple(sorted(inferred.items())) for _, inferred in found}) > 1:
            if not twins:
                return False
            found = [min(found, key=lambda entry: _distance(element.name, entry[0].name))]

    # Take the element itself where it is its own mirror, else the first free one
    candidate, inferred = next(((c, i) for c, i in found if c.name == element.name), found[0])
    partner[element.name] = candidate.name
    partner[candidate.name] = element.name
    here = next((side[net] for net in element.nets if net in side and mirror[net] != net), "a")
    there = "b" if here == "a" else "a"
    for net, other in inferred.items():
        if mirror.get(other, net) != net:
            raise HalvesError(f"element {element.name}: net {other} would mirror both {mirror[other]} and {net}")
        mirror[net], mirror[other] = other, net
        if net != other:
            side[net], side[other] = here, there
            queue.extend([net, other])
    return True


def _distance(name, other):
    """The number of characters in which two names differ, place by place."""
    return sum(a != b for a, b in zip(name, other)) + abs(len(name) - len(other))


def _pair_deferred(elements, partner, mirror, side, by_sizes, queue, signatures):
    """Pair the deferred elements whose mirror is now clear. Returns whether any was paired."""
    paired = False
    for element in elements:
        if element.name not in partner and _pair_one(element, partner, mirror, side, by_sizes, queue, signatures):
            paired = True
    return paired


# Halves -------------------------------------------------------------------------------------------------------------

def half(elements, pairing, mode):
    """The differential ('dm') or common-mode ('cm') half of a paired circuit, after Appendix A of the thesis.

    The half is written at twice its scale, with the plane whole and each side element twice, so that no plane
    device has to be halved. A loop gain is a ratio, which the scale leaves alone, and the operating point is the
    full circuit's. Each pair keeps the element with more nets on side a. In the common-mode half a kept element's
    net on side b is joined to its mirror on side a, and a branch that crosses the plane is opened. In the
    differential half every plane net is held at AC ground by a capacitor that is open at DC, a crossing branch goes
    to that ground at twice its admittance, twice, and a kept element's gate on side b becomes a mirror of its side
    a net that follows it at DC and inverts it in AC, with its current returned the same way.

    The plane stays whole in the differential half too, because the CMFB on it sets the outputs' DC level. Held at
    its levels by ideal sources, the plane left the outputs' balance open, and the SG13G2 outputs rested at 0.443 V,
    157 mV under VCM.
    """
    if mode not in ("dm", "cm"):
        raise HalvesError(f"a half is 'dm' or 'cm', not {mode!r}")
    by_name = {element.name: element for element in elements}
    mirror, side = pairing.mirror, pairing.side
    kept, added, notes, mirrored = [], [], [], set()

    # Keep the a element of each pair, twice
    score = lambda element: sum(side.get(net) == "a" for net in element.nets)
    for first, second in pairing.pairs:
        one, two = by_name[first], by_name[second]
        element = one if score(one) >= score(two) else two
        nets = []
        for index, net in enumerate(element.nets):
            if side.get(net) != "b":
                nets.append(net)
                continue

            # Refuse a differential mirror on a channel, where its held current would carry the branch's signal
            if mode == "dm" and (element.kind != "mos" or index != 1):
                raise HalvesError(f"element {element.name} crosses the plane through a channel at {net}, which the "
                                  f"differential half can't write")
            nets.append(mirror[net] if mode == "cm" else f"{net}.dm")
            mirrored.add(net)
        kept.append(dataclasses.replace(element, nets=tuple(nets)))
        kept.append(dataclasses.replace(element, name=f"{element.name}.twin", nets=tuple(nets)))

    # Open or ground the crossing branches
    for element in pairing.crossing:
        if element.kind not in "cr":
            raise HalvesError(f"element {element.name} crosses the plane and is its own mirror, so it can't be halved")
        if mode == "cm":
            notes.append(f"{element.name}: crosses the plane, opened")
            continue
        net = next(net for net in element.nets if side.get(net) == "a")
        if element.kind == "c":
            value = f"{number(element.value, element.name) * 2:g}"
            added += [Element(element.name, "c", (net, GROUND), value=value), Element(f"{element.name}.twin", "c", (net, GROUND), value=value)]
        else:

            # Keep the resistor's DC path with a plane net of its own, which the AC ground below holds
            added.append(Element(element.name, "r", (net, f"{element.name}.plane"),
                                 value=f"{number(element.value, element.name) / 4:g}"))
            added.append(Element(f"{element.name}.ground", "c", (f"{element.name}.plane", GROUND), value=f"{AC_GROUND_F:g}"))
        notes.append(f"{element.name}: crosses the plane, to AC ground at twice its admittance in the half")

    # Ground the plane in AC and mirror the b nets of the differential half
    plane = list(pairing.plane)
    if mode == "dm":
        plane_nets = sorted({net for element in plane + kept for net in element.nets if pairing.is_plane(net) and net != GROUND})
        added += [Element(f"{net}.acground", "c", (net, GROUND), value=f"{AC_GROUND_F:g}") for net in plane_nets]
        for net in sorted(mirrored):
            added += _inverting_mirror(net, mirror[net])
    return Half(mode, plane + kept + added, notes)


def _inverting_mirror(net, source):
    """Elements that make net.dm follow source at DC and invert it in AC, and return its current the same way.

    Held values pass through a 1e9 s low-pass, so v(net.dm) = 2 v_held(source) - v(source), and the current that
    flows into net.dm comes out of source as 2 i_held - i.
    """
    tag = spice_name(net)
    node, sense, held, current, held_current = (f"{net}.dm", f"{net}.dm_sense", f"{net}.dm_held", f"{net}.dm_i",
                                                f"{net}.dm_iheld")
    return [
        Element(f"{net}.dm_v", "v", (node, sense), value="dc 0"),
        Element(f"{net}.dm_buffer", "e", (f"{net}.dm_in", GROUND), value=f"{spice_name(source)} 0 1"),
        Element(f"{net}.dm_r", "r", (f"{net}.dm_in", held), value=f"{HOLD_OHM:g}"),
        Element(f"{net}.dm_c", "c", (held, GROUND), value=f"{HOLD_F:g}"),
        Element(f"{net}.dm_drive", "b", (sense, GROUND), value=f"v = 2 * v({spice_name(held)}) - v({spice_name(source)})"),
        Element(f"{net}.dm_meter", "h", (current, GROUND), value=f"v{tag}_dm_v 1"),
        Element(f"{net}.dm_ri", "r", (current, held_current), value=f"{HOLD_OHM:g}"),
        Element(f"{net}.dm_ci", "c", (held_current, GROUND), value=f"{HOLD_F:g}"),
        Element(f"{net}.dm_return", "b", (GROUND, source),
                value=f"i = 2 * v({spice_name(held_current)}) - v({spice_name(current)})"),
    ]


# Probe --------------------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Probe:
    """A Tian probe: a voltage source from net to its far side and a current source into net, both AC 0 at rest."""
    name: str
    net: str
    far: str

    @property
    def voltage(self):
        return f"v{spice_name(self.name)}_pv"

    @property
    def current(self):
        return f"i{spice_name(self.name)}_pi"

    def elements(self):
        return [Element(f"{self.name}_pv", "v", (self.far, self.net), value="dc 0 ac 0"),
                Element(f"{self.name}_pi", "i", (GROUND, self.net), value="dc 0 ac 0")]


# Terminals of each kind that draw no current: a MOS gate and the control of a controlled source
SENSES = {"mos": (1,), "g": (2, 3), "e": (2, 3)}
ROLES = {"mos": ("drain", "gate", "source", "bulk"), "g": ("output", "output", "control", "control"),
         "e": ("output", "output", "control", "control")}


def insert_probe(elements, net, name, loads=None):
    """The elements with a probe at net, whose chosen loads move to the far side, and the probe.

    loads picks the elements whose terminals on net move, every element with its gate on net by default. The probe
    goes only where those terminals are gates, or the controls of a controlled source in a test, and a net whose far
    side would hold any other terminal is refused.
    """
    chosen = [element for element in elements if net in element.nets
              and (loads(element) if loads else element.kind == "mos" and element.nets[1] == net)]
    if not chosen:
        raise HalvesError(f"probe {name}: net {net} drives no gate that the probe could move")
    for element in chosen:
        roles = ROLES.get(element.kind, ("terminal",) * len(element.nets))
        bad = [roles[index] for index, there in enumerate(element.nets) if there == net and index not in SENSES.get(element.kind, ())]
        if bad:
            raise HalvesError(f"probe {name}: net {net} would have {element.name}'s {bad[0]} on its far side")
    probe = Probe(name, net, f"{net}.far_{name}")
    moved = {element.name for element in chosen}
    result = []
    for element in elements:
        if element.name in moved:
            element = dataclasses.replace(element, nets=tuple(probe.far if there == net and index in SENSES[element.kind] else there
                                                               for index, there in enumerate(element.nets)))
        result.append(element)
    return result + probe.elements(), probe
