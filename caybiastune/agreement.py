"""Hand-model agreement study"""

import argparse
import concurrent.futures
import dataclasses
import sys
import tempfile
import time
from pathlib import Path

from . import design as designs
from . import devices, kits, knee, ngspice
from .knee import crossing

# Points of the study
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
CODES = (0, 32, 63)

# Largest distance between a hand edge and a sweep edge, in mV
TOLERANCE_MV = 30.0

# Steps of the lone-device sweep and of the VB sweep, in V
DEVICE_STEP_V = 0.001
VB_STEP_V = 0.002

# Reach of the VB sweep past the rail
# The upper edge can lie beyond the rail, up to 1.75 V from it on SG13G2 at ss and -40 C, and a gate below
# ground is fine in simulation (DR-20).
VB_BEYOND_RAIL_V = 0.8

# Saturation voltage that places the first lone-device sweep of each edge
FIRST_GUESS_V = 0.1

# Settling of an edge over the rounds of lone-device sweeps
SETTLED_V = 0.001
MOST_ROUNDS = 8

# Offset units N0 of the architecture's hand budget, for a kit without a design file
# The kit's hand-budget I_u goes with it. Both stand until design/<kit>.toml exists, and then the design file rules.
BUDGET_OFFSET_UNITS = 5

# Resistance from the VB source to VB while it is forced, and while VB is left to M5 and M8
# The source drives VB through a resistor that the run raises to release VB, so that the free operating point
# for the hand model's VG shares the corner's one run. The sweep reads V(VB) itself, not the source.
FORCED_OHMS = 1.0
FREE_OHMS = 1e15

# ngspice runs at once, one a corner
PROCESSES = 3

# Columns of the table
COLUMNS = ("corner", "temp_c", "code", "lower_hand_v", "lower_sweep_v", "lower_diff_mv", "vdsat_bsim_m1_v",
           "upper_hand_v", "upper_sweep_v", "upper_diff_mv", "vdsat_bsim_m3_v")

# Edges of the window, with the device that leaves saturation at each
EDGES = (("lower", "M1"), ("upper", "M3"))


class AgreementError(ValueError):
    """A study that can't be made: a missing input, a sweep that can't be read or an edge that does not settle."""


@dataclasses.dataclass(frozen=True)
class Sweep:
    """The mirror's voltages over one VB sweep, each taken from the rail, in V."""
    vb: tuple
    vg: tuple
    vsd1: tuple
    vsd3: tuple
    vsg3: tuple
    vdsat1: tuple
    vdsat3: tuple

    @property
    def vsb3(self):
        """Source-bulk voltage of M3, whose bulk is VDD."""
        return self.vsd1

    def at(self, name, vb):
        """One voltage of the sweep at vb, interpolated."""
        return interpolate(self.vb, getattr(self, name), vb)


@dataclasses.dataclass(frozen=True)
class Row:
    """One point of the study, with the edges by sweep and by the hand model in V from the rail."""
    corner: str
    temp: int
    code: int
    current: float
    vg: float
    lower_sweep: float | None
    upper_sweep: float | None
    vdsat_m1: float | None
    vdsat_m3: float | None
    lower_hand: float | None = None
    upper_hand: float | None = None


def interpolate(xs, ys, x):
    """ys at x, on the straight line between the two points that bracket it."""
    try:
        return knee.interpolate(xs, ys, x)
    except knee.KneeError as error:
        raise AgreementError(str(error)) from None


def lone_saturation(vds, current, vdd, where):
    """The knee of one lone-device sweep, which must have one."""
    try:
        return knee.knee(vds, current, vdd)
    except knee.KneeError as error:
        raise AgreementError(f"{where}: {error}") from None


def bias_of(sweep, role, vb):
    """(VGS, VSB) of M1 or M3 at vb."""
    if role == "M1":
        return sweep.at("vg", vb), 0.0
    return sweep.at("vsg3", vb), sweep.at("vsb3", vb)


def edge_of(sweep, role, saturation):
    """The vb at which M1 or M3 reaches the saturation voltage, or None where the sweep never does.

    M1 enters saturation as VB falls and VSD1 rises through it, and M3 leaves it as VSD3 falls through it.
    """
    if role == "M1":
        return crossing(sweep.vb, sweep.vsd1, saturation, rising=True)
    return crossing(sweep.vb, sweep.vsd3, saturation, rising=False)


