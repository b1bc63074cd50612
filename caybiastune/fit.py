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

from . import design as designs
from . import devices, gmfix, halves, kits, knee, matching, ngspice, spread

# Temperatures of the specification
TEMPERATURES = (-40, 27, 85)

# Gate sweep step in V, and its start below zero
# The sweep starts at -0.3 V because the thin-oxide sg13_lv_nmos carries more than the grid's lowest density
# at VGS = 0 at ff and 27 C.
GATE_STEP = 0.001
GATE_START = -0.3

# Reverse source-bulk bias, from 0 to this share of VDD in steps of VSB_STEP V
VSB_STEP = 0.05

# Window of a local fit, as a share of the target current, and its fewest points
WINDOW = 0.1
FEWEST_POINTS = 5

# Largest residual that the tangent of a local fit may leave
# It was set at three times the 0.0166 of the first SG13G2 fits, taken from thin-oxide diodes below saturation.
# With the drain held at VDD/2 the largest residual of either kit is now 1.1e-3.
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

# Drain-source step of the knee sweeps in V, from 0 to VDD/2
DRAIN_STEP = 0.001

# Gate step about VCM that gives dI_D/dVGS of a triode device, and the drain step of its sweep, in V
TRIODE_GATE_STEP = 0.002
TRIODE_DRAIN_STEP = 0.00025

# Tables of each device, temperature and corner, indexed [vsb][density]
# vdssat_v is the 2 % knee, and vt_v and beta_a_per_v2 stand on it. two_id_over_gm_v and residual come from
# the tangent of sqrt(I_D), which the matching prediction reads for gm/I_D.
TABLES = ("vgs_v", "vdssat_v", "vt_v", "beta_a_per_v2", "two_id_over_gm_v", "residual")
TANGENT_TABLES = ("vgs_v", "two_id_over_gm_v", "residual")

# Tables of each triode device, temperature and corner, indexed [vds]
TRIODE_TABLES = ("id_a_per_square", "beta_a_per_v2", "vt_v")


class FitError(ValueError):
    """A sweep that failed or can't be read, or a fit that can't be made or misses its bound."""


def label(kit, corner, temp, geometry):
    """The kit, corner, temperature and device of a sweep, for messages."""
    model, w, l = geometry
    return f"{kit.name} {corner}, {temp} C, {model} W={w:g} um L={l:g} um"


def fitted_geometries(kit, netlist, root, where):
    """Sorted (model, w, l) of every device of the mirror netlist, and of the DAC's devices of the kit's
    dac_fitted_models, sizes in um."""
    found = set(devices.geometries(netlist, kit, where))
    if kit.dac_fitted_models:
        path = Path(root, "cells", kit.name, "cbt_dac.spice")
        try:
            text = path.read_text()
        except OSError as error:
            raise FitError(f"{path}: can't be read: {error}") from None
        microns_per_unit = 1e6 if kit.length_scale == "u" else 1.0
        dac = devices.transistors(text, kit.dac_fitted_models, microns_per_unit, str(path), name="cbt_dac")[1]
        found |= {(device.model, device.w, device.l) for device in dac}
    return sorted(found)


def source_bulk_steps(kit):
    """Reverse source-bulk biases in V, from 0 to the kit's share of VDD."""
    count = int(kit.fit_vsb_share * kit.vdd / VSB_STEP + 1e-9)
    return [round(step * VSB_STEP, 6) for step in range(count + 1)]


def gate_steps(kit, step=GATE_STEP):
    """Gate-source voltages of a sweep in V, from GATE_START to VDD."""
    count = round((kit.vdd - GATE_START) / step)
    return [round(GATE_START + index * step, 9) for index in range(count + 1)]


def output_name(temp, index):
    """The wrdata file of one temperature and device."""
    return f"sweep_{'m' if temp < 0 else ''}{abs(temp)}_{index}.dat"


