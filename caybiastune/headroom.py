"""Headroom study"""

import argparse
import concurrent.futures
import dataclasses
import math
import sys
import tempfile
from pathlib import Path

from . import design as designs
from . import fit, halves, kits, loop, ngspice, ports, section
from .devices import NetlistError

# Corner points and codes of the study
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
CODES = (0, 63)

# Differential input swing of the section, plus and minus, and the step of its sweep. The section's gain is
# about 1, so 0.2 V gives the 0.4 Vpp differential output of the thd row.
SWING_V = section.CHORD_V
SWING_STEP_V = 0.02

# Share of its current that the division output may lose at the section's highest output, and the step of
# the output sweep that finds it
COMPLIANCE_LOSS = 0.02
COMPLIANCE_STEP_V = 0.005

# Voltages of the section sweep: the shared outputs, and the first core's CMFB and the second core's pair drains
SWING_NODES = ("xp", "xn", "x1.xgm.cp", "x1.xgm.cn", "x1.xgm.fo", "x2.xgm.xa", "x2.xgm.xb")

# Resting voltages of the first core, read at zero input
REST_NODES = ("x1.it", "x1.xgm.xr", "x1.xgm.sa", "x1.xgm.ga", "x1.xgm.da", "x1.xgm.vbd")

# Division output device whose drain current the compliance sweep reads
DIVISION_OUTPUT = "x1.xgm.d4a"


class HeadroomError(loop.LoopError):
    """A run that failed or an output that can't be read."""


@dataclasses.dataclass(frozen=True)
class Point:
    """The headroom figures of one corner point and code, voltages in V."""
    process: str
    temp: float
    code: int
    figures: dict

    @property
    def where(self):
        return f"{self.process}, {self.temp:g} C, code {self.code}"


def largest_magnitude(points, key):
    """The point whose figure lies farthest from zero, either side."""
    return max(points, key=lambda point: abs(key(point)))


# Rows of the summary: (figure, quantity, worst is least, greatest or farthest from zero, need)
ROWS = (
    ("common_overdrive_v", "VCM - Vt of the pair at its resting VDS1", min, "well above VDS1 and Vid/2"),
    ("lowest_gate_v", "lowest gate of the second core at 0.4 Vpp", min, "the gate of the row below"),
    ("triode_reserve_v", "VG - Vt - VDS1 of the pair at its lowest gate", min, "above 0, so that the pair stays in triode"),
    ("resting_vds1_v", "VDS1 at XR", max, "inside the triode fit's grid of 1 to 215 mV"),
    ("highest_output_v", "highest output at 0.4 Vpp", max, "the voltage of the row below"),
    ("division_loss_pct", "division output's loss at the highest output, %", max, "at most 2 %"),
    ("compliance_v", "output at which the division output loses 2 %", min, "above the highest output"),
    ("amplifier_tail_v", "amplifier tail VDS, VDD - SA", min, "above about 4 UT, 0.08 V at -40 C"),
    ("amplifier_input_v", "amplifier input VSD at the output side, SA - GA", min, "above about 4 UT"),
    ("amplifier_output_v", "amplifier output, the load's VDS, GA", min, "above about 4 UT"),
    ("division_gate_v", "division mirror input VSG, VDD - DA", min, "the input units' VSG, so D1 leaves room for D3"),
    ("division_line_v", "division cascode gate line, VDD - VBD", min, "room for D4 below VDD"),
    ("mirror_headroom_v", "mirror output headroom, VDD - IT", min, "above the mirror's compliance"),
    ("cmfb_tail_v", "CMFB tail VDS at 0.4 Vpp, CP and CN", min, "above about 4 UT, 0.08 V at -40 C"),
    ("cmfb_input_v", "CMFB input VDS at 0.4 Vpp, FO - CP and FO - CN", min, "above about 4 UT"),
    ("resting_common_mv", "output common mode against VCM at rest, mV", largest_magnitude, "no row, the CMFB's resting error"),
    ("common_fall_mv", "fall of the output common mode at 0.4 Vpp, mV", max, "small against the triode reserve"),
)


# Readers ------------------------------------------------------------------------------------------------------------

