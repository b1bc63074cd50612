"""Loop bench"""

import argparse
import cmath
import dataclasses
import math
import os
import sys
import time
import tomllib
from pathlib import Path

from . import design as designs
from . import halves, kits, ngspice
from .devices import NetlistError, number
from .figures import FigureError

# Loads of R2-2, and the two-core section of the start-up bench
LOADS = ("open", "across", "grounded", "section")
CAPACITANCE_PF = 31.8
BITS = [f"d{bit}" for bit in range(6)]

# AC sweep of every loop: 10 mHz to 10 MHz at 8 points a decade
SWEEP = (1e-2, 1e7, 8)

# Operating point check: each core's replica drain within this share of the lone replica's, and the output
# common mode within this distance of VCM. The start-up bench's section ends 17 to 32 mV from VCM at every corner
# point of both kits, and a section settled in a wrong state rests hundreds of millivolts away.
VDS1_TOLERANCE = 0.03
COMMON_TOLERANCE_V = 0.05


class LoopError(FigureError):
    """A loop bench run that can't give a margin: a failed or wrong operating point, or an AC output that is missing."""


@dataclasses.dataclass(frozen=True)
class Loop:
    """A loop broken at a pair of mirror nets, where the probe moves the gates that picks chooses."""
    name: str
    nets: tuple
    drains: tuple = ()

    def picker(self, elements):
        """Whether an element's gate on the loop's net moves to the far side of the probe.

        With drains, the devices picked are those whose channel reaches one of the drains through devices whose
        gates sit on the loop's nets too, so that every segment of a stacked CMFB input moves with its top one.
        """
        gated = [element for element in elements if element.kind == "mos" and element.nets[1] in self.nets]
        if not self.drains:
            return lambda element: element in gated
        reached, grown = set(self.drains), True
        while grown:
            grown = False
            for element in gated:
                channel = {element.nets[0], element.nets[2]}
                if channel & reached and not channel <= reached:
                    reached |= channel
                    grown = True
        chosen = {element.name for element in gated if {element.nets[0], element.nets[2]} & reached}
        return lambda element: element.name in chosen


@dataclasses.dataclass
class Margin:
    """The phase margin of one loop, read at its 0 dB crossing with the phase unwrapped from DC."""
    loop: str
    load: str
    code: int
    mode: str
    margin_deg: float
    crossover_hz: float
    gain_margin_db: float
    dc_gain_db: float
    dc_phase_deg: float
    crossings: int


def simulate(text, folder, outputs, kit):
    """Run one deck in the simulator mode of the kit's sign-off."""
    return ngspice.run(text, folder, outputs, kit, init=kit.signoff_spiceinit)


# Circuits -----------------------------------------------------------------------------------------------------------

def core(cells, kit, prefix, connections):
    """The flat elements of one cbt_core with its ports on the given nets."""
    models = {kit.nfet, kit.pfet, kit.switch_nfet, kit.switch_pfet, *(model for _, model in kit.gm_models)}
    return halves.flatten(cells, "cbt_core", prefix, list(connections), models)


def supplies(kit, code, reference_na, cores=1):
    """The bench's sources: VDD, VCM at the kit's common mode, the code on D0 to D5 and the IREF of each core."""
    level = lambda bit: f"dc {kit.vdd if code >> bit & 1 else 0:g}"
    return [halves.Element("supply", "v", ("vdd", halves.GROUND), value=f"dc {kit.vdd:g}"),
            halves.Element("cm", "v", ("vcm", halves.GROUND), value=f"dc {kit.vcm:g}"),
            *(halves.Element(bit, "v", (bit, halves.GROUND), value=level(index)) for index, bit in enumerate(BITS)),
            *(halves.Element(f"ref{index}", "i", ("vdd", f"iref{index}"), value=f"{reference_na:g}n") for index in range(1, cores + 1))]


