"""Device fits"""

import argparse
import bisect
import concurrent.futures
import json
import math
import os
import shlex
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import devices, kits, ngspice

# Temperatures of the specification
TEMPERATURES = (-40, 27, 85)

# Gate sweep step in V, from 0 to VDD
GATE_STEP = 0.001

# Reverse source-bulk bias, from 0 to this share of VDD in steps of VSB_STEP V
VSB_STEP = 0.05

# Window of a local fit, as a share of the target current, and its fewest points
WINDOW = 0.1
FEWEST_POINTS = 5

# Largest residual that a local fit may leave, three times the largest that the kits give
# That largest is 0.0166, from the SG13G2 lv nmos diode at 1 nA per square, ff and 85 C, whose gate then sits at
# 3 mV, far from saturation. Every fit with a gate above 0.15 V stays below 5e-4.
RESIDUAL_BOUND = 0.05

# ngspice runs at once, each with one thread, because other work shares the cores
PARALLEL_RUNS = 3

# Junction conductance that ngspice adds to every device
# The default of 1e-12 S passes about 1 pA at 1 V of junction bias, which is close to the lowest
# density times the squares of a small device, so the sweeps cut it.
GMIN = 1e-15

# Significant digits kept in the fits file
DIGITS = 6
RESIDUAL_DIGITS = 3

# Tables of each device, temperature and corner, indexed [vsb][density]
TABLES = ("vgs_v", "vt_v", "beta_a_per_v2", "residual")


class FitError(ValueError):
    """A sweep that failed or can't be read, or a fit that can't be made or misses its bound."""


def label(kit, corner, temp, geometry):
    """The kit, corner, temperature and device of a sweep, for messages."""
    model, w, l = geometry
    return f"{kit.name} {corner}, {temp} C, {model} W={w:g} um L={l:g} um"


def source_bulk_steps(kit):
    """Reverse source-bulk biases in V, from 0 to the kit's share of VDD."""
    count = int(kit.fit_vsb_share * kit.vdd / VSB_STEP + 1e-9)
    return [round(step * VSB_STEP, 6) for step in range(count + 1)]


def gate_steps(kit, step=GATE_STEP):
    """Gate-source voltages of a sweep in V, from 0 to VDD."""
    count = round(kit.vdd / step)
    return [round(index * step, 9) for index in range(count + 1)]


def output_name(temp, index):
    """The wrdata file of one temperature and device."""
    return f"sweep_{'m' if temp < 0 else ''}{abs(temp)}_{index}.dat"