def read_columns(text, names, where):
    """{name: [values]} from a wrdata file with vector names, the sweep's own value under the name 'sweep'."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise HeadroomError(f"{where}: the file is empty")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    wanted = [f"v({halves.spice_name(name)})" if not name.startswith(("i(", "@")) else name for name in names]
    missing = [name for name, vector in zip(names, wanted) if vector not in header]
    if missing:
        raise HeadroomError(f"{where}: the sweep lacks {', '.join(missing)}")
    if not rows:
        raise HeadroomError(f"{where}: the sweep has no rows")
    found = {name: [] for name in ("sweep", *names)}
    for number, words in enumerate(rows, 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise HeadroomError(f"{where}:{number}: not a row of numbers: {' '.join(words)[:80]}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise HeadroomError(f"{where}:{number}: expected {len(header)} finite numbers, found {len(values)}")
        found["sweep"].append(values[0])
        for name, vector in zip(names, wanted):
            found[name].append(values[header.index(vector)])
    return found


def interpolate(xs, ys, x, where):
    """ys at x, linear between the neighbours on a rising grid xs."""
    if not xs or not xs[0] <= x <= xs[-1]:
        raise HeadroomError(f"{where}: {x:.6g} lies outside the sweep's {xs[0] if xs else 0:.6g} to {xs[-1] if xs else 0:.6g}")
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    return ys[-1]


# Figures ------------------------------------------------------------------------------------------------------------

def swing_figures(columns, vcm, where):
    """Figures of the section sweep: the lowest gate and the VDS1 there, the highest output, the CMFB and common mode."""
    sweep = columns["sweep"]
    if 0.0 not in [round(value, 9) for value in sweep]:
        raise HeadroomError(f"{where}: the sweep does not pass zero input")
    rest = [round(value, 9) for value in sweep].index(0.0)
    lows = [min(p, n) for p, n in zip(columns["xp"], columns["xn"])]
    lowest = min(range(len(sweep)), key=lambda index: lows[index])
    commons = [(p + n) / 2 for p, n in zip(columns["xp"], columns["xn"])]
    return {
        "lowest_gate_v": lows[lowest],
        "lowest_gate_vds1_v": max(columns["x2.xgm.xa"][lowest], columns["x2.xgm.xb"][lowest]),
        "highest_output_v": max(max(p, n) for p, n in zip(columns["xp"], columns["xn"])),
        "cmfb_tail_v": min(min(columns["x1.xgm.cp"]), min(columns["x1.xgm.cn"])),
        "cmfb_input_v": min(min(f - p, f - n) for f, p, n in zip(columns["x1.xgm.fo"], columns["x1.xgm.cp"], columns["x1.xgm.cn"])),
        "resting_common_mv": 1e3 * (commons[rest] - vcm),
        "common_fall_mv": 1e3 * (commons[rest] - min(commons[0], commons[-1])),
    }


def rest_figures(columns, vdd, where):
    """Figures of the first core at zero input."""
    rounded = [round(value, 9) for value in columns["sweep"]]
    if 0.0 not in rounded:
        raise HeadroomError(f"{where}: the sweep does not pass zero input")
    at = lambda name: columns[name][rounded.index(0.0)]
    return {
        "resting_vds1_v": at("x1.xgm.xr"),
        "amplifier_tail_v": vdd - at("x1.xgm.sa"),
        "amplifier_input_v": at("x1.xgm.sa") - at("x1.xgm.ga"),
        "amplifier_output_v": at("x1.xgm.ga"),
        "division_gate_v": vdd - at("x1.xgm.da"),
        "division_line_v": vdd - at("x1.xgm.vbd"),
        "mirror_headroom_v": vdd - at("x1.it"),
    }


def compliance_figures(outputs, currents, vcm, highest, where):
    """The division output's loss at the highest output, in %, and the output at which it first loses 2 %."""
    if not outputs or abs(outputs[0] - vcm) > 1e-6:
        raise HeadroomError(f"{where}: the output sweep does not start at VCM")
    resting = currents[0]
    if not resting > 0:
        raise HeadroomError(f"{where}: the division output carries {resting:.4g} A at VCM")
    losses = [1 - current / resting for current in currents]
    compliance = next((outputs[index] for index, loss in enumerate(losses) if loss > COMPLIANCE_LOSS), None)
    if compliance is None:
        raise HeadroomError(f"{where}: the division output loses less than {100 * COMPLIANCE_LOSS:g} % up to {outputs[-1]:.4g} V")
    return {"division_loss_pct": 100 * interpolate(outputs, losses, highest, where), "compliance_v": compliance,
            "division_current_na": 1e9 * resting}


