"""Section bench"""

import math
import sys
from pathlib import Path

from . import design as designs
from . import halves, kits, loop

# Differential input steps about VCM: the small step of the gain and the wide one of its chord (DR-36). Each
# side is swept to the small step and then on to the chord in steps of CHORD_STEP_V.
STEP_V = 0.01
CHORD_V = 0.2
CHORD_STEP_V = 0.05


def elements(cells, kit, code, reference_na):
    """The flat first-order section of two cores at one code, its input driven differentially about VCM by vid."""
    found = loop.supplies(kit, code, reference_na, cores=2)
    found += [halves.Element("id", "v", ("inp", "inn"), value="dc 0"), halves.Element("inn", "e", ("inn", "vcm", "inp", "vcm"), value="-1")]

    # Close the second core round the shared outputs, its inputs crossed
    found += loop.core(cells, kit, "x1.", ["iref1", *loop.BITS, "inp", "inn", "vcm", "xp", "xn", "vdd", halves.GROUND])
    found += loop.core(cells, kit, "x2.", ["iref2", *loop.BITS, "xn", "xp", "vcm", "xp", "xn", "vdd", halves.GROUND])
    return found + [halves.Element("load", "c", ("xp", "xn"), value=f"{loop.CAPACITANCE_PF:g}p")]


def deck(header, circuit, guesses):
    """The section's deck: its operating point, then vid swept from 0 to each side, to the small step and to the chord."""
    lines = loop.opening("section bench", header, circuit, guesses)
    lines += [".control", "set wr_singlescale", "op", "print v(xp) v(xn) v(x1_xgm_xr) v(x2_xgm_xr) > op.txt"]
    for name, sign in (("rise", 1), ("fall", -1)):
        lines += [f"dc vid 0 {sign * STEP_V:g} {sign * STEP_V:g}", f"wrdata {name}_step.dat v(xp) v(xn)",
                  f"dc vid 0 {sign * CHORD_V:g} {sign * CHORD_STEP_V:g}", f"wrdata {name}.dat v(xp) v(xn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(text, where):
    """{vid: differential output} of one sweep written by wrdata."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise loop.LoopError(f"{where}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise loop.LoopError(f"{where}:{number}: expected vid, v(xp) and v(xn), found {len(values)} numbers")
        found[round(values[0], 9)] = values[1] - values[2]
    return found


def gains(rise, fall, where):
    """(small-step gain, chord gain) from the two sweeps, which must hold the four points they are read at."""
    points = {**fall, **rise}
    wanted = [round(value, 9) for value in (STEP_V, -STEP_V, CHORD_V, -CHORD_V)]
    missing = [value for value in wanted if value not in points]
    if missing:
        raise loop.LoopError(f"{where}: the sweeps lack vid = {', '.join(f'{value:g}' for value in missing)} V")
    small = (points[wanted[0]] - points[wanted[1]]) / (2 * STEP_V)
    chord = (points[wanted[2]] - points[wanted[3]]) / (2 * CHORD_V)
    return small, chord


def corner_code(trim, process):
    """The code trimmed at this process corner and 27 C."""
    key = "code" if process == "tt" else f"code_{process}"
    if key not in trim:
        raise loop.LoopError(f"[trim] has no {key} for the process corner {process}")
    return trim[key]


def corner_inputs(kit_name, environment, bench, error=loop.LoopError):
    """(kit, code trimmed at the run's process corner, IREF in nA, cells) of a bench command under signoff."""
    kit = kits.kit(kit_name)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS") if not environment.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set; the {bench} bench runs under signoff as a command")
    sizes = designs.load(kit.name)
    code = corner_code(sizes.get("trim", {}), environment["SIGNOFF_PROCESS"])
    cells = halves.read_cells(Path(environment["SIGNOFF_NETLIST"]).read_text())
    return kit, code, sizes["dac"]["reference_current_na"], cells


def run(kit_name, environment):
    """Run the section bench under signoff at its corner point, and return its figure lines."""
    kit, code, reference_na, cells = corner_inputs(kit_name, environment, "section")
    return measure(kit, cells, environment["SIGNOFF_HEADER"], Path(environment["SIGNOFF_DIR"]), code, reference_na)


def guesses(kit, cells, header, folder, code, reference_na, circuit):
    """(replica drain of the lone replica, nodesets of a section circuit) from the single core's operating point."""
    replica = loop.lone_replica(cells, kit, header, folder / "replica", code, reference_na)
    single, _, _, _ = loop.bench(cells, kit, code, "open", reference_na)
    point = loop.operating_point(single, kit, header, folder / "core", f"section bench: single core at code {code}")
    return replica, loop.nodesets_for(point, circuit, guess=True)


def measure(kit, cells, header, folder, code, reference_na):
    """The section's figure lines at one code, after its operating point has passed the loop bench's check."""
    circuit = elements(cells, kit, code, reference_na)
    replica, nodesets = guesses(kit, cells, header, folder, code, reference_na, circuit)
    outputs = ["op.txt", "rise_step.dat", "rise.dat", "fall_step.dat", "fall.dat"]
    texts = loop.simulate(deck(header, circuit, nodesets), folder / "section", outputs, kit)
    level = loop.check_point(loop.read_printed(texts["op.txt"], folder / "op.txt"), ["x1.xgm.xr", "x2.xgm.xr"], ["xp", "xn"],
                             replica, kit.vcm, folder / "section")
    sweep = {name: read_sweep(texts[f"{name}.dat"], folder / f"{name}.dat") for name in ("rise_step", "rise", "fall_step", "fall")}
    small, chord = gains(sweep["rise_step"] | sweep["rise"], sweep["fall_step"] | sweep["fall"], folder)
    print(f"section bench: code {code}, gain {small:.5f} at +-{1e3 * STEP_V:g} mV, {chord:.5f} over +-{1e3 * CHORD_V:g} mV, "
          f"outputs at {level:.4f} V", file=sys.stderr)
    return [f"dc_gain = {small:.6g}", f"chord_gain = {chord:.6g}", f"code = {code}", f"common_v = {level:.6g}"]


def main(argv=None):
    return loop.command_main("section", "DC gain of a first-order section of two cbt_core at the trimmed code.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