def sweep_deck(kit, corner, geometries, temps=TEMPERATURES, step=GATE_STEP):
    """One corner's deck, and its sweeps as (output name, temperature, geometry) in run order.

    Each device is a lone diode with its own gate drive and ammeter, and all share one body source. A
    sweep drives one device while the others sit at zero bias.
    """
    vsbs = source_bulk_steps(kit)
    lines = [f"* device fit sweeps of {kit.name} at {corner}", *kit.model_lines(corner), f".option gmin={GMIN:g}",
             f"Vdd vdd 0 {kit.vdd}", "Vbody body 0 0"]
    for index, (model, w, l) in enumerate(geometries, 1):
        size = f"W={kit.size(w)} L={kit.size(l)}"
        lines.append(f"Vdrive{index} drive{index} 0 0")

        # Hang a PMOS diode from VDD with its bulk VSB above, or an NMOS diode from 0 with its bulk VSB below
        if model == kit.pfet:
            lines += [f"Egate{index} feed{index} 0 vdd drive{index} 1", f"Vmeter{index} gate{index} feed{index} 0",
                      f"Ebulk{index} bulk{index} body vdd 0 1", f"X{index} gate{index} gate{index} vdd bulk{index} {model} {size}"]
        else:
            lines += [f"Egate{index} feed{index} 0 drive{index} 0 1", f"Vmeter{index} feed{index} gate{index} 0",
                      f"Ebulk{index} bulk{index} 0 0 body 1", f"X{index} gate{index} gate{index} 0 bulk{index} {model} {size}"]

    # Sweep each device over gate and body at each temperature
    # Every plot is destroyed after it is written, so that a sweep that makes none writes no file.
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=10"]
    sweeps = []
    for temp in temps:
        lines.append(f"set temp = {temp}")
        for index, geometry in enumerate(geometries, 1):
            name = output_name(temp, index)
            sweeps.append((name, temp, geometry))
            lines += [f"dc vdrive{index} 0 {kit.vdd} {step} vbody 0 {vsbs[-1]} {VSB_STEP}",
                      f"wrdata {name} v(drive{index}) v(body) i(vmeter{index})", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sweeps


def read_sweep(text, gates, vsbs, where):
    """Drain currents of one sweep in A, one list a source-bulk step, checked point by point against the grid."""
    try:
        rows = ngspice.value_rows(text, 3, where)
    except ngspice.NgspiceError as error:
        raise FitError(str(error)) from None
    if len(rows) != len(gates) * len(vsbs):
        raise FitError(f"{where}: {len(rows)} points, where the sweep has {len(gates) * len(vsbs)}")

    # Check that each point sits where the sweep puts it
    currents = [[] for _ in vsbs]
    for number, (gate, body, current) in enumerate(rows):
        step, point = divmod(number, len(gates))
        if abs(gate - gates[point]) > 1e-6 or abs(body - vsbs[step]) > 1e-6:
            raise FitError(f"{where}: point {number + 1} is at VGS {gate:g} V and VSB {body:g} V, "
                           f"where the sweep puts {gates[point]:g} V and {vsbs[step]:g} V")
        currents[step].append(current)
    return currents


def stopped_at(folder, sweeps, kit, corner, gates, vsbs):
    """The first sweep of a failed run whose output is missing or can't be read."""
    for name, temp, geometry in sweeps:
        path = Path(folder, name)
        try:
            read_sweep(path.read_text(), gates, vsbs, name)
        except (OSError, FitError):
            return label(kit, corner, temp, geometry)
    return f"{kit.name} {corner}, with every sweep written"


def run_corner(kit, corner, geometries, folder, temps=TEMPERATURES, step=GATE_STEP):
    """{(temp, geometry): drain currents per source-bulk step} of one corner, from one ngspice run."""
    deck, sweeps = sweep_deck(kit, corner, geometries, temps, step)
    gates, vsbs = gate_steps(kit, step), source_bulk_steps(kit)
    try:
        texts = ngspice.run(deck, folder, [name for name, _, _ in sweeps], kit)
    except ngspice.NgspiceError as error:
        raise FitError(f"{stopped_at(folder, sweeps, kit, corner, gates, vsbs)}: {error}") from None

    # Read every sweep
    found = {}
    for name, temp, geometry in sweeps:
        found[(temp, geometry)] = read_sweep(texts[name], gates, vsbs, f"{label(kit, corner, temp, geometry)}: {name}")
    return found


def rising_start(currents):
    """The first index from which the currents are positive and rise at every step to the end."""
    start = len(currents) - 1
    while start > 0 and 0 < currents[start - 1] < currents[start]:
        start -= 1
    return start


def window(currents, target, start=0):
    """(first, end) of the points of a local fit, those within WINDOW of the target and at least FEWEST_POINTS.

    currents rise at every step from start. A window with too few points grows by the neighbour nearer the
    target in log current.
    """
    low, high = target * (1 - WINDOW), target * (1 + WINDOW)
    if not currents[start] <= low or not high <= currents[-1]:
        raise FitError(f"the current {target:.4g} A is outside the steadily rising sweep, "
                       f"{currents[start]:.4g} A to {currents[-1]:.4g} A")
    first = bisect.bisect_left(currents, low, start)
    end = bisect.bisect_right(currents, high, start)

    # Grow a short window toward the nearer neighbour
    while end - first < FEWEST_POINTS:
        below = abs(math.log(currents[first - 1] / target)) if first > start else math.inf
        above = abs(math.log(currents[end] / target)) if end < len(currents) else math.inf
        if below == above == math.inf:
            raise FitError(f"the sweep has fewer than {FEWEST_POINTS} rising points")
        if below < above:
            first -= 1
        else:
            end += 1
    return first, end


def tangent(gates, currents, target, start=0):
    """(VGS, Vt, beta, residual) of the least-squares line of sqrt(I_D) against |VGS| near a target current.

    A slope b of the line gives gm = 2 sqrt(I_D) b, so 2 I_D / gm = sqrt(I_D) / b, Vt is where the line
    crosses zero, and beta = gm^2 / (2 I_D) = 2 b^2. The residual is the rms misfit over sqrt(I_D).
    """
    first, end = window(currents, target, start)
    xs = gates[first:end]
    ys = [math.sqrt(current) for current in currents[first:end]]

    # Fit the line about its centre
    centre_x, centre_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - centre_x) ** 2 for x in xs)
    slope = sum((x - centre_x) * (y - centre_y) for x, y in zip(xs, ys)) / spread
    if not slope > 0:
        raise FitError(f"sqrt(I_D) does not rise with VGS near {target:.4g} A")
    offset = centre_y - slope * centre_x

    # Read the tangent at the target
    root = math.sqrt(target)
    misfit = math.sqrt(sum((y - offset - slope * x) ** 2 for x, y in zip(xs, ys)) / len(xs))
    return (root - offset) / slope, -offset / slope, 2 * slope ** 2, misfit / root


