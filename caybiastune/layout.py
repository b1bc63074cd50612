"""Magic layout writer"""

import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import design as designs
from . import kits

CELL = "cbt_mirror"
PORTS = ["IIN", "IOUT", "VB", "VDD", "VSS"]

# Seconds that one Magic run may take
MAGIC_TIMEOUT_S = 300

# Log text of a Magic command that failed but let the script go on
MAGIC_ERRORS = ("Error", "Unrecognized", "ouldn't", "must be at least")

# Magic set-up of each kit that has a layout
MAGIC_RCFILES = {"sky130": "sky130A/libs.tech/magic/sky130A.magicrc"}

# Shapes that the kit's MOS generator draws around a gate, in um
# A strip is the metal1 on a gate contact, a bar the metal1 on a diffusion contact.
CONTACT_FROM_GATE = 0.145
CONTACT_TO_DIFFUSION_END = 0.145
GATE_CONTACT_FROM_DIFFUSION = {"pfet": 0.32, "nfet": 0.275}
POLY_ABOVE_GATE_CONTACT = 0.165
STRIP_HALF_HEIGHT = 0.115
STRIP_INSET = 0.02
STRIP_MIN_HALF_LENGTH = 0.145
BAR_HALF_WIDTH = 0.115
SEGMENT_MIN_L = 0.26

# Own placement and routing, in um, with some room over the kit's minimum rules
DIFFUSION_SPACE = 0.28
SPACE = 0.16
BUS_WIDTH = 0.32
BUS_PITCH = 0.5
FIRST_BUS_BELOW_DIFFUSION = 0.3
VIA1_SIZE = 0.26
VIA1_PAD = 0.32
VIA2_SIZE = 0.28
VIA2_PAD = 0.37
LINK_WIDTH = 0.4
LINK_PITCH = 0.8
TRACK_INSET = 0.3
BRIDGE_REACH = 0.2
WELL_ENCLOSURE = 0.18
ROW_MARGIN = 0.8
ROW_GAP = 0.2

# Well tap rail, in um
RAIL_INSET = 0.32
TAP_CONTACT_HALF = 0.085
TAP_ENCLOSURE = 0.12
LI_ENCLOSURE = 0.08
MCON_INSET = 0.08
METAL1_END = 0.06
RAIL_HALF_HEIGHT = 0.17

# Farthest that diffusion may lie from a tap contact, in um, with some room under the 15 um of LU.2 and LU.3
LATCHUP_REACH = 14.0

# Magic's drawing grid
GRID = 0.005

# Gate, drain and source of each device, as in the schematic
NETS = {
    "M1": ("IIN", "X1", "VDD"), "M2": ("IIN", "X2", "VDD"), "M6": ("IIN", "D6", "VDD"), "M5": ("VB", "VB", "VDD"),
    "M3": ("VB", "IIN", "X1"), "M4": ("VB", "IOUT", "X2"),
    "M7": ("D6", "D6", "VSS"), "M8": ("D6", "VB", "VSS"),
}


class LayoutError(ValueError):
    """A design that this writer can't draw, or a Magic run that failed."""


@dataclasses.dataclass(frozen=True)
class Unit:
    """One unit device, a series stack of equal segments, sizes in um."""
    role: str
    kind: str
    model: str
    w: float
    l: float
    segments: int

    def __post_init__(self):
        # Below this length the generator moves every other gate contact of a stack to the bottom
        if self.segments > 1 and self.l < SEGMENT_MIN_L:
            raise LayoutError(f"mirror.{self.role}_l: a stack of {self.segments} segments needs segments of at least "
                              f"{SEGMENT_MIN_L} um, not {self.l:g} um")

    @property
    def pitch(self):
        return self.l + 2 * CONTACT_FROM_GATE

    @property
    def span(self):
        return self.segments * self.pitch + 2 * CONTACT_TO_DIFFUSION_END

    @property
    def strip_y(self):
        return self.w / 2 + GATE_CONTACT_FROM_DIFFUSION[self.kind]

    def describe(self):
        stack = f" in {self.segments} segments" if self.segments > 1 else ""
        return f"{self.w:g}/{self.l:g} um{stack}"

    @property
    def cell(self):
        return f"{CELL}_{self.role}"

    @property
    def parameters(self):
        # Put the gate contact on top only, so that every wire below the device is free to leave
        return f"w {self.w:g} l {self.l:g} nf {self.segments} m 1 guard 0 topc 1 botc 0"

    def contacts(self, x):
        """Centres of the two end contacts of a unit centred on x."""
        reach = self.segments * self.pitch / 2
        return x - reach, x + reach

    def strips(self, x):
        """Left and right ends of the gate contact metal, across every segment."""
        # A gate shorter than its contact gets a contact of the minimum size, wider than the gate
        reach = (self.segments - 1) * self.pitch / 2 + max(self.l / 2 - STRIP_INSET, STRIP_MIN_HALF_LENGTH)
        return x - reach, x + reach