def bench(cells, kit, code, load, reference_na):
    """The flat elements of one load's circuit at one code, the seed net pairs, and the prefixes of its cores."""

    # Put the cores in
    if load == "section":
        elements = supplies(kit, code, reference_na, cores=2)
        elements += core(cells, kit, "x1.", ["iref1", *BITS, "vcm", "vcm", "vcm", "xp", "xn", "vdd", halves.GROUND])
        elements += core(cells, kit, "x2.", ["iref2", *BITS, "xn", "xp", "vcm", "xp", "xn", "vdd", halves.GROUND])
        elements.append(halves.Element("load", "c", ("xp", "xn"), value=f"{CAPACITANCE_PF:g}p"))
        return elements, [("xp", "xn")], ["x1.", "x2."], ("xp", "xn")
    elements = supplies(kit, code, reference_na)
    elements += core(cells, kit, "x1.", ["iref1", *BITS, "vcm", "vcm", "vcm", "outp", "outn", "vdd", halves.GROUND])
    if load == "across":
        elements.append(halves.Element("load", "c", ("outp", "outn"), value=f"{CAPACITANCE_PF:g}p"))
    elif load == "grounded":
        elements += [halves.Element("loadp", "c", ("outp", halves.GROUND), value=f"{2 * CAPACITANCE_PF:g}p"),
                     halves.Element("loadn", "c", ("outn", halves.GROUND), value=f"{2 * CAPACITANCE_PF:g}p")]
    elif load != "open":
        raise LoopError(f"no load {load!r}; the loads are {', '.join(LOADS)}")
    return elements, [("outp", "outn")], ["x1."], ("outp", "outn")


def loops(prefixes, outputs):
    """The regulated cascode loops of each core, and the common-mode loop broken at the inputs of every CMFB.

    In the section both cores' CMFBs sense the shared outputs, so they close one loop and are broken together.
    """
    found = [Loop(f"{prefix}cascode", (f"{prefix}xgm.ga", f"{prefix}xgm.gb")) for prefix in prefixes]
    return found + [Loop("cmfb", outputs, drains=tuple(f"{prefix}xgm.fo" for prefix in prefixes))]


# Decks --------------------------------------------------------------------------------------------------------------

def opening(title, header, elements, nodesets=None):
    """A deck's netlist part: its title, the header, the elements and the nodesets where given."""
    lines = [f"* {title}", f".include {header}", *(element.card() for element in elements)]
    if nodesets:
        lines.append(".nodeset " + " ".join(f"v({halves.spice_name(net)})={value:.9g}" for net, value in sorted(nodesets.items())))
    return lines