def settle(sweeps, measure, guess=FIRST_GUESS_V, settled=SETTLED_V, most_rounds=MOST_ROUNDS):
    """{(point, role): vb of the edge, or None} for every sweep and both devices.

    measure takes [(point, role, vgs, vsb)] and returns one saturation voltage each, so that a round of every
    edge that still moves costs one run. An edge settles when a round moves it less than settled.
    """
    edges = {}
    for point, sweep in sweeps.items():
        for _, role in EDGES:
            edges[(point, role)] = edge_of(sweep, role, guess)
    moving = [key for key, value in edges.items() if value is not None]

    # Sweep the lone devices at each edge until it stops moving
    for _ in range(most_rounds):
        if not moving:
            return edges
        biases = [(point, role, *bias_of(sweeps[point], role, edges[(point, role)])) for point, role in moving]
        saturations = measure(biases)
        if len(saturations) != len(biases):
            raise AgreementError(f"{len(saturations)} saturation voltages for {len(biases)} lone-device sweeps")
        still = []
        for key, saturation in zip(moving, saturations):
            found = edge_of(sweeps[key[0]], key[1], saturation)
            if found is not None and abs(found - edges[key]) >= settled:
                still.append(key)
            edges[key] = found
        moving = still
    if moving:
        raise AgreementError(f"{len(moving)} edges still moved after {most_rounds} rounds, the first at "
                             f"{moving[0][0]} {moving[0][1]}")
    return edges


def read_sweep(text, vdd, where):
    """A Sweep from the rows of one VB sweep: v(vdd), v(iin), v(vb), v(x1) and the two saturation probes."""
    rows = ngspice.value_rows(text, 6, where)
    expected = round((vdd + VB_BEYOND_RAIL_V) / VB_STEP_V) + 1
    if len(rows) != expected:
        raise AgreementError(f"{where}: {len(rows)} points of the VB sweep, expected {expected}")
    columns = list(zip(*rows))
    rail, gate, bias, inner, vdsat1, vdsat3 = columns

    # Take every voltage from the rail
    sweep = Sweep(vb=tuple(r - b for r, b in zip(rail, bias)), vg=tuple(r - g for r, g in zip(rail, gate)),
                  vsd1=tuple(r - x for r, x in zip(rail, inner)), vsd3=tuple(x - g for x, g in zip(inner, gate)),
                  vsg3=tuple(x - b for x, b in zip(inner, bias)), vdsat1=vdsat1, vdsat3=vdsat3)
    if any(high <= low for low, high in zip(sweep.vb, sweep.vb[1:])):
        raise AgreementError(f"{where}: vb does not rise at every point of the sweep")
    return sweep


def read_free_gate(text, where):
    """VG of the operating point with VB left to M5 and M8, from a row of v(vdd) and v(iin)."""
    rows = ngspice.value_rows(text, 2, where)
    if len(rows) != 1:
        raise AgreementError(f"{where}: {len(rows)} operating points, expected one")
    return rows[0][0] - rows[0][1]


def unit_current(kit, root="."):
    """(unit current in A, offset units) of the kit's DAC, from the hand budget where the kit has no design file."""
    if not Path(root, "design", f"{kit.name}.toml").is_file():
        return kit.budget_unit_current_na * 1e-9, BUDGET_OFFSET_UNITS
    design = designs.load(kit.name, root)
    return design["dac"]["unit_current_na"] * 1e-9, design["dac"]["offset_units"]


def geometry(role):
    """(W, segment lengths from the drain) of the one stack that stands for a role, sizes in um."""
    shapes = {(stack[0].w, tuple(segment.l for segment in stack)) for stack in role.stacks}
    if len(shapes) != 1:
        raise AgreementError(f"{role.name}: its stacks differ in geometry, so no one lone device stands for them")
    return shapes.pop()


def describe(role):
    """A role's stacks and their geometry, for the progress lines."""
    width, lengths = geometry(role)
    return f"{len(role.stacks)} stacks of W = {width:g} um, L = {' + '.join(f'{length:g}' for length in lengths)} um"


def probe(kit, role):
    """The operating-point vector of the saturation voltage of the drain-end segment of a role's first stack."""
    return kit.vdsat_probe.format(device=role.stacks[0][0].name.lower(), model=kit.pfet.lower())