@dataclasses.dataclass(frozen=True)
class Slot:
    """One unit's place in a row, with its nets."""
    name: str
    gate: str
    drain: str
    source: str
    flipped: bool = False

    def ends(self):
        """Nets at the left and right end contacts."""
        return (self.source, self.drain) if self.flipped else (self.drain, self.source)


class Script:
    """Magic Tcl commands for one cell, coordinates in um."""

    def __init__(self):
        self.lines = []
        self.units = []
        self.instances = {}
        self.bounds = None

    def say(self, text):
        self.lines.append(f"    # {text}")

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.lines.append(f"    rect {layer} {_um(left)} {_um(bottom)} {_um(right)} {_um(top)}")

        # Grow the bounding box of the painted shapes
        if self.bounds is not None:
            left, bottom = min(left, self.bounds[0]), min(bottom, self.bounds[1])
            right, top = max(right, self.bounds[2]), max(top, self.bounds[3])
        self.bounds = (left, bottom, right, top)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("m1", x, y, VIA1_PAD)
        self.square("m2", x, y, VIA1_PAD)
        self.square("via1", x, y, VIA1_SIZE)

    def via2(self, x, y):
        self.square("m2", x, y, VIA2_PAD)
        self.square("m3", x, y, VIA2_PAD)
        self.square("via2", x, y, VIA2_SIZE)

    def tap_rail(self, kind, left, right, y):
        """A tap strip with its contacts and metal, from left to right at height y."""
        tap, contact = ("nsd", "nsc") if kind == "pfet" else ("psd", "psc")
        first, last = left + TAP_ENCLOSURE, right - TAP_ENCLOSURE
        self.rect(tap, left, y - TAP_CONTACT_HALF - TAP_ENCLOSURE, right, y + TAP_CONTACT_HALF + TAP_ENCLOSURE)
        self.rect(contact, first, y - TAP_CONTACT_HALF, last, y + TAP_CONTACT_HALF)
        self.rect("li", first - LI_ENCLOSURE, y - TAP_CONTACT_HALF - LI_ENCLOSURE,
                  last + LI_ENCLOSURE, y + TAP_CONTACT_HALF + LI_ENCLOSURE)
        self.rect("mcon", first + MCON_INSET, y - TAP_CONTACT_HALF, last - MCON_INSET, y + TAP_CONTACT_HALF)
        self.rect("m1", first + MCON_INSET - METAL1_END, y - RAIL_HALF_HEIGHT,
                  last - MCON_INSET + METAL1_END, y + RAIL_HALF_HEIGHT)

    def device(self, unit, name, x, y, flipped):
        if unit not in self.units:
            self.units.append(unit)
        count = self.instances[name] = self.instances.get(name, 0) + 1
        orientation = "h" if flipped else "{}"
        self.lines.append(f"    place_unit {unit.cell} {orientation} ${unit.role} {_um(x)} {_um(y)} {name}_{count}")

    def label(self, net, layer, x, y):
        self.lines.append(f"    port_label {net} {PORTS.index(net) + 1} {layer} {_um(x)} {_um(y)}")

    def text(self, title):
        """The whole Tcl file."""
        cells = [f"    set {unit.role} [unit_cell {unit.cell} {unit.model} {{{unit.parameters}}} {unit.kind}]"
                 for unit in self.units]
        return TCL.format(title=title, cell=CELL, cells="\n".join(cells), body="\n".join(self.lines))