def rounded(value, digits=DIGITS):
    """A float cut to its significant digits."""
    return float(f"{value:.{digits}g}")


def fit_sweep(gates, currents, vsbs, densities, squares, where, bound=RESIDUAL_BOUND):
    """{table: rows [vsb][density]} of one device at one temperature, beta per square."""
    tables = {name: [] for name in TABLES}
    for vsb, sweep in zip(vsbs, currents):
        start = rising_start(sweep)
        rows = {name: [] for name in TABLES}
        for density in densities:
            try:
                vgs, vt, beta, residual = tangent(gates, sweep, density * squares, start)
                if residual > bound:
                    raise FitError(f"residual {residual:.3g} is over the bound {bound:g}")
            except FitError as error:
                raise FitError(f"{where}, VSB {vsb:g} V, {density:.4g} A per square: {error}") from None
            rows["vgs_v"].append(rounded(vgs))
            rows["vt_v"].append(rounded(vt))
            rows["beta_a_per_v2"].append(rounded(beta / squares))
            rows["residual"].append(rounded(residual, RESIDUAL_DIGITS))
        for name in TABLES:
            tables[name].append(rows[name])
    return tables


def fit_corner(kit, corner, geometries, folder, temps=TEMPERATURES, step=GATE_STEP, bound=RESIDUAL_BOUND):
    """{geometry: {temp: tables}} of one corner."""
    began = time.monotonic()
    print(f"fit: {kit.name} {corner}: sweeping {len(geometries)} devices at {', '.join(map(str, temps))} C", flush=True)
    sweeps = run_corner(kit, corner, geometries, folder, temps, step)
    swept = time.monotonic()

    # Fit every sweep
    gates, vsbs, densities = gate_steps(kit, step), source_bulk_steps(kit), kit.fit_densities()
    found = {geometry: {} for geometry in geometries}
    for (temp, geometry), currents in sweeps.items():
        _, w, l = geometry
        found[geometry][temp] = fit_sweep(gates, currents, vsbs, densities, w / l, label(kit, corner, temp, geometry), bound)
    print(f"fit: {kit.name} {corner}: swept in {swept - began:.1f} s, fitted in {time.monotonic() - swept:.1f} s", flush=True)
    return found