def worst(points, figure, pick):
    """The point whose figure is the least (pick = min) or the greatest (pick = max), and that figure."""
    if not points:
        raise HeadroomError("no corner points to take the worst from")
    chosen = pick(points, key=lambda point: point.figures[figure])
    return chosen, chosen.figures[figure]


def shortfalls(points):
    """Lines naming each point whose pair leaves triode or whose division output loses more than 2 %."""
    found = []
    for point in points:
        if not point.figures["triode_reserve_v"] > 0:
            found.append(f"{point.where}: the pair keeps {1e3 * point.figures['triode_reserve_v']:.1f} mV of triode reserve at its lowest gate")
        if not point.figures["division_loss_pct"] <= 100 * COMPLIANCE_LOSS:
            found.append(f"{point.where}: the division output loses {point.figures['division_loss_pct']:.2f} % at the highest output")
    return found


# Runs ---------------------------------------------------------------------------------------------------------------

def swing_deck(header, circuit, guesses):
    """The section swept from -SWING_V to SWING_V with every node the figures read."""
    lines = ["* headroom study: section swing", f".include {header}", *(element.card() for element in circuit)]
    if guesses:
        lines.append(".nodeset " + " ".join(f"v({halves.spice_name(net)})={value:.9g}" for net, value in sorted(guesses.items())))
    vectors = " ".join(f"v({halves.spice_name(net)})" for net in (*SWING_NODES, *REST_NODES))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"dc vid {-SWING_V:g} {SWING_V:g} {SWING_STEP_V:g}", f"wrdata swing.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compliance_circuit(cells, kit, code, reference_na):
    """One core with its inputs at VCM, both outputs held by vout, and a meter in the drain of D4A."""
    found = loop.supplies(kit, code, reference_na)
    found += [halves.Element("out", "v", ("outp", halves.GROUND), value=f"dc {kit.vcm:g}"),
              halves.Element("outn", "v", ("outn", "outp"), value="dc 0")]
    elements = loop.core(cells, kit, "x1.", ["iref1", *loop.BITS, "vcm", "vcm", "vcm", "outp", "outn", "vdd", halves.GROUND])
    devices = [element for element in elements if element.name == DIVISION_OUTPUT]
    if len(devices) != 1:
        raise HeadroomError(f"the core has {len(devices)} devices named {DIVISION_OUTPUT}")
    metered = []
    for element in elements:
        if element.name == DIVISION_OUTPUT:
            drain = element.nets[0]
            element = dataclasses.replace(element, nets=("division_meter", *element.nets[1:]))
            metered.append(halves.Element("division", "v", ("division_meter", drain), value="dc 0"))
        metered.append(element)
    return found + metered