class Row:
    """A row of unit devices with a gate bus above, metal2 buses below and a well tap rail under them."""

    def __init__(self, name, unit, slots, gate_net, bus_nets, rail_net):
        self.name = name
        self.unit = unit
        self.slots = slots
        self.gate_net = gate_net
        self.bus_nets = list(bus_nets)
        self.rail_net = rail_net
        self.width = len(slots) * (unit.span + DIFFUSION_SPACE) - DIFFUSION_SPACE
        self.x = self.y = 0.0
        self.landings = {net: [] for net in self.bus_nets}
        self.gate_landings = []
        self.well_top = None
        self.top_rail_offset = None

        # Stack the rows of metal, relative to the gate centre
        self.strip_top = unit.strip_y + STRIP_HALF_HEIGHT
        self.poly_top = unit.strip_y + POLY_ABOVE_GATE_CONTACT
        self.gate_bus_low = self.strip_top + SPACE
        self.gate_bus_high = self.gate_bus_low + BUS_WIDTH
        first_bus = -unit.w / 2 - FIRST_BUS_BELOW_DIFFUSION - BUS_WIDTH / 2
        self.bus_offsets = {net: first_bus - index * BUS_PITCH for index, net in enumerate(self.bus_nets)}
        lowest_pad = min(self.bus_offsets.values(), default=first_bus + BUS_PITCH) - VIA1_PAD / 2
        self.rail_offset = lowest_pad - SPACE - RAIL_HALF_HEIGHT
        self.tap_bottom_offset = self.rail_offset - TAP_CONTACT_HALF - TAP_ENCLOSURE

    @property
    def reach(self):
        """Distance from the top of the diffusion to the tap contacts of the rail below."""
        return self.unit.w / 2 - (self.rail_offset + TAP_CONTACT_HALF)

    def add_top_rail(self):
        """Put a second tap rail above the gate bus, for diffusion out of reach of the rail below."""
        self.top_rail_offset = self.gate_bus_high + SPACE + RAIL_HALF_HEIGHT

    def place(self, x, y):
        """Put the left diffusion end at x and the gate centres at y."""
        self.x, self.y = x, y

    @property
    def left(self):
        return self.x - ROW_MARGIN

    @property
    def right(self):
        return self.x + self.width + ROW_MARGIN

    @property
    def top(self):
        """Top of the n-well, or of the rail or poly of an NMOS row."""
        if self.well_top is not None:
            return self.well_top
        if self.top_rail_offset is not None:
            top = self.top_rail_y + TAP_CONTACT_HALF + TAP_ENCLOSURE
        else:
            top = self.y + self.poly_top
        return top + WELL_ENCLOSURE if self.unit.kind == "pfet" else top

    @property
    def diffusion(self):
        """Bottom and top of the diffusion."""
        return self.y - self.unit.w / 2, self.y + self.unit.w / 2

    @property
    def bottom(self):
        well = WELL_ENCLOSURE if self.unit.kind == "pfet" else 0.0
        return self.y + self.tap_bottom_offset - well

    @property
    def rail_y(self):
        return self.y + self.rail_offset

    @property
    def top_rail_y(self):
        return self.y + self.top_rail_offset

    @property
    def gate_bus_y(self):
        return self.y + (self.gate_bus_low + self.gate_bus_high) / 2

    def bus_y(self, net):
        return self.y + self.bus_offsets[net]

    def centres(self):
        step = self.unit.span + DIFFUSION_SPACE
        return [self.x + self.unit.span / 2 + index * step for index in range(len(self.slots))]

    def centre_of(self, name):
        """Gate centre of the one slot of this name."""
        found = [x for slot, x in zip(self.slots, self.centres()) if slot.name == name]
        if len(found) != 1:
            raise LayoutError(f"row {self.name}: expected one {name}, found {len(found)}")
        return found[0]

    def draw(self, script):
        unit = self.unit
        script.say(f"Draw row {self.name}: {' '.join(slot.name for slot in self.slots)}")
        strip_low = self.y + unit.strip_y - STRIP_HALF_HEIGHT
        strip_high = self.y + self.strip_top
        gate_ends = list(self.gate_landings)
        for slot, x in zip(self.slots, self.centres()):

            # Place the unit
            script.device(unit, slot.name, x, self.y, slot.flipped)
            strip_left, strip_right = unit.strips(x)

            # Join the segment gates
            if unit.segments > 1:
                script.rect("m1", strip_left, strip_low, strip_right, strip_high)

            # Join the gate to the gate bus, or else bridge it to the end contacts on its net
            # A bridge stops short of the next contact, which is on another net in a short gate.
            # A dummy gets one bridge over its whole length, which also ties the contacts between its segments,
            # so that every segment is shorted and LVS drops it.
            if slot.gate == self.gate_net:
                script.rect("m1", strip_left, strip_low, strip_right, self.y + self.gate_bus_high)
                gate_ends += [strip_left, strip_right]
            else:
                bridge = []
                for side, contact, net in zip((-1, 1), unit.contacts(x), slot.ends()):
                    if net == slot.gate:
                        strip_end = strip_left if side < 0 else strip_right
                        inward = min(abs(strip_end - contact) + BRIDGE_REACH, unit.pitch - BAR_HALF_WIDTH - SPACE)
                        bridge += [contact + side * BAR_HALF_WIDTH, contact - side * inward]
                if not bridge:
                    raise LayoutError(f"row {self.name}: {slot.name}'s gate {slot.gate} has no route")
                script.rect("m1", min(bridge), self.y + unit.w / 2 - BRIDGE_REACH, max(bridge), strip_high)

            # Run each end contact down to its bus or to the rail
            for contact, net in zip(unit.contacts(x), slot.ends()):
                if net == self.rail_net:
                    bottom = self.rail_y
                elif net in self.bus_offsets:
                    bottom = self.bus_y(net)
                    script.via1(contact, bottom)
                    self.landings[net].append(contact)
                else:
                    raise LayoutError(f"row {self.name}: {slot.name}'s net {net} has no bus")
                script.rect("m1", contact - BAR_HALF_WIDTH, self.y, contact + BAR_HALF_WIDTH, bottom)

        # Draw the gate bus, wide enough for a via at either end
        pad = VIA2_PAD / 2
        if gate_ends:
            script.rect("m1", min(gate_ends) - pad, self.y + self.gate_bus_low,
                        max(gate_ends) + pad, self.y + self.gate_bus_high)

        # Draw the metal2 buses
        for net, xs in self.landings.items():
            if xs:
                y = self.bus_y(net)
                script.rect("m2", min(xs) - pad, y - BUS_WIDTH / 2, max(xs) + pad, y + BUS_WIDTH / 2)

        # Draw the tap rail
        script.tap_rail(unit.kind, self.left + RAIL_INSET, self.right - RAIL_INSET, self.rail_y)

        # Draw the rail above, strapped to the one below at both ends of the row
        if self.top_rail_offset is not None:
            script.tap_rail(unit.kind, self.left + RAIL_INSET, self.right - RAIL_INSET, self.top_rail_y)
            self.strap(script, self.top_rail_y, ends=(0, 1))

        # Draw the n-well
        if unit.kind == "pfet":
            script.rect("nwell", self.left, self.bottom, self.right, self.top)

    def strap(self, script, y, ends):
        """Join the rail to height y in metal1 at the row's left end (0), right end (1) or both."""
        for end in ends:
            x = self.right - RAIL_INSET - RAIL_HALF_HEIGHT if end else self.left + RAIL_INSET + RAIL_HALF_HEIGHT
            script.rect("m1", x - RAIL_HALF_HEIGHT, self.rail_y, x + RAIL_HALF_HEIGHT, y)