def largest_residual(document):
    """(residual, where) of the largest residual of a fits document, the first in file order on a tie."""
    best = None
    for device in document["devices"]:
        for corner, temps in device["fits"].items():
            for temp, tables in temps.items():
                for step, row in enumerate(tables["residual"]):
                    for point, value in enumerate(row):
                        if best is None or value > best[0]:
                            where = (f"{document['kit']} {corner}, {temp} C, {device['model']} W={device['w']:g} um "
                                     f"L={device['l']:g} um, VSB {document['vsb_v'][step]:g} V, "
                                     f"{document['density_a'][point]:.4g} A per square")
                            best = (value, where)
    if best is None:
        raise FitError("the fits hold no residual")
    return best


def source_commit(root):
    """The short commit of the tree at root, with -dirty where it has changes outside fits/."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)fits"], cwd=root,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise FitError(f"{root}: can't tell the commit: {error}") from None
    return head.stdout.strip() + ("-dirty" if changes.stdout.strip() else "")


def layout(value, depth=0):
    """JSON text with every list of numbers on one line, so that a table reads one row a line."""
    pad, inner = "  " * depth, "  " * (depth + 1)
    if isinstance(value, dict):
        items = [f"{inner}{json.dumps(key)}: {layout(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + f"\n{pad}}}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        return "[\n" + ",\n".join(inner + layout(item, depth + 1) for item in value) + f"\n{pad}]"
    return json.dumps(value)


def fit_kit(kit_name, netlist=None, root=".", command=None, commit=None, corners=None, temps=TEMPERATURES,
            step=GATE_STEP, bound=RESIDUAL_BOUND, folder=None):
    """Sweep and fit every device of the mirror netlist, and write fits/<kit>.json under root.

    The file is written whole only after every corner has succeeded, so a failure leaves the old one.
    """
    kit = kits.kit(kit_name)
    netlist = netlist or f"cells/{kit.name}/cbt_mirror.spice"
    path = Path(root, netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: can't be read: {error}") from None
    geometries = devices.geometries(text, kit, str(path))
    corners = list(corners or kit.corner_sections)
    commit = commit or source_commit(root)

    # Run the corners side by side
    found = {}
    with tempfile.TemporaryDirectory(prefix="caybiastune-fit-") as scratch:
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            runs = {corner: pool.submit(fit_corner, kit, corner, geometries, Path(folder or scratch, corner), temps, step,
                                        bound) for corner in corners}
            for corner, future in runs.items():
                found[corner] = future.result()

    # Assemble the document
    document = {
        "kit": kit.name,
        "command": command or f"caybiastune fit {kit.name}",
        "commit": commit,
        "netlist": str(netlist),
        "residual_bound": bound,
        "density_a": kit.fit_densities(),
        "vsb_v": source_bulk_steps(kit),
        "devices": [{"model": model, "w": w, "l": l,
                     "fits": {corner: {str(temp): found[corner][(model, w, l)][temp] for temp in temps} for corner in corners}}
                    for model, w, l in geometries],
    }

    # Write a temporary file and put it in place
    # The temporary file is made readable to all, as a file written in place would be.
    out = Path(root, "fits", f"{kit.name}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=out.parent, prefix=f".{kit.name}-", suffix=".json", delete=False)
    try:
        with handle:
            handle.write(layout(document) + "\n")
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, out)
    except OSError as error:
        Path(handle.name).unlink(missing_ok=True)
        raise FitError(f"{out}: can't be written: {error}") from None
    return out, document


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="caybiastune fit",
                                     description="Sweeps the mirror's devices and fits Vt, beta and the body effect "
                                                 "at each current density, corner and temperature.")
    parser.add_argument("kit")
    parser.add_argument("--netlist", help="mirror netlist whose devices are fitted (default: cells/KIT/cbt_mirror.spice)")
    arguments = parser.parse_args(argv)

    # Fit and write
    began = time.monotonic()
    try:
        out, document = fit_kit(arguments.kit, arguments.netlist, command=shlex.join(["caybiastune", "fit", *argv]))
        residual, where = largest_residual(document)
    except (kits.KitError, devices.NetlistError, FitError) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    print(f"fit: largest residual {residual:.3g} against the bound {document['residual_bound']:g}, at {where}")
    print(f"fit: wrote {out} for commit {document['commit']} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