def compliance_deck(header, circuit, kit):
    """The held outputs swept from VCM to VDD, reading the division output's current."""
    top = kit.vcm + COMPLIANCE_STEP_V * math.floor((kit.vdd - kit.vcm) / COMPLIANCE_STEP_V + 1e-9)
    lines = ["* headroom study: division output compliance", f".include {header}", *(element.card() for element in circuit),
             ".control", "set wr_singlescale", "set wr_vecnames", f"dc vout {kit.vcm:g} {top:.6g} {COMPLIANCE_STEP_V:g}",
             "wrdata compliance.dat i(vdivision)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(kit, cells, root, folder, process, temp, code, reference_na):
    """The figures of one corner point and code."""
    folder = Path(folder)
    where = f"{kit.name} {process}, {temp:g} C, code {code}"
    header = loop.write_header(kit, process, temp, folder, root)

    # Sweep the section about its operating point
    single, _, _, _ = loop.bench(cells, kit, code, "open", reference_na)
    point = loop.operating_point(single, kit, header, folder / "core", f"headroom study: single core at code {code}")
    circuit = section.elements(cells, kit, code, reference_na)
    text = loop.simulate(swing_deck(header, circuit, loop.nodesets_for(point, circuit, guess=True)), folder / "swing",
                         ["swing.dat"], kit)["swing.dat"]
    columns = read_columns(text, [*SWING_NODES, *REST_NODES], f"{where}: swing.dat")
    figures = swing_figures(columns, kit.vcm, where) | rest_figures(columns, kit.vdd, where)

    # Find the division output's loss at the highest output
    text = loop.simulate(compliance_deck(header, compliance_circuit(cells, kit, code, reference_na), kit), folder / "compliance",
                         ["compliance.dat"], kit)["compliance.dat"]
    meter = read_columns(text, ["i(vdivision)"], f"{where}: compliance.dat")
    currents = [abs(value) for value in meter["i(vdivision)"]]
    figures |= compliance_figures(meter["sweep"], currents, kit.vcm, figures["highest_output_v"], where)

    # Fit the pair in triode at VCM and at its lowest gate
    sizes = designs.load(kit.name, root)["gm"]
    device = (kit.gm_model("pair"), sizes["pair_w"], sizes["pair_l"], sizes["pair_segments"])
    grid = kit.triode_vds()
    try:
        at_common = fit.triode_corner(kit, process, device, folder / "triode_common", (temp,))[temp]
        at_lowest = fit.triode_corner(kit, process, device, folder / "triode_lowest", (temp,), common=figures["lowest_gate_v"])[temp]
    except fit.FitError as error:
        raise HeadroomError(f"{where}: {error}") from None
    figures["common_overdrive_v"] = kit.vcm - interpolate(grid, at_common["vt_v"], figures["resting_vds1_v"], where)
    vds1 = figures["lowest_gate_vds1_v"]
    figures["triode_reserve_v"] = figures["lowest_gate_v"] - interpolate(grid, at_lowest["vt_v"], vds1, where) - vds1
    return Point(process, temp, code, figures)


def study(kit_name, root=".", points=None, jobs=1, log=print, vcm=None):
    """[Point] at every corner point and code, by default the nine corner points at codes 0 and 63, at the kit's VCM
    or at the one given."""
    kit = kits.kit(kit_name)
    kit = kit if vcm is None else dataclasses.replace(kit, vcm=vcm)
    sizes = designs.load(kit.name, root)
    if "gm" not in sizes:
        raise HeadroomError(f"design/{kit.name}.toml has no transconductor yet")
    cells = ports.committed_cells(kit, root)
    points = points or [(process, temp, code) for process in PROCESSES for temp in TEMPERATURES for code in CODES]
    reference_na = sizes["dac"]["reference_current_na"]
    with tempfile.TemporaryDirectory(prefix="caybiastune-headroom-") as scratch:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = [pool.submit(measure, kit, cells, root, Path(scratch, f"{process}_{temp:g}_{code}"), process, temp, code, reference_na)
                    for process, temp, code in points]
            found = []
            for run in runs:
                found.append(run.result())
                log(f"headroom: {found[-1].where} done")
    return found


def summary(points):
    """Lines of the summary table: quantity, worst value, where, need."""
    lines = []
    for figure, quantity, pick, need in ROWS:
        point, value = worst(points, figure, pick)
        lines.append(f"{quantity:<56}  {value:10.4f}  {point.where:<22}  {need}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="caybiastune headroom",
                                     description="Headroom of cbt_gm in the two-core section at rest and at 0.4 Vpp.")
    parser.add_argument("kit")
    parser.add_argument("--point", action="append", default=[], metavar="PROCESS:TEMP:CODE",
                        help="one corner point and code (default: the nine corner points at codes 0 and 63)")
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side, one ngspice thread each")
    parser.add_argument("--vcm", type=float, help="common mode in V in place of the kit's, to find the window of VCM")
    arguments = parser.parse_args(argv)
    try:
        points = [(process, float(temp), int(code)) for process, temp, code in (point.split(":") for point in arguments.point)]
    except ValueError:
        print("caybiastune headroom: error: a point is PROCESS:TEMP:CODE", file=sys.stderr)
        return 2
    try:
        found = study(arguments.kit, points=points, jobs=max(1, arguments.jobs), vcm=arguments.vcm)
    except (loop.LoopError, NetlistError, designs.DesignError, kits.KitError, ngspice.NgspiceError, OSError) as error:
        print(f"caybiastune headroom: error: {error}", file=sys.stderr)
        return 1

    # Print every point, then the worst of each row
    print(f"{arguments.kit}: headroom of cbt_gm at VCM {arguments.vcm or kits.kit(arguments.kit).vcm:g} V, {len(found)} corner points and codes")
    for point in found:
        print(f"{point.where}: " + ", ".join(f"{name} {value:.4f}" for name, value in sorted(point.figures.items())))
    print("\n".join(summary(found)))
    short = shortfalls(found)
    for line in short:
        print(f"short: {line}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