@dataclasses.dataclass
class Link:
    """A metal3 wire down the cell that joins one net across rows."""
    net: str
    x: float
    stops: list = dataclasses.field(default_factory=list)

    def via(self, row):
        """Stop on a row's metal2 bus."""
        row.landings[self.net].append(self.x)
        self.stops.append(("via2", row.bus_y(self.net)))

    def gate(self, row):
        """Stop on a row's metal1 gate bus."""
        row.gate_landings.append(self.x)
        self.stops.append(("stack", row.gate_bus_y))

    def draw(self, script):
        ys = [y for _, y in self.stops]
        script.say(f"Link {self.net}")
        script.rect("m3", self.x - LINK_WIDTH / 2, min(ys) - VIA2_PAD / 2,
                    self.x + LINK_WIDTH / 2, max(ys) + VIA2_PAD / 2)
        for kind, y in self.stops:
            if kind == "stack":
                script.via1(self.x, y)
            script.via2(self.x, y)


@dataclasses.dataclass
class Track:
    """A metal2 wire across the cell that joins the links of one net at two places."""
    start: Link
    end: Link
    y: float

    def __post_init__(self):
        for link in (self.start, self.end):
            link.stops.append(("via2", self.y))

    def draw(self, script):
        script.say(f"Track {self.start.net}")
        left, right = sorted((self.start.x, self.end.x))
        script.rect("m2", left - VIA2_PAD / 2, self.y - BUS_WIDTH / 2, right + VIA2_PAD / 2, self.y + BUS_WIDTH / 2)