def deck(title, header, elements, probes, signs, checks, nodesets):
    """An ngspice deck that prints its operating point and runs both injections of every probed loop.

    probes is a list of lists: the probes of one loop are driven together, with the signs in signs.
    """
    start, stop, points = SWEEP
    lines = opening(title, header, elements, nodesets)
    lines += [".control", "set wr_singlescale", "op",
              "print " + " ".join(f"v({halves.spice_name(net)})" for net in checks) + " > op.txt"]
    for index, (group, group_signs) in enumerate(zip(probes, signs)):
        first = group[0]
        measured = f"v({halves.spice_name(first.net)}) v({halves.spice_name(first.far)}) i({first.voltage})"
        for run, kind in (("v", "voltage"), ("i", "current")):
            for probe, sign in zip(group, group_signs):
                source = getattr(probe, kind)
                lines += [f"alter @{source}[acmag] = 1", f"alter @{source}[acphase] = {0 if sign > 0 else 180}"]
            lines += [f"ac dec {points} {start:g} {stop:g}", f"wrdata loop{index}_{run}.dat {measured}"]
            lines += [f"alter @{getattr(probe, kind)}[acmag] = 0" for probe in group]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(text, where):
    """{name: value} from 'name = value' lines that ngspice's print wrote."""
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, value = (word.strip() for word in line.split("=", 1))
        try:
            values[name.lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            raise LoopError(f"{where}: not a printed value: {line.strip()[:80]}") from None
    return values


def read_rows(text, columns, where, error=LoopError):
    """Rows of a wrdata file with the scale and columns values each, in rising order of the scale."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{where}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != columns + 1 or not all(map(math.isfinite, values)):
            raise error(f"{where}:{number}: expected {columns + 1} numbers, found {len(values)} or one not finite")
        if rows and values[0] <= rows[-1][0]:
            raise error(f"{where}:{number}: the scale does not rise")
        rows.append(values)
    if len(rows) < 2:
        raise error(f"{where}: fewer than two rows")
    return rows


def read_injection(text, where):
    """Rows of (frequency, v(net), v(far), i(probe)) as complex numbers from a wrdata file of one injection."""
    rows = []
    for row, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{where}:{row}: not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != 7 or not all(map(math.isfinite, values)):
            raise LoopError(f"{where}:{row}: expected a frequency and three complex values, found {len(values)} numbers")
        rows.append((values[0], complex(values[1], values[2]), complex(values[3], values[4]), complex(values[5], values[6])))
    if len(rows) < 2:
        raise LoopError(f"{where}: {len(rows)} frequencies, too few for a loop gain")
    return rows


# Loop gain ----------------------------------------------------------------------------------------------------------

def tian(voltage_rows, current_rows, where):
    """[(frequency, T)] from the two injections of a Tian probe.

    The voltage run gives Tv = -v(net) / v(far). The current run injects 1 A into net, and the share that enters
    the far side through the probe's voltage source is i_far = -i(probe), so Ti = (1 - i_far) / i_far.
    T = (Tv Ti - 1) / (Tv + Ti + 2), Middlebrook's and Tian's loop gain.
    """
    if [row[0] for row in voltage_rows] != [row[0] for row in current_rows]:
        raise LoopError(f"{where}: the two injections have different frequencies")
    gains = []
    for (frequency, near, far, _), (_, _, _, current) in zip(voltage_rows, current_rows):
        far_current = -current
        if far == 0 or far_current == 0:
            raise LoopError(f"{where}: the probe saw no signal at {frequency:g} Hz")
        voltage_ratio = -near / far
        current_ratio = (1 - far_current) / far_current
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise LoopError(f"{where}: the loop gain is undefined at {frequency:g} Hz")
        gains.append((frequency, (voltage_ratio * current_ratio - 1) / denominator))
    return gains


def unwrapped_phase(gains):
    """Phase of T in degrees at each frequency, continuous, starting at 0 for T(0) > 0 and at -180 for T(0) < 0."""
    phases = []
    for _, gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    start = 0.0 if gains[0][1].real > 0 else -180.0
    shift = 360 * round((start - phases[0]) / 360)
    return [phase + shift for phase in phases]


def margin(gains, where):
    """(margin, crossover, gain margin, |T(0)| dB, phase at DC, crossings) of one loop gain.

    The margin is 180 + phase at each 0 dB crossing, the least of them where the gain crosses more than once. A
    loop whose gain starts below 0 dB and never crosses has no margin and gives None. The gain margin is the least
    distance from 0 dB where the phase crosses -180 degrees after DC, and where T(0) < 0 the plant is unstable on
    its own and the low-frequency gain margin |T(0)| is given beside it.
    """
    phases = unwrapped_phase(gains)
    levels = [20 * math.log10(abs(gain)) for _, gain in gains]
    logs = [math.log10(frequency) for frequency, _ in gains]
    crossings = []
    for index in range(1, len(gains)):
        if (levels[index - 1] > 0) != (levels[index] > 0):
            share = levels[index - 1] / (levels[index - 1] - levels[index])
            frequency = 10 ** (logs[index - 1] + share * (logs[index] - logs[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((180 + phase, frequency))
    if levels[-1] > 0:
        raise LoopError(f"{where}: the loop gain is still {levels[-1]:.1f} dB at {gains[-1][0]:g} Hz, past the sweep")
    gain_margin = math.inf
    for index in range(1, len(gains)):
        if (phases[index - 1] > -180) != (phases[index] > -180):
            share = (phases[index - 1] + 180) / (phases[index - 1] - phases[index])
            gain_margin = min(gain_margin, -(levels[index - 1] + share * (levels[index] - levels[index - 1])))
    if not crossings:
        return None, None, gain_margin, levels[0], phases[0], 0
    least, frequency = min(crossings)
    return least, frequency, gain_margin, levels[0], phases[0], len(crossings)


# Runs ---------------------------------------------------------------------------------------------------------------

def lone_replica(cells, kit, header, folder, code, reference_na):
    """The replica's drain XR with only the bias cell and the replica stack in place, the check's reference for VDS1."""
    elements, _, _, _ = bench(cells, kit, code, "open", reference_na)
    replica = [element for element in elements if not element.name.startswith("x1.xgm.")
               or element.name.startswith(("x1.xgm.m1r", "x1.xgm.mcr"))]
    text = deck(f"loop bench: lone replica at code {code}", header, replica, [], [], ["x1.xgm.xr"], {})
    printed = read_printed(simulate(text, folder, ["op.txt"], kit)["op.txt"], folder / "op.txt")
    return printed["v(x1_xgm_xr)"]


def operating_point(elements, kit, header, folder, title, guesses=None):
    """Every node voltage of a circuit without probes, started from the guesses where given."""
    lines = opening(title, header, elements, guesses)
    lines += [".control", "op", "print all > all.txt", ".endc", ".end"]
    printed = read_printed(simulate("\n".join(lines) + "\n", folder, ["all.txt"], kit)["all.txt"], folder / "all.txt")
    return {name[2:-1] if name.startswith("v(") else name: value for name, value in printed.items() if "#" not in name}


def nodesets_for(point, elements, guess=False):
    """Nodesets of a circuit's nets from an operating point of the same circuit without halves or probes.

    A probe's far side and a differential mirror rest at the DC level of the net that they come from. With guess,
    the point is the single core's, and the nets of either core and of the shared outputs take the value of the
    same net of that core.
    """
    found = {}
    for net in {net for element in elements for net in element.nets if net != halves.GROUND}:
        base = halves.spice_name(net.split(".far_")[0].split(".dm")[0])
        if guess:
            local = base.split("_", 1)[1] if base.startswith(("x1_", "x2_")) else base
            base = {"xp": "outp", "xn": "outn"}.get(local, f"x1_{local}" if f"x1_{local}" in point else local)
        if base in point:
            found[net] = point[base]
    return found


def check_point(printed, drains, outputs, replica, common, where):
    """Hold a run's replica drains against the lone replica and its output common mode against VCM, or void the run."""
    missing = [net for net in [*drains, *outputs] if f"v({halves.spice_name(net)})" not in printed]
    if missing or not drains or not outputs:
        raise LoopError(f"{where}: the operating point lacks {', '.join(missing) or 'a replica drain or an output'}")
    for net in drains:
        drain = printed[f"v({halves.spice_name(net)})"]
        if abs(drain - replica) > VDS1_TOLERANCE * replica:
            raise LoopError(f"{where}: the replica drain {net} rests at {1e3 * drain:.3f} mV against {1e3 * replica:.3f} mV "
                            f"of the lone replica, a wrong operating point")
    level = sum(printed[f"v({halves.spice_name(net)})"] for net in outputs) / len(outputs)
    if abs(level - common) > COMMON_TOLERANCE_V:
        raise LoopError(f"{where}: the output common mode rests at {level:.4f} V against VCM of {common:.4f} V, "
                        f"a wrong operating point")
    return level


def probe_circuit(elements, pairing, circuit_loops, mode):
    """A half circuit with a probe in every loop, or the full circuit with a pair of probes in each.

    mode is 'cm' or 'dm' for a half, and 'full-cm' or 'full-dm' for the full circuit driven in phase or against it.
    The differential half has no CMFB loop, since the CMFB's fold lies on the plane.
    """
    notes = []
    if mode in ("cm", "dm"):
        written = halves.half(elements, pairing, mode)
        elements, notes = written.elements, written.notes
    probes, signs, names = [], [], []
    for loop in circuit_loops:
        if mode in ("dm", "full-dm") and loop.name.endswith("cmfb"):
            continue
        a_net, b_net = sorted(loop.nets, key=lambda net: pairing.side.get(net) != "a")
        group, group_signs = [], []
        for index, net in enumerate([a_net] if mode in ("cm", "dm") else [a_net, b_net]):
            elements, probe = halves.insert_probe(elements, net, f"{loop.name}{index}", loop.picker(elements))
            group.append(probe)
            group_signs.append(-1 if index and mode == "full-dm" else 1)
        probes.append(group)
        signs.append(group_signs)
        names.append(loop.name)
    return elements, probes, signs, names, notes


def run_circuit(kit, header, folder, elements, pairing, circuit_loops, mode, prefixes, outputs, references, runs=None):
    """{loop: [(frequency, T)]} of one circuit and its notes, after its operating point has passed the check.

    runs maps each circuit already run to its output texts, so that an equal circuit is not run again.
    """
    point, replica, common = references
    elements, probes, signs, names, notes = probe_circuit(elements, pairing, circuit_loops, mode)
    present = {net for element in elements for net in element.nets}
    drains = [f"{prefix}xgm.xr" for prefix in prefixes]
    kept = [net for net in outputs if net in present]
    text = deck(f"loop bench: {mode}", header, elements, probes, signs, drains + kept, nodesets_for(point, elements))

    # Run each circuit once, whatever its elements are named
    value = lambda element: number(element.value, element.name) if element.kind in "cr" else element.value
    key = (tuple(sorted((element.kind, element.nets, element.model, value(element)) for element in elements)), tuple(names),
           tuple(len(group) for group in probes))
    runs = {} if runs is None else runs
    if key not in runs:
        runs[key] = simulate(text, folder, ["op.txt"] + [f"loop{index}_{run}.dat" for index in range(len(probes)) for run in "vi"], kit)
    texts = runs[key]
    check_point(read_printed(texts["op.txt"], folder / "op.txt"), drains, kept, replica, common, folder)
    gains = {}
    for index, name in enumerate(names):
        voltage = read_injection(texts[f"loop{index}_v.dat"], folder / f"loop{index}_v.dat")
        current = read_injection(texts[f"loop{index}_i.dat"], folder / f"loop{index}_i.dat")
        gains[name] = tian(voltage, current, folder / name)
    return gains, notes


def write_header(kit, corner, temp, folder, root=".", seed=None):
    """A header like the sign-off's for runs outside it: the corner's models, the sign-off's options, the temperature and vdd.

    With a seed it loads the corner's mismatch models and draws that seed, as a sign-off sample does.
    """
    configuration = Path(root, "signoff", f"cbt_{kit.name}.toml")
    try:
        options = tomllib.loads(configuration.read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"{configuration}: no [spice] options: {error}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.sp"
    draw = "" if seed is None else f"seed={seed} "
    path.write_text("\n".join([*kit.model_lines(corner, mismatch=seed is not None, thin_oxide=True), f".option {draw}{options}",
                               f".temp {temp:g}", f".param vdd={kit.vdd:g}"]) + "\n")
    return path.resolve()


# Bench --------------------------------------------------------------------------------------------------------------

def point_margins(kit, cells, header, folder, codes, reference_na, modes=("cm", "dm"), log=None):
    """Every loop's margin at one corner point: [Margin] over the codes, loads and modes.

    A circuit whose deck equals one already run, such as the common-mode half with the load across the outputs,
    which is the unloaded one, takes that run's loop gains.
    """
    folder = Path(folder)
    log = log or (lambda line: None)
    found, runs = [], {}
    for code in codes:
        replica = lone_replica(cells, kit, header, folder / f"code{code}_replica", code, reference_na)
        single, _, _, _ = bench(cells, kit, code, "open", reference_na)
        core_point = operating_point(single, kit, header, folder / f"code{code}_core", f"loop bench: single core at code {code}")
        common = kit.vcm
        check_point({f"v({name})": value for name, value in core_point.items()}, ["x1.xgm.xr"], ["outp", "outn"], replica, common,
                    folder / f"code{code}_core")
        for load in LOADS:
            elements, seeds, prefixes, outputs = bench(cells, kit, code, load, reference_na)
            pairing = halves.pair(elements, seeds)

            # Find the section's operating point from the single core's, and check it before any AC run
            point = core_point
            if load == "section":
                where = folder / f"code{code}_section"
                point = operating_point(elements, kit, header, where, f"loop bench: section at code {code}",
                                        nodesets_for(core_point, elements, guess=True))
                check_point({f"v({name})": value for name, value in point.items()}, [f"{p}xgm.xr" for p in prefixes],
                            list(outputs), replica, common, where)
            for mode in modes:
                key = (code, load, mode)
                started = time.monotonic()
                gains, notes = run_circuit(kit, header, folder / f"code{code}_{load}_{mode}", elements, pairing,
                                           loops(prefixes, outputs), mode, prefixes, outputs, (point, replica, common), runs)
                for name, gain in gains.items():
                    least, crossover, gain_margin, dc_gain, dc_phase, crossings = margin(gain, f"{key} {name}")
                    found.append(Margin(name, load, code, mode, least, crossover, gain_margin, dc_gain, dc_phase, crossings))
                    log(describe(found[-1]))
                log(f"loop bench: code {code}, {load}, {mode} in {time.monotonic() - started:.1f} s"
                    + "".join(f"; {note}" for note in notes))
    return found


def describe(entry):
    """One line of a loop's margin, its crossover, gain margin and DC gain, for the bench's log."""
    head = f"loop bench: code {entry.code}, {entry.load}, {entry.mode} half, loop {entry.loop}: "
    if entry.margin_deg is None:
        return head + f"no 0 dB crossing, T(0) {entry.dc_gain_db:.1f} dB, so no margin"
    text = (f"margin {entry.margin_deg:.2f} deg at {entry.crossover_hz:.4g} Hz, gain margin {entry.gain_margin_db:.1f} dB, "
            f"T(0) {entry.dc_gain_db:.1f} dB at {entry.dc_phase_deg:.0f} deg")
    if entry.dc_phase_deg < -90:
        text += f", unstable plant: low-frequency gain margin {entry.dc_gain_db:.1f} dB"
    if entry.crossings > 1:
        text += f", {entry.crossings} crossings, the least margin taken"
    return head + text


def least(margins, mode):
    """The entry of least margin of one mode, the first on a tie. A mode with no margin at all is an error."""
    entries = [entry for entry in margins if entry.mode == mode and entry.margin_deg is not None]
    if not entries:
        raise LoopError(f"no {mode} loop crosses 0 dB, so the bench has no {mode} margin")
    return min(entries, key=lambda entry: entry.margin_deg)


def figure_lines(margins):
    """The bench's 'name = value' lines: each mode's least margin with its crossover, gain margin, DC gain and code."""
    lines = []
    for mode in ("cm", "dm"):
        entry = least(margins, mode)
        lines += [f"pm_{mode}_deg = {entry.margin_deg:.6g}",
                  f"pm_{mode}_crossover_hz = {entry.crossover_hz:.6g}",
                  f"pm_{mode}_gain_margin_db = {entry.gain_margin_db:.6g}" if math.isfinite(entry.gain_margin_db) else
                  f"pm_{mode}_gain_margin_db = 999",
                  f"pm_{mode}_dc_gain_db = {entry.dc_gain_db:.6g}",
                  f"pm_{mode}_dc_phase_deg = {entry.dc_phase_deg:.4g}",
                  f"pm_{mode}_code = {entry.code}",
                  f"pm_{mode}_load = {LOADS.index(entry.load)}"]
    return lines


def run(kit_name, environment):
    """Run the loop bench under signoff at its corner point, and return its figure lines."""
    kit = kits.kit(kit_name)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set; the loop bench runs under signoff as a command")
    design = designs.load(kit.name)
    if "trim" not in design:
        raise LoopError(f"design/{kit.name}.toml has no [trim] code")
    codes = sorted({0, design["trim"]["code"], 63})
    try:
        cells = halves.read_cells(Path(environment["SIGNOFF_NETLIST"]).read_text())
    except OSError as error:
        raise LoopError(f"{environment['SIGNOFF_NETLIST']}: {error}") from None
    log = lambda line: print(line, file=sys.stderr, flush=True)
    margins = point_margins(kit, cells, environment["SIGNOFF_HEADER"], environment["SIGNOFF_DIR"], codes,
                            design["dac"]["reference_current_na"], log=log)
    for mode in ("cm", "dm"):
        log("loop bench: least " + describe(least(margins, mode)).removeprefix("loop bench: "))
    return figure_lines(margins)


def command_main(bench, description, run, argv=None):
    """The entry of a bench command: its figure lines at signoff's corner point on stdout, or exit 1 with the reason."""
    parser = argparse.ArgumentParser(prog=f"python3 -m caybiastune.{bench}", description=description)
    parser.add_argument("kit")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.kit, os.environ)
    except (LoopError, NetlistError, designs.DesignError, kits.KitError, ngspice.NgspiceError, OSError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return command_main("loop", "Phase margins of the common-mode and differential halves of cbt_core.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