def mirror_deck(kit, corner, cell, roles, points):
    """A deck of the mirror that writes, for each (temp, code, current), the free VG and one VB sweep."""
    vdd = kit.vdd
    probes = [probe(kit, roles["M1"]), probe(kit, roles["M3"])]
    lines = [f"* cbt_mirror VB sweeps at {corner}", *kit.model_lines(corner), cell,
             f"Vsupply vdd 0 {vdd}", "Iin iin 0 0", f"Vout iout 0 {vdd / 2}",
             "Vforce vdd vforced 0", f"Rforce vforced vb {FORCED_OHMS:g}", "Xdut iin iout vb vdd 0 cbt_mirror",
             ".control", "set wr_singlescale", "set wr_vecnames", f"save v(vdd) v(iin) v(vb) v(xdut.x1) {' '.join(probes)}"]
    for index, (temp, code, current) in enumerate(points):
        lines += [f"* point {index}, {temp} C, code {code}", f"set temp = {temp}", f"alter iin dc = {current:.6e}",

                  # Leave VB to M5 and M8 for the hand model's VG
                  f"alter rforce = {FREE_OHMS:g}", "op", f"wrdata free_{index}.dat v(vdd) v(iin)",

                  # Force VB over the sweep
                  f"alter rforce = {FORCED_OHMS:g}", f"dc vforce 0 {vdd + VB_BEYOND_RAIL_V:.4f} {VB_STEP_V}",
                  f"wrdata sweep_{index}.dat v(vdd) v(iin) v(vb) v(xdut.x1) {' '.join(probes)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def lone_deck(kit, corner, roles, biases):
    """A deck of one lone stack of M1 and of M3 that sweeps VDS at each (temp, role, vgs, vsb)."""
    vdd = kit.vdd
    lines = [f"* lone stacks of M1 and M3 at {corner}", *kit.model_lines(corner)]
    for role in ("M1", "M3"):
        width, lengths = geometry(roles[role])
        tag = role.lower()

        # Hold the bulk on the rail and set VSB, VSG and VSD from it
        lines += [f"Vrail_{tag} b_{tag} 0 {vdd}", f"Vsb_{tag} b_{tag} s_{tag} 0", f"Vsg_{tag} s_{tag} g_{tag} 0",
                  f"Vsd_{tag} s_{tag} d_{tag} 0"]

        # Chain the segments from the drain to the source
        for index, length in enumerate(lengths):
            drain = f"d_{tag}" if index == 0 else f"n_{tag}_{index}"
            source = f"s_{tag}" if index == len(lengths) - 1 else f"n_{tag}_{index + 1}"
            lines.append(f"X{tag}_{index} {drain} g_{tag} {source} b_{tag} {kit.pfet} W={kit.size(width)} L={kit.size(length)}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (temp, role, vgs, vsb) in enumerate(biases):
        tag = role.lower()
        lines += [f"set temp = {temp}", f"alter vsg_{tag} dc = {vgs:.6f}", f"alter vsb_{tag} dc = {vsb:.6f}",
                  f"dc vsd_{tag} 0 {vdd / 2:.4f} {DEVICE_STEP_V}", f"wrdata lone_{index}.dat i(vsd_{tag})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_lone(text, vdd, where):
    """(VDS, drain current) of one lone-device sweep, the current taken positive from source to drain."""
    expected = round(vdd / 2 / DEVICE_STEP_V) + 1
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] == "v-sweep":
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise AgreementError(f"{where}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != 2:
            raise AgreementError(f"{where}:{number}: expected VDS and a current, found {len(values)} values")
        rows.append(values)
    if len(rows) != expected:
        raise AgreementError(f"{where}: {len(rows)} points of the device sweep, expected {expected}")

    # Negate the source's current, which flows out of its positive end
    return [row[0] for row in rows], [-row[1] for row in rows]


def corner_rows(kit, corner, cell, roles, temps, codes, unit, offset, folder, say=print):
    """Rows of one corner: one mirror run, then one run of lone devices a round."""
    points = [(temp, code, unit * (offset + code)) for temp in temps for code in codes]
    started = time.monotonic()

    # Sweep VB at every temperature and code
    say(f"agreement: {corner}: sweeping VB at {len(points)} points")
    names = [f"{kind}_{index}.dat" for index in range(len(points)) for kind in ("free", "sweep")]
    texts = ngspice.run(mirror_deck(kit, corner, cell, roles, points), Path(folder, corner, "mirror"), names, kit)
    sweeps, gates = {}, {}
    for index, (temp, code, _) in enumerate(points):
        sweeps[(temp, code)] = read_sweep(texts[f"sweep_{index}.dat"], kit.vdd, f"{corner}/sweep_{index}.dat")
        gates[(temp, code)] = read_free_gate(texts[f"free_{index}.dat"], f"{corner}/free_{index}.dat")

    # Sweep the lone devices at each edge until it settles
    rounds = []

    def measure(biases):
        rounds.append(len(biases))
        say(f"agreement: {corner}: round {len(rounds)}, {len(biases)} lone-device sweeps")
        jobs = [(point[0], role, vgs, vsb) for point, role, vgs, vsb in biases]
        run = Path(folder, corner, f"round_{len(rounds)}")
        names = [f"lone_{index}.dat" for index in range(len(jobs))]
        found = ngspice.run(lone_deck(kit, corner, roles, jobs), run, names, kit)
        return [lone_saturation(*read_lone(found[name], kit.vdd, f"{corner}/{name}"), kit.vdd,
                                f"{corner} {point[0]} C code {point[1]} {role}")
                for name, (point, role, _, _) in zip(names, biases)]

    edges = settle(sweeps, measure)
    say(f"agreement: {corner}: settled in {len(rounds)} rounds, {time.monotonic() - started:.1f} s")

    # Read the simulator's saturation voltage at each edge
    rows = []
    for temp, code, current in points:
        sweep = sweeps[(temp, code)]
        lower, upper = edges[((temp, code), "M1")], edges[((temp, code), "M3")]
        rows.append(Row(corner, temp, code, current, gates[(temp, code)], lower, upper,
                        None if lower is None else sweep.at("vdsat1", lower),
                        None if upper is None else sweep.at("vdsat3", upper)))
    return rows


def sweep_rows(kit_name, netlist=None, root=".", corners=CORNERS, temps=TEMPERATURES, codes=CODES, folder=None,
               say=print):
    """(roles, rows) of the sweep side of the study, the corners run side by side."""
    kit = kits.kit(kit_name)
    path = Path(netlist) if netlist else Path(root, "cells", kit.name, "cbt_mirror.spice")
    if not path.is_file():
        raise AgreementError(f"{path}: no mirror netlist; run caybiastune netlist {kit.name} or give --netlist")
    cell = path.read_text()
    roles = devices.mirror_roles(cell, kit, str(path))
    unit, offset = unit_current(kit, root)
    say(f"agreement: {kit.name}: {path}, I_T = {unit * 1e9:g} nA * ({offset} + code), "
        f"M1 {describe(roles['M1'])}, M3 {describe(roles['M3'])}")
    say(f"agreement: {kit.name}: the simulator's saturation voltage is {probe(kit, roles['M1'])} "
        f"and {probe(kit, roles['M3'])}")

    # Run the corners side by side
    with tempfile.TemporaryDirectory(prefix="caybiastune-agreement-") as scratch:
        with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            futures = [pool.submit(corner_rows, kit, corner, cell, roles, temps, codes, unit, offset, folder or scratch, say)
                       for corner in corners]
            rows = [row for future in futures for row in future.result()]
    return roles, rows


def with_hand_edges(rows, roles, fits_path):
    """The rows with the hand model's edges at the free VG of each point."""
    # Import the hand model late, so that a sweep-only study runs without it
    try:
        from . import handmodel
    except ImportError as error:
        raise AgreementError(f"the hand model can't be loaded ({error}); run with --sweep-only for the sweeps alone") from None
    try:
        fits = handmodel.load_fits(fits_path)
        found = []
        for row in rows:
            edges = handmodel.window(fits, row.corner, row.temp, row.current, roles, row.vg)
            found.append(dataclasses.replace(row, lower_hand=edges.lower, upper_hand=edges.upper))
    except handmodel.HandModelError as error:
        raise AgreementError(f"hand model: {error}") from None
    return found


def difference_mv(hand, sweep):
    """hand - sweep in mV, or None where either edge is missing."""
    if hand is None or sweep is None:
        return None
    return 1e3 * (hand - sweep)


def misses(rows, tolerance_mv=TOLERANCE_MV):
    """(row, edge, hand, sweep, difference in mV or None) of each edge off by more than the tolerance.

    An edge that the sweep or the hand model can't place is a miss too, with no difference. A difference is
    judged as the table prints it, to 0.1 mV, so that a listed 30.0 mV is never a miss.
    """
    found = []
    for row in rows:
        for edge, _ in EDGES:
            hand, sweep = getattr(row, f"{edge}_hand"), getattr(row, f"{edge}_sweep")
            difference = difference_mv(hand, sweep)
            if difference is None or round(abs(difference), 1) > tolerance_mv:
                found.append((row, edge, hand, sweep, difference))
    return found


def entry(value, digits):
    """A table entry, or none where there is no value."""
    return "none" if value is None else f"{value:.{digits}f}"


def table(rows, compared=True):
    """The rows as a simple reStructuredText table, with a dash for every hand column that was not compared."""
    def hand(value, digits):
        return entry(value, digits) if compared else "-"

    entries = [COLUMNS]
    for row in rows:
        entries.append((row.corner, str(row.temp), str(row.code),
                        hand(row.lower_hand, 4), entry(row.lower_sweep, 4),
                        hand(difference_mv(row.lower_hand, row.lower_sweep), 1), entry(row.vdsat_m1, 4),
                        hand(row.upper_hand, 4), entry(row.upper_sweep, 4),
                        hand(difference_mv(row.upper_hand, row.upper_sweep), 1), entry(row.vdsat_m3, 4)))

    # Pad each column to its widest entry
    widths = [max(len(line[index]) for line in entries) for index in range(len(COLUMNS))]
    rule = " ".join("=" * width for width in widths)
    lines = [" ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in entries]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule]) + "\n"


def add_arguments(parser):
    """The study's arguments, for the caybiastune command and for python -m."""
    parser.add_argument("kit")
    parser.add_argument("--netlist", help="mirror netlist under test (default: cells/<kit>/cbt_mirror.spice)")
    parser.add_argument("--fits", help="device fits of the hand model (default: fits/<kit>.json)")
    parser.add_argument("--out", help="file that gets the table as well")
    parser.add_argument("--sweep-only", action="store_true",
                        help="find the sweep edges alone, without the hand model, and compare nothing")


def study(arguments):
    """Run the study from parsed arguments, print the table and the misses, and return the exit code."""
    started = time.monotonic()
    try:
        kit = kits.kit(arguments.kit)
        roles, rows = sweep_rows(kit.name, arguments.netlist)
        if not arguments.sweep_only:
            rows = with_hand_edges(rows, roles, arguments.fits or Path("fits", f"{kit.name}.json"))
    except (kits.KitError, designs.DesignError, devices.NetlistError, ngspice.NgspiceError, AgreementError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1
    print(f"agreement: {kit.name}: {len(rows)} points in {time.monotonic() - started:.0f} s")

    # Print and write the table
    text = table(rows, compared=not arguments.sweep_only)
    print(text, end="")
    if arguments.out:
        try:
            Path(arguments.out).write_text(text)
        except OSError as error:
            print(f"agreement: error: {arguments.out}: {error}", file=sys.stderr)
            return 1
        print(f"agreement: wrote {arguments.out}")

    # List the edges that sweep alone can't place, or the misses against the hand model
    if arguments.sweep_only:
        unplaced = [(row, edge) for row in rows for edge, _ in EDGES if getattr(row, f"{edge}_sweep") is None]
        for row, edge in unplaced:
            print(f"agreement: no {edge} edge by sweep at {row.corner}, {row.temp} C, code {row.code}")
        print(f"agreement: hand model not compared (--sweep-only), {len(unplaced)} of {2 * len(rows)} sweep edges unplaced")
        return 0
    found = misses(rows)
    for row, edge, hand, sweep, difference in found:
        print(f"agreement: miss: {row.corner}, {row.temp} C, code {row.code}, {edge} edge: hand {entry(hand, 4)} V, "
              f"sweep {entry(sweep, 4)} V, difference {entry(difference, 1)} mV")
    print(f"agreement: {len(found)} misses of {2 * len(rows)} edges beyond {TOLERANCE_MV:g} mV")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caybiastune.agreement",
                                     description="Holds the hand model's VB window against the edges that VB sweeps "
                                                 "of the mirror find.")
    add_arguments(parser)
    return study(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