def sweep_deck(kit, corner, geometries, temps=TEMPERATURES, step=GATE_STEP):
    """One corner's deck, and its sweeps as (output name, temperature, geometry) in run order.

    Each device is a lone device with its drain at VDD/2, the far end of the knee's saturation line, its own
    gate drive and ammeter, and all share one body source. A sweep drives one device while the others sit
    at zero gate bias.
    """
    vsbs = source_bulk_steps(kit)
    lines = [f"* device fit sweeps of {kit.name} at {corner}", *kit.model_lines(corner, thin_oxide=True), f".option gmin={GMIN:g}",
             f"Vdd vdd 0 {kit.vdd}", f"Vhalf half 0 {kit.vdd / 2}", "Vbody body 0 0"]
    for index, (model, w, l) in enumerate(geometries, 1):
        size = f"W={kit.size(w)} L={kit.size(l)}"
        lines.append(f"Vdrive{index} drive{index} 0 0")

        # Hang a PMOS from VDD with its bulk VSB above, or an NMOS from 0 with its bulk VSB below
        if kit.is_pmos(model):
            lines += [f"Egate{index} gate{index} 0 vdd drive{index} 1", f"Vmeter{index} leg{index} half 0",
                      f"Ebulk{index} bulk{index} body vdd 0 1", f"X{index} leg{index} gate{index} vdd bulk{index} {model} {size}"]
        else:
            lines += [f"Egate{index} gate{index} 0 drive{index} 0 1", f"Vmeter{index} half leg{index} 0",
                      f"Ebulk{index} bulk{index} 0 0 body 1", f"X{index} leg{index} gate{index} 0 bulk{index} {model} {size}"]

    # Sweep each device over gate and body at each temperature
    # Every plot is destroyed after it is written, so that a sweep that makes none writes no file.
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=10"]
    sweeps = []
    for temp in temps:
        lines.append(f"set temp = {temp}")
        for index, geometry in enumerate(geometries, 1):
            name = output_name(temp, index)
            sweeps.append((name, temp, geometry))
            lines += [f"dc vdrive{index} {GATE_START} {kit.vdd} {step} vbody 0 {vsbs[-1]} {VSB_STEP}",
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


def gate_at(gates, currents, target, start=0):
    """The VGS at which a rising sweep carries the target current, interpolated in log current."""
    if not currents[start] <= target <= currents[-1]:
        raise FitError(f"the current {target:.4g} A is outside the steadily rising sweep, "
                       f"{currents[start]:.4g} A to {currents[-1]:.4g} A")
    index = max(bisect.bisect_left(currents, target, start), start + 1)
    low, high = math.log(currents[index - 1]), math.log(currents[index])
    return gates[index - 1] + (gates[index] - gates[index - 1]) * (math.log(target) - low) / (high - low)


def tangent_sweep(gates, currents, vsbs, densities, squares, where, bound=RESIDUAL_BOUND):
    """{table: rows [vsb][density]} of the gate sweeps of one device at one temperature.

    vgs_v is the device's VGS at each density with its drain at VDD/2. two_id_over_gm_v and residual come
    from the tangent.
    """
    tables = {name: [] for name in TANGENT_TABLES}
    for vsb, sweep in zip(vsbs, currents):
        start = rising_start(sweep)
        rows = {name: [] for name in TANGENT_TABLES}
        for density in densities:
            try:
                _, vt, _, residual = tangent(gates, sweep, density * squares, start)
                if residual > bound:
                    raise FitError(f"residual {residual:.3g} is over the bound {bound:g}")
                vgs = gate_at(gates, sweep, density * squares, start)
            except FitError as error:
                raise FitError(f"{where}, VSB {vsb:g} V, {density:.4g} A per square: {error}") from None
            rows["vgs_v"].append(vgs)
            rows["two_id_over_gm_v"].append(rounded(vgs - vt))
            rows["residual"].append(rounded(residual, RESIDUAL_DIGITS))
        for name in TANGENT_TABLES:
            tables[name].append(rows[name])
    return tables


def drain_steps(kit, step=DRAIN_STEP):
    """Drain-source voltages of a knee sweep in V, from 0 to VDD/2."""
    count = round(kit.vdd / 2 / step)
    return [round(index * step, 9) for index in range(count + 1)]


def knee_name(temp, step):
    """The wrdata file of one temperature and source-bulk step of a knee run."""
    return f"knee_{'m' if temp < 0 else ''}{abs(temp)}_{step}.dat"


def knee_deck(kit, corner, geometry, gate_tables, temps, step=DRAIN_STEP):
    """One device's knee deck, and its sweeps as (output name, temperature, source-bulk step) in run order.

    The deck holds one lone device a density, all on one drain source. For each temperature and source-bulk
    step it sets each gate to the device's VGS at that density and sweeps VDS from 0 to VDD/2.
    gate_tables[temp] is the vgs_v table of that temperature, [vsb][density].
    """
    model, w, l = geometry
    vsbs = source_bulk_steps(kit)
    count = len(gate_tables[temps[0]][0])
    size = f"W={kit.size(w)} L={kit.size(l)}"
    lines = [f"* knee sweeps of {model} W={w:g} L={l:g} at {corner}", *kit.model_lines(corner, thin_oxide=True), f".option gmin={GMIN:g}"]

    # Hang PMOS devices from VDD and NMOS devices from 0, the bulk VSB beyond the source
    if kit.is_pmos(model):
        lines += [f"Vrail rail 0 {kit.vdd}", "Vdrain rail drain 0", "Vbulk bulk rail 0"]
        lines += [card for index in range(1, count + 1) for card in (
            f"Vgate{index} rail gate{index} 0", f"Vmeter{index} leg{index} drain 0",
            f"X{index} leg{index} gate{index} rail bulk {model} {size}")]
    else:
        lines += ["Vdrain drain 0 0", "Vbulk 0 bulk 0"]
        lines += [card for index in range(1, count + 1) for card in (
            f"Vgate{index} gate{index} 0 0", f"Vmeter{index} drain leg{index} 0",
            f"X{index} leg{index} gate{index} 0 bulk {model} {size}")]

    # Sweep the drains at every temperature and source-bulk step
    meters = " ".join(f"i(vmeter{index})" for index in range(1, count + 1))
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=10"]
    sweeps = []
    for temp in temps:
        lines.append(f"set temp = {temp}")
        for number, vsb in enumerate(vsbs):
            name = knee_name(temp, number)
            sweeps.append((name, temp, number))
            lines.append(f"alter vbulk dc = {vsb}")
            lines += [f"alter vgate{index} dc = {gate:.9f}" for index, gate in enumerate(gate_tables[temp][number], 1)]
            lines += [f"dc vdrain 0 {kit.vdd / 2} {step}", f"wrdata {name} {meters}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sweeps


def read_knee_sweep(text, drains, count, where):
    """Drain currents of one knee sweep in A, one list a density, checked point by point against the drain grid."""
    try:
        rows = ngspice.value_rows(text, count, where)
    except ngspice.NgspiceError as error:
        raise FitError(str(error)) from None
    if len(rows) != len(drains):
        raise FitError(f"{where}: {len(rows)} points, where the sweep has {len(drains)}")
    scale = [float(line.split()[0]) for line in text.splitlines() if line.split() and line.split()[0] != "v-sweep"]
    for number, (drain, expected) in enumerate(zip(scale, drains)):
        if abs(drain - expected) > 1e-6:
            raise FitError(f"{where}: point {number + 1} is at VDS {drain:g} V, where the sweep puts {expected:g} V")
    return [list(column) for column in zip(*rows)]


def knee_tables(drains, sweeps, gates, vsbs, densities, vdd, where):
    """{vdssat_v, vt_v, beta_a_per_v2} rows [vsb][density], beta per square.

    sweeps[vsb][density] is the drain current over drains, at the gate gates[vsb][density].
    """
    tables = {name: [] for name in ("vdssat_v", "vt_v", "beta_a_per_v2")}
    for vsb, currents, row_gates in zip(vsbs, sweeps, gates):
        rows = {name: [] for name in tables}
        for density, current, gate in zip(densities, currents, row_gates):
            try:
                saturation = knee.knee(drains, current, vdd)
            except knee.KneeError as error:
                raise FitError(f"{where}, VSB {vsb:g} V, {density:.4g} A per square: {error}") from None
            rows["vdssat_v"].append(rounded(saturation))
            rows["vt_v"].append(rounded(gate - saturation))
            rows["beta_a_per_v2"].append(rounded(2 * density / saturation ** 2))
        for name in tables:
            tables[name].append(rows[name])
    return tables


def run_sweeps(kit, deck, folder, sweeps, where):
    """The output texts of a knee or triode deck, or an error named by where(temp) of the first output missing."""
    try:
        return ngspice.run(deck, folder, [name for name, _, _ in sweeps], kit)
    except ngspice.NgspiceError as error:
        missing = [temp for name, temp, _ in sweeps if not Path(folder, name).is_file()]
        raise FitError(f"{where((missing or [sweeps[0][1]])[0])}: {error}") from None


def knee_corner(kit, corner, geometry, gate_tables, folder, temps=TEMPERATURES, step=DRAIN_STEP):
    """{temp: knee tables} of one device at one corner, from one ngspice run."""
    deck, sweeps = knee_deck(kit, corner, geometry, gate_tables, temps, step)
    drains, vsbs, densities = drain_steps(kit, step), source_bulk_steps(kit), kit.fit_densities()
    texts = run_sweeps(kit, deck, folder, sweeps, lambda temp: f"{label(kit, corner, temp, geometry)}, knee sweeps")

    # Read every sweep and find the knees
    found = {}
    for temp in temps:
        where = label(kit, corner, temp, geometry)
        currents = [read_knee_sweep(texts[knee_name(temp, number)], drains, len(densities),
                                    f"{where}: {knee_name(temp, number)}") for number in range(len(vsbs))]
        found[temp] = knee_tables(drains, currents, gate_tables[temp], vsbs, densities, kit.vdd, where)
    return found


def triode_label(kit, corner, temp, device):
    """The kit, corner, temperature and triode device of a sweep, for messages."""
    model, w, l, segments = device
    return f"{kit.name} {corner}, {temp} C, {model} W={w:g} um L={segments} x {l:g} um"


def triode_name(temp, side):
    """The wrdata file of one temperature and gate step of a triode run."""
    return f"triode_{'m' if temp < 0 else ''}{abs(temp)}_{side}.dat"


def triode_drains(kit, step=TRIODE_DRAIN_STEP):
    """Drain-source voltages of a triode sweep in V, from 0 past the top of the kit's VDS grid."""
    count = math.ceil(1.05 * kit.triode_vds_v[1] / step)
    return [round(index * step, 9) for index in range(count + 1)]


def triode_deck(kit, corner, device, temps, step=TRIODE_DRAIN_STEP, common=None):
    """A deck of one triode stack, its gate at VCM or at common and a step either side, sweeping VDS at each temperature."""
    model, w, l, segments = device
    common = kit.vcm if common is None else common
    drains = triode_drains(kit, step)
    lines = [f"* triode sweeps of {model} W={w:g} L={segments}x{l:g} at {corner}", *kit.model_lines(corner, thin_oxide=True),
             f".option gmin={GMIN:g}", f"Vgate gate 0 {common}", "Vdrain drain 0 0", "Vmeter drain leg0 0"]

    # Chain the segments from the drain to the source on the bulk
    for index in range(segments):
        source = "0" if index == segments - 1 else f"leg{index + 1}"
        lines.append(f"X{index} leg{index} gate {source} 0 {model} W={kit.size(w)} L={kit.size(l)}")
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set numdgt=10"]
    sweeps = []
    for temp in temps:
        lines.append(f"set temp = {temp}")
        for side, gate in ((-1, common - TRIODE_GATE_STEP), (0, common), (1, common + TRIODE_GATE_STEP)):
            name = triode_name(temp, side)
            sweeps.append((name, temp, side))
            lines += [f"alter vgate dc = {gate:.6f}", f"dc vdrain 0 {drains[-1]} {step}", f"wrdata {name} i(vmeter)",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sweeps


def triode_tables(drains, currents, grid, common, squares, where):
    """{id_a_per_square, beta_a_per_v2, vt_v} at each VDS of the grid, from the sweeps at VCM and a step either side.

    beta = (dI_D/dVGS) / VDS and Vt = VCM - I_D / (beta VDS) - VDS / 2, the triode law at fixed VDS.
    """
    low, middle, high = (currents[side] for side in (-1, 0, 1))
    if any(not later > earlier for earlier, later in zip(middle[1:], middle[2:])):
        raise FitError(f"{where}: the drain current does not rise with VDS at every step, so the device is not in triode")
    tables = {name: [] for name in TRIODE_TABLES}
    for vds in grid:
        current = knee.interpolate(drains, middle, vds)
        slope = (knee.interpolate(drains, high, vds) - knee.interpolate(drains, low, vds)) / (2 * TRIODE_GATE_STEP)
        if not (current > 0 and slope > 0):
            raise FitError(f"{where}: at VDS {vds:g} V the current {current:.4g} A or its slope {slope:.4g} A/V is not above zero")
        beta = slope / vds
        tables["id_a_per_square"].append(rounded(current / squares))
        tables["beta_a_per_v2"].append(rounded(beta / squares))
        tables["vt_v"].append(rounded(common - current / (beta * vds) - vds / 2))
    return tables


def triode_corner(kit, corner, device, folder, temps=TEMPERATURES, step=TRIODE_DRAIN_STEP, common=None):
    """{temp: triode tables} of one triode device at one corner, from one ngspice run, its gate at VCM or at common."""
    _, w, l, segments = device
    common = kit.vcm if common is None else common
    deck, sweeps = triode_deck(kit, corner, device, temps, step, common)
    drains = triode_drains(kit, step)
    texts = run_sweeps(kit, deck, folder, sweeps, lambda temp: f"{triode_label(kit, corner, temp, device)}, triode sweeps")
    found = {}
    for temp in temps:
        where = triode_label(kit, corner, temp, device)
        currents = {}
        for side in (-1, 0, 1):
            name = triode_name(temp, side)
            currents[side] = read_knee_sweep(texts[name], drains, 1, f"{where}: {name}")[0]
        found[temp] = triode_tables(drains, currents, kit.triode_vds(), common, w / (l * segments), where)
    return found


def fit_corner(kit, corner, geometries, folder, temps=TEMPERATURES, step=GATE_STEP, bound=RESIDUAL_BOUND,
               triodes=(), drain_step=DRAIN_STEP):
    """({geometry: {temp: tables}}, {triode device: {temp: tables}}) of one corner.

    One gate run gives each device's VGS and tangent at every density, then one knee run a device finds the
    saturation voltage at those VGS, and one run a triode device gives its triode fit.
    """
    began = time.monotonic()
    print(f"fit: {kit.name} {corner}: sweeping the gates of {len(geometries)} devices at {', '.join(map(str, temps))} C", flush=True)
    sweeps = run_corner(kit, corner, geometries, Path(folder, "gates"), temps, step)

    # Take the VGS and the tangent at every density
    gates, vsbs, densities = gate_steps(kit, step), source_bulk_steps(kit), kit.fit_densities()
    found = {geometry: {} for geometry in geometries}
    for (temp, geometry), currents in sweeps.items():
        _, w, l = geometry
        found[geometry][temp] = tangent_sweep(gates, currents, vsbs, densities, w / l, label(kit, corner, temp, geometry), bound)
    swept = time.monotonic()

    # Find the knee of every device at those VGS
    for index, geometry in enumerate(geometries):
        print(f"fit: {kit.name} {corner}: knees of {geometry[0]} W={geometry[1]:g} L={geometry[2]:g}", flush=True)
        knees = knee_corner(kit, corner, geometry, {temp: found[geometry][temp]["vgs_v"] for temp in temps},
                            Path(folder, f"knees_{index}"), temps, drain_step)
        for temp in temps:
            tables = found[geometry][temp] | knees[temp]
            tables["vgs_v"] = [[rounded(value) for value in row] for row in tables["vgs_v"]]
            found[geometry][temp] = {name: tables[name] for name in TABLES}
    kneed = time.monotonic()

    # Fit the triode devices
    triode = {}
    for index, device in enumerate(triodes):
        print(f"fit: {kit.name} {corner}: triode sweeps of {device[0]} W={device[1]:g} L={device[3]}x{device[2]:g}", flush=True)
        triode[device] = triode_corner(kit, corner, device, Path(folder, f"triode_{index}"), temps)
    print(f"fit: {kit.name} {corner}: gates in {swept - began:.1f} s, knees in {kneed - swept:.1f} s, "
          f"triode devices in {time.monotonic() - kneed:.1f} s", flush=True)
    return found, triode


def mismatch_devices(geometries):
    """(model, w, l) of each model's largest fitted geometry by gate area, the largest width on a tie."""
    largest = {}
    for model, w, l in geometries:
        if model not in largest or (w * l, w) > (largest[model][1] * largest[model][2], largest[model][1]):
            largest[model] = (model, w, l)
    return [largest[model] for model in sorted(largest)]


def fit_mismatch(kit, geometry, seed=matching.FIT_SEED, pairs=matching.FIT_PAIRS):
    """The pair mismatch constants of one device from a fixed-seed Monte Carlo run at tt and 27 C."""
    model, w, l = geometry
    print(f"fit: {kit.name}: mismatch of {pairs} pairs of {model} W={w:g} L={l:g}, seed {seed}", flush=True)
    try:
        constants = matching.fit(kit.name, model, w, l, pairs=pairs, seed=seed)
    except (matching.MatchingError, ngspice.NgspiceError) as error:
        raise FitError(f"{kit.name} {model} W={w:g} um L={l:g} um, seed {seed}: {error}") from None
    return {"model": model, "w": w, "l": l, "corner": "tt", "temp_c": 27, "seed": seed, "pairs": constants["pairs"],
            "a_vt_mv_um": rounded(constants["a_vt_mv_um"]), "a_beta_pct_um": rounded(constants["a_beta_pct_um"])}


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
            step=GATE_STEP, bound=RESIDUAL_BOUND, folder=None, triodes=None, drain_step=DRAIN_STEP):
    """Sweep and fit every device of the mirror netlist, the DAC's devices of the kit's dac_fitted_models and the
    kit's triode devices, fit the pair mismatch of each model, and write fits/<kit>.json under root.

    The file is written whole only after every corner has succeeded, so a failure leaves the old one.
    """
    kit = kits.kit(kit_name)
    netlist = netlist or f"cells/{kit.name}/cbt_mirror.spice"
    path = Path(root, netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: can't be read: {error}") from None
    geometries = fitted_geometries(kit, text, root, str(path))
    corners = list(corners or kit.corner_sections)
    triodes = kit.triode_devices if triodes is None else triodes
    commit = commit or source_commit(root)

    # Run the corners side by side
    found, triode = {}, {}
    with tempfile.TemporaryDirectory(prefix="caybiastune-fit-") as scratch:
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            runs = {corner: pool.submit(fit_corner, kit, corner, geometries, Path(folder or scratch, corner), temps, step,
                                        bound, triodes, drain_step) for corner in corners}
            pairs = [pool.submit(fit_mismatch, kit, geometry) for geometry in mismatch_devices(geometries)]
            for corner, future in runs.items():
                found[corner], triode[corner] = future.result()
            mismatch = [future.result() for future in pairs]

    # Assemble the document
    document = {
        "kit": kit.name,
        "command": command or f"caybiastune fit {kit.name}",
        "commit": commit,
        "netlist": str(netlist),
        "residual_bound": bound,
        "saturation_loss": knee.SATURATION_LOSS,
        "density_a": kit.fit_densities(),
        "vsb_v": source_bulk_steps(kit),
        "devices": [{"model": model, "w": w, "l": l,
                     "fits": {corner: {str(temp): found[corner][(model, w, l)][temp] for temp in temps} for corner in corners}}
                    for model, w, l in geometries],
        "triode": [{"model": model, "w": w, "l": l, "segments": segments, "vgs_v": kit.vcm, "vds_v": kit.triode_vds(),
                    "fits": {corner: {str(temp): triode[corner][(model, w, l, segments)][temp] for temp in temps}
                             for corner in corners}}
                   for model, w, l, segments in triodes],
        "mismatch": mismatch,
    }

    # Keep the geometry fits of an earlier run
    out = Path(root, "fits", f"{kit.name}.json")
    try:
        document["geometry_mismatch"] = json.loads(out.read_text())["geometry_mismatch"]
    except (OSError, ValueError, KeyError, TypeError):
        pass
    write_document(out, document)
    return out, document


def write_document(out, document):
    """Write a temporary file and put it in place.

    The temporary file is made readable to all, as a file written in place would be.
    """
    out.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=out.parent, prefix=f".{out.stem}-", suffix=".json", delete=False)
    try:
        with handle:
            handle.write(layout(document) + "\n")
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, out)
    except OSError as error:
        Path(handle.name).unlink(missing_ok=True)
        raise FitError(f"{out}: can't be written: {error}") from None


def fit_geometries(kit_name, root=".", command=None, commit=None, workers=PARALLEL_RUNS):
    """Fit the pair mismatch of every stack that the spread of gm counts, at its own width, length and segments
    (DR-22), and write them into fits/<kit>.json under geometry_mismatch, leaving the rest of the file as it is."""
    kit = kits.kit(kit_name)
    out = Path(root, "fits", f"{kit.name}.json")
    try:
        document = json.loads(out.read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{out}: can't be read: {error}; run caybiastune fit {kit.name} first") from None
    try:
        _, cells, _, reference_na = gmfix.sample_inputs(kit.name, root)
        devices = spread.stacks(gmfix.elements(cells, kit, reference_na))
    except (gmfix.GmfixError, spread.SpreadError, halves.NetlistError, designs.DesignError) as error:
        raise FitError(f"{kit.name}: the core's stacks can't be read: {error}") from None
    geometries = sorted({(device.model, device.w, device.l, device.segments) for device in devices.values()})

    # Fit each geometry in a run of its own
    def one(geometry):
        model, w, l, segments = geometry
        print(f"fit: {kit.name}: mismatch of {matching.FIT_PAIRS} pairs of {model} W={w:g} L={l:g} x{segments}, "
              f"seed {matching.FIT_SEED}", flush=True)
        try:
            constants = matching.fit(kit.name, model, w, l, segments=segments)
        except (matching.MatchingError, ngspice.NgspiceError) as error:
            raise FitError(f"{kit.name} {model} W={w:g} um L={l:g} um x{segments}: {error}") from None
        return {"model": model, "w": w, "l": l, "segments": segments, "pairs": constants["pairs"],
                "a_vt_mv_um": rounded(constants["a_vt_mv_um"]), "a_beta_pct_um": rounded(constants["a_beta_pct_um"])}

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        entries = list(pool.map(one, geometries))
    document["geometry_mismatch"] = {"command": command or f"caybiastune fit {kit.name} --geometries",
                                     "commit": commit or source_commit(root), "corner": "tt", "temp_c": 27,
                                     "seed": matching.FIT_SEED, "entries": entries}
    write_document(out, document)
    return out, entries


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="caybiastune fit",
                                     description="Sweeps the mirror's devices and fits Vt and beta on each one's 2 % "
                                                 "saturation knee at each current density, source-bulk voltage, corner "
                                                 "and temperature, and the kit's triode pair at VCM.")
    parser.add_argument("kit")
    parser.add_argument("--netlist", help="mirror netlist whose devices are fitted (default: cells/KIT/cbt_mirror.spice)")
    parser.add_argument("--geometries", action="store_true",
                        help="fit only the pair mismatch of the core's stacks at their own sizes, into geometry_mismatch")
    arguments = parser.parse_args(argv)

    # Fit the stacks of the spread of gm
    if arguments.geometries:
        try:
            out, entries = fit_geometries(arguments.kit, command=shlex.join(["caybiastune", "fit", *argv]))
        except (kits.KitError, FitError) as error:
            print(f"fit: error: {error}", file=sys.stderr)
            return 1
        for entry in entries:
            print(f"fit: {entry['model']} W={entry['w']:g} L={entry['l']:g} x{entry['segments']}: "
                  f"A_VT = {entry['a_vt_mv_um']:g} mV um, A_beta = {entry['a_beta_pct_um']:g} % um")
        print(f"fit: wrote {len(entries)} geometries into {out}")
        return 0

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