# The other device of the matched pair
PARTNER = {"M1": "M2", "M2": "M1"}


def common_centroid(names, key, count):
    """One half of a mirrored row: each name count // 2 times, in turn."""
    if count % 2:
        raise LayoutError(f"mirror.{key}: {' and '.join(names)} can't have {count} units each in a mirrored, "
                          f"common-centroid row; use an even number")
    return [name for _ in range(count // 2) for name in names]


def cross_coupled(count):
    """Matched units of the upper and lower mirror rows, left to right, without the centre column.

    Every column holds one unit of M1 and one of M2, so both centroids fall on the centre of the array
    as long as each row holds count // 2 units of each.
    """
    if count % 2:
        raise LayoutError(f"mirror.units: M1 and M2 can't have {count} units each in two cross-coupled rows "
                          f"with M5 at the centre; use an even number")

    # Alternate M1 and M2 over the left half
    half = ["M1" if index % 2 == 0 else "M2" for index in range(count // 2)]

    # Mirror the left half into the right, and swap M1 and M2 in it where the half has an odd count
    # A plain mirror of an odd half would put one unit too many of M1 in the upper row. With the swap,
    # the centroid of each row is off centre but the centroid of the two rows is not.
    right = half[::-1]
    if len(half) % 2:
        right = [PARTNER[name] for name in right]
    upper = half + right
    return upper, [PARTNER[name] for name in upper]


def sequences(mirror):
    """Unit names of each row by row name, left to right, dummies included."""
    upper, lower = cross_coupled(mirror["units"])
    middle = len(upper) // 2
    upper_row = ["dummy"] + upper[:middle] + ["M5"] + upper[middle:] + ["dummy"]
    lower_row = ["dummy"] + lower[:middle] + ["dummy"] + lower[middle:] + ["dummy"]
    half = common_centroid(["M3", "M4"], "cascode_units", mirror["cascode_units"])
    cascode_row = ["dummy"] + half + half[::-1] + ["dummy"]

    # Line up the feed units, which are common-centroid for any count as M6 is alone in its row
    feed_row = ["dummy"] + ["M6"] * mirror["feed_units"] + ["dummy"]

    # Mirror the NMOS pair too where its count allows, else alternate
    turns = mirror["turn_units"]
    if turns % 2 == 0:
        half = common_centroid(["M7", "M8"], "turn_units", turns)
        turn_row = half + half[::-1]
    else:
        turn_row = ["M7", "M8"] * turns
    return {"upper": upper_row, "lower": lower_row, "cascode": cascode_row, "feed": feed_row,
            "turn": ["dummy"] + turn_row + ["dummy"]}


def slots(names, rail):
    """Slots for one row, with the right half mirrored and every dummy on the rail."""
    result = []
    for index, name in enumerate(names):
        gate, drain, source = NETS.get(name, (rail, rail, rail))
        result.append(Slot(name, gate, drain, source, flipped=index >= len(names) / 2))
    return result


def build(kit, design):
    """The Magic script that draws the mirror, and its rows by name."""
    # Size the four unit devices
    mirror = design["mirror"]
    unit = Unit("unit", "pfet", kit.pfet, mirror["unit_w"], mirror["unit_l"], mirror["unit_segments"])
    cascode = Unit("cascode", "pfet", kit.pfet, mirror["cascode_w"], mirror["cascode_l"], mirror["cascode_segments"])
    feed = Unit("feed", "pfet", kit.pfet, mirror["feed_w"], mirror["feed_l"], mirror["feed_segments"])
    turn = Unit("turn", "nfet", kit.nfet, mirror["turn_w"], mirror["turn_l"], mirror["turn_segments"])

    # Lay out the five rows
    names = sequences(mirror)
    upper = Row("upper", unit, slots(names["upper"], "VDD"), "IIN", ["X1", "X2", "VB"], "VDD")
    lower = Row("lower", unit, slots(names["lower"], "VDD"), "IIN", ["X1", "X2"], "VDD")
    middle = Row("cascode", cascode, slots(names["cascode"], "VDD"), "VB", ["X1", "X2", "IIN", "IOUT"], "VDD")
    feeder = Row("feed", feed, slots(names["feed"], "VDD"), "IIN", ["D6"], "VDD")
    bottom = Row("turn", turn, slots(names["turn"], "VSS"), "D6", ["D6", "VB"], "VSS")
    rows = (upper, lower, middle, feeder, bottom)

    # Give the rows with nothing above them a second rail where their diffusion reaches too far from the rail below
    # The lower mirror row and the feed row have a rail close above them, but nothing is above the NMOS row.
    for row in (upper, middle):
        if row.reach > LATCHUP_REACH:
            row.add_top_rail()
    if bottom.reach > LATCHUP_REACH:
        raise LayoutError(f"mirror.turn_w: the NMOS row's diffusion reaches {bottom.reach:.2f} um from its tap rail, "
                          f"over the {LATCHUP_REACH:g} um that this writer keeps under LU.2")

    # Stack the two mirror rows, with the lower row's gate bus just under the upper row's rail
    upper.place(ROW_MARGIN, 0.0)
    lower.place(ROW_MARGIN, upper.rail_y - RAIL_HALF_HEIGHT - ROW_GAP - lower.gate_bus_high)
    lower.well_top = upper.bottom

    # Leave a channel right of the mirror rows for the links of X1, X2 and VB
    channel = [upper.right + (index + 0.5) * LINK_PITCH for index in range(3)]
    side = upper.right + len(channel) * LINK_PITCH

    # Stack the cascode, feed and turn rows in a column right of the channel
    # The tops of the cascode and upper mirror diffusions line up, so that the tracks between the two
    # can run at one height over both.
    middle.place(side + ROW_MARGIN, upper.y + (unit.w - cascode.w) / 2)
    feeder.place(side + ROW_MARGIN, middle.rail_y - RAIL_HALF_HEIGHT - ROW_GAP - feeder.gate_bus_high)
    feeder.well_top = middle.bottom
    bottom.place(side + ROW_MARGIN, feeder.rail_y - RAIL_HALF_HEIGHT - ROW_GAP - bottom.gate_bus_high)

    # Join the two mirror rows, IIN over their right dummies and the rest in the channel
    iin = Link("IIN", upper.centres()[-1])
    x1, x2, vb = (Link(net, x) for net, x in zip(("X1", "X2", "VB"), channel))
    for row in (upper, lower):
        iin.gate(row)
        x1.via(row)
        x2.via(row)
    vb.via(upper)

    # Link the rows of the column, IIN and D6 at the middle of the feed row and the rest spread over the cascode row
    # The IIN link ends at the feed row's gate bus and the D6 link starts at the bus below, so the two can share a place.
    feed_x = feeder.centres()[len(feeder.slots) // 2]
    free = [x for x in middle.centres() if abs(x - feed_x) >= LINK_PITCH]
    spread = [free[len(free) * quarter // 4] for quarter in (1, 2, 3)]
    side_iin, d6 = Link("IIN", feed_x), Link("D6", feed_x)
    side_x1, side_x2, side_vb = (Link(net, x) for net, x in zip(("X1", "X2", "VB"), spread))
    side_iin.via(middle)
    side_iin.gate(feeder)
    side_x1.via(middle)
    side_x2.via(middle)
    side_vb.gate(middle)
    side_vb.via(bottom)
    d6.via(feeder)
    d6.gate(bottom)
    d6.via(bottom)
    links = [iin, x1, x2, vb, side_iin, side_x1, side_x2, side_vb, d6]

    # Run one metal2 track per net from the mirror rows to the column, over the diffusion of both
    # The diffusion is the only height free of metal2 along the whole way.
    band_bottom = max(upper.diffusion[0], middle.diffusion[0])
    band_top = min(upper.diffusion[1], middle.diffusion[1])
    pairs = [(iin, side_iin), (x1, side_x1), (x2, side_x2), (vb, side_vb)]
    heights = [band_top - TRACK_INSET - index * BUS_PITCH for index in range(len(pairs))]
    if heights[-1] - VIA2_PAD / 2 < band_bottom:
        key = "unit_w" if unit.w < cascode.w else "cascode_w"
        raise LayoutError(f"mirror.{key}: the {len(pairs)} tracks between the mirror rows and the cascode row need "
                          f"diffusion at least {band_top - heights[-1] + VIA2_PAD / 2:.2f} um wide in both")
    tracks = [Track(start, end, y) for (start, end), y in zip(pairs, heights)]

    # Draw the rows, links and tracks
    script = Script()
    for row in rows:
        row.draw(script)
    for wire in links + tracks:
        wire.draw(script)

    # Strap the VDD rails, the lower mirror row's at both ends and the feed row's at its right end
    script.say("Strap the VDD rails")
    lower.strap(script, upper.rail_y, ends=(0, 1))
    feeder.strap(script, middle.rail_y, ends=(1,))

    # Join the rails of the upper mirror row and the cascode row by a strap down the middle of the channel
    # Each metal1 rail ends inside its tap, so the stubs reach in past both ends. The strap keeps to the channel,
    # which holds no other metal1, as the rails can lie far apart.
    reach_in = RAIL_INSET + 2 * RAIL_HALF_HEIGHT
    strap = (upper.right + side) / 2
    script.rect("m1", upper.right - reach_in, upper.rail_y - RAIL_HALF_HEIGHT,
                strap + RAIL_HALF_HEIGHT, upper.rail_y + RAIL_HALF_HEIGHT)
    script.rect("m1", strap - RAIL_HALF_HEIGHT, middle.rail_y - RAIL_HALF_HEIGHT,
                side + reach_in, middle.rail_y + RAIL_HALF_HEIGHT)
    script.rect("m1", strap - RAIL_HALF_HEIGHT, min(upper.rail_y, middle.rail_y) - RAIL_HALF_HEIGHT,
                strap + RAIL_HALF_HEIGHT, max(upper.rail_y, middle.rail_y) + RAIL_HALF_HEIGHT)

    # Fill the channel with n-well, so that the wells of the four PMOS rows make one
    script.say("Join the n-wells")
    script.rect("nwell", upper.right, max(lower.bottom, feeder.bottom), side, min(upper.top, middle.top))

    # Label the ports
    script.say("Label the ports")
    script.label("IIN", "m1", upper.centres()[1], upper.gate_bus_y)
    script.label("IOUT", "m2", min(middle.landings["IOUT"]), middle.bus_y("IOUT"))
    script.label("VB", "m3", side_vb.x, (middle.gate_bus_y + bottom.bus_y("VB")) / 2)
    script.label("VDD", "m1", upper.x, upper.rail_y)
    script.label("VSS", "m1", bottom.x, bottom.rail_y)
    return script, {row.name: row for row in rows}


def run_magic(magic, rcfile, tcl, out):
    """Run Magic in batch on one script, and return its log."""
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
    try:
        done = subprocess.run(command, cwd=out, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic took over {MAGIC_TIMEOUT_S} s on {tcl}") from None
    log = done.stdout + done.stderr
    (out / f"{CELL}.magic.log").write_text(log)

    # Catch errors that Magic reports without an exit code
    errors = [line for line in log.splitlines() if any(text in line for text in MAGIC_ERRORS)]
    if done.returncode != 0 or errors or f"{CELL}: done" not in log:
        shown = "\n".join(errors[:12] or log.strip().splitlines()[-12:])
        raise LayoutError(f"magic failed on {tcl} (exit {done.returncode}), see {CELL}.magic.log:\n{shown}")
    return log


def write(kit_name, root=".", out=None):
    """Draw the mirror of one kit. Returns the written .mag and .gds paths."""
    kit = kits.kit(kit_name)
    out = Path(out or Path(root, "build", kit.name))

    # Find Magic and the kit's set-up
    if kit.name not in MAGIC_RCFILES:
        raise LayoutError(f"kit {kit.name} has no layout writer; only {', '.join(MAGIC_RCFILES)} has")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk_root, MAGIC_RCFILES[kit.name])
    if not rcfile.is_file():
        raise LayoutError(f"{rcfile}: no Magic set-up for kit {kit.name}")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on the PATH")

    # Write the script from the design's sizes
    script, rows = build(kit, designs.load(kit.name, root))
    for name, row in rows.items():
        print(f"layout: row {name}, W/L {row.unit.describe()}: {' '.join(slot.name for slot in row.slots)}", flush=True)
    out.mkdir(parents=True, exist_ok=True)
    tcl = out / f"{CELL}.tcl"
    tcl.write_text(script.text(f"{CELL}, drawn by caybiastune.layout from design/{kit.name}.toml. Do not edit."))
    print(f"layout: wrote {tcl}", flush=True)

    # Remove old outputs, so that Magic can't load a stale cell and a stale file can't pass for a new one
    mag, gds = out / f"{CELL}.mag", out / f"{CELL}.gds"
    for path in [*out.glob(f"{CELL}*.mag"), gds]:
        path.unlink(missing_ok=True)

    # Run Magic
    print(f"layout: running magic on {tcl.name} (time-out {MAGIC_TIMEOUT_S} s)", flush=True)
    started = time.monotonic()
    log = run_magic(magic, rcfile, tcl, out)
    for line in log.splitlines():
        if line.startswith(f"{CELL}:"):
            print(f"layout: magic: {line.removeprefix(f'{CELL}:').strip()}", flush=True)

    # Check the outputs
    missing = [str(path) for path in (mag, gds) if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise LayoutError(f"magic wrote no {', '.join(missing)}")
    print(f"layout: wrote {mag} and {gds} in {time.monotonic() - started:.1f} s", flush=True)
    return mag, gds


def _um(value):
    """A length on Magic's grid, in um."""
    return f"{round(value / GRID) * GRID:.3f}"


TCL = """\
# {title}

# Paint one rectangle, corners in um
proc rect {{layer x1 y1 x2 y2}} {{
    box values ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    paint $layer
}}

# Draw one unit device in a cell of its own, and return its gate centre in um
# The generator centres the device's bounding box, which is off the gate when the gate contact is on one side only.
proc unit_cell {{cell model parameters gate}} {{
    load $cell -silent
    box values 0 0 0 0
    sky130::${{model}}_draw [dict merge [sky130::${{model}}_defaults] $parameters]
    box values -1000um -1000um 1000um 1000um
    select area $gate
    set bounds [select bbox]
    select clear
    save $cell
    set x [expr {{([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}}]
    set y [expr {{([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}}]
    return [list [magic::i2u $x] [magic::i2u $y]]
}}

# Place one unit with its gate centred on x y
proc place_unit {{cell orientation centre x y instance}} {{
    box values 0 0 0 0
    getcell $cell {{*}}$orientation child [lindex $centre 0]um [lindex $centre 1]um parent ${{x}}um ${{y}}um
    identify $instance
}}

# Label one port on a small square of metal
proc port_label {{net index layer x y}} {{
    box values [expr {{$x - 0.1}}]um [expr {{$y - 0.1}}]um [expr {{$x + 0.1}}]um [expr {{$y + 0.1}}]um
    label $net c $layer
    select area label
    port make $index
    select clear
}}

# Draw the unit cells, then the cell
proc draw {{}} {{
{cells}
    load {cell} -silent
{body}
}}

# Keep DRC off while painting, and check with the full rules
# The kit's default rules are the fast ones, which leave out the latch-up reach of LU.2 and LU.3.
drc off
drc style drc(full)

# Draw, check, save and stream, and quit with an error code on any failure
if {{[catch {{
    draw
    select top cell
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    puts "{cell}: [format {{%.2f x %.2f um, %.0f um2}} $width $height [expr {{$width * $height}}]]"
    drc on
    drc check
    drc catchup
    puts "{cell}: [drc listall count total] errors in Magic's full DRC"
    save {cell}
    gds write {cell}
}} message]}} {{
    puts stderr "{cell}: error: $message"
    exit 1
}}
puts "{cell}: done"
quit -noprompt
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caybiastune.layout",
                                     description="Draws the mirror layout with Magic.")
    parser.add_argument("kit")
    parser.add_argument("--out", help="folder for the .tcl, .mag and .gds (default: build/KIT)")
    arguments = parser.parse_args(argv)

    # Draw the cell
    try:
        write(arguments.kit, out=arguments.out)
    except (kits.KitError, designs.DesignError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 2
    except LayoutError as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
