"""Bench post scripts"""

# Standard library only, so that signoff's post step runs it with any python3 from the project's root.

import json
import math
import os
import sys
from pathlib import Path

from . import design as designs
from .kits import KITS, kit

CODES = 64
COPY_ERROR_AT_COMPLIANCE = 0.02
MIRROR_COLUMNS = ["v-sweep", "iout", "iin", "code", "operating"]
MATCH_COLUMNS = ["v-sweep", "iout", "iin"]
DAC_COLUMNS = ["v-sweep", "output", "unit", "offset"]
GM_COLUMNS = ["v-sweep", "output", "core", "drain_a", "drain_b", "code"]
TRIM_COLUMNS = ["v-sweep", "output", "code"]

# Differential input steps of the gm and trim benches, in V
GM_STEPS = [-0.05, 0.0, 0.05]
TRIM_STEPS = [-0.05, 0.05]
GM_CODES = [0, 63]
TRIM_TARGET_NS = 2.0

# The start-up bench holds the outputs at a rail, and a start that missed it by more proves nothing.
START_TOLERANCE_V = 0.05

# Branches that the power-up bench writes, voltages first and the tuning current last. A kit whose
# transconductor is not drawn yet powers up cbt_bias alone and writes the first seven.
POWERUP_BIAS = ["reference", "mirror_gate", "dump", "input_cascode", "output_cascode", "turn_round", "vb"]
POWERUP_VOLTAGES = [*POWERUP_BIAS,
                    "replica_top", "replica_drain", "drain_a", "drain_b", "cascode_gate_a", "cascode_gate_b",
                    "amplifier_tail_a", "amplifier_tail_b", "amplifier_load_a", "amplifier_load_b", "division_gate_a",
                    "division_gate_b", "division_vb", "bias_line", "cmfb_tail_p", "cmfb_tail_n", "cmfb_fold", "sink_gate",
                    "outp", "outn"]
POWERUP_CODES = [0, CODES - 1]

# The last point may sit a few rounding errors off the operating headroom that the bench wrote.
END_TOLERANCE_V = 1e-6


class FigureError(ValueError):
    """A bench output that is missing, garbled or can't decide a figure."""


def read_blocks(path, columns):
    """The blocks of a wrdata file written with wr_vecnames and appendwrite, as lists of rows of floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: can't be read: {error}") from None
    blocks = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words == columns:
            blocks.append([])
            continue
        if not blocks:
            raise FigureError(f"{path}:{number}: data before the header {' '.join(columns)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if len(row) != len(columns) or not all(map(math.isfinite, row)):
            raise FigureError(f"{path}:{number}: expected {len(columns)} finite numbers, found {line.strip()[:80]}")
        blocks[-1].append(row)
    if not blocks:
        raise FigureError(f"{path}: no block with the header {' '.join(columns)}")
    return blocks


def single_sweep(path, columns, bench):
    """The rows of the one DC sweep that a bench writes."""
    blocks = read_blocks(path, columns)
    if len(blocks) != 1:
        raise FigureError(f"{path}: {len(blocks)} sweeps, where the {bench} bench writes one")
    return blocks[0]


def code_of(path, code, seen):
    """A swept code as a whole number, which must be in range and new."""
    if code != int(code) or not 0 <= code < CODES or int(code) in seen:
        raise FigureError(f"{path}: code {code:g} is out of range or repeated")
    return int(code)


def require_codes(path, found, what):
    """Fail unless found holds every code."""
    if missing := sorted(set(range(CODES)) - set(found)):
        raise FigureError(f"{path}: no {what} for code {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))


def mirror_sweeps(path):
    """{code: (input current, [(headroom, output current)] rising from 0 to the operating headroom)} from the mirror bench.

    The bench writes each code as consecutive pieces, a block each, which join into one sweep."""
    sweeps = {}
    operating = {}
    code = None
    for block in read_blocks(path, MIRROR_COLUMNS):
        if not block:
            raise FigureError(f"{path}: a piece has a header and no points")

        # Check that the piece holds one code, current and operating headroom
        codes = {row[3] for row in block}
        currents = {row[2] for row in block}
        tops = {row[4] for row in block}
        if len(codes) != 1 or len(currents) != 1 or len(tops) != 1:
            raise FigureError(f"{path}: a piece mixes codes, input currents or operating headrooms")
        piece_code, current, top = codes.pop(), currents.pop(), tops.pop()
        if piece_code != int(piece_code) or not 0 <= piece_code < CODES:
            raise FigureError(f"{path}: code {piece_code:g} is out of range")
        if current <= 0:
            raise FigureError(f"{path}: code {piece_code:g} has an input current of {current:g} A, which must be above zero")
        points = [(row[0], row[1]) for row in block]
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise FigureError(f"{path}: code {piece_code:g}: the headroom must rise within a piece")

        # Continue the code of the block before, from above its last point
        if piece_code == code and points[0][0] != 0:
            joined_current, joined = sweeps[code]
            if current != joined_current or top != operating[code]:
                raise FigureError(f"{path}: code {code}: the pieces differ in input current or operating headroom")
            if points[0][0] <= joined[-1][0]:
                raise FigureError(f"{path}: code {code}: a piece from {points[0][0]:g} V overlaps the sweep up to {joined[-1][0]:g} V")
            joined.extend(points)
            continue

        # Start a new code at zero headroom
        code = int(piece_code)
        if code in sweeps:
            raise FigureError(f"{path}: code {code} is repeated")
        if points[0][0] != 0:
            raise FigureError(f"{path}: code {code}: the sweep starts at {points[0][0]:g} V, not at 0")
        sweeps[code] = (current, points)
        operating[code] = top

    # Check each whole sweep
    require_codes(path, sweeps, "sweep")
    for code, (current, points) in sorted(sweeps.items()):
        if len(points) < 10:
            raise FigureError(f"{path}: code {code}: a sweep of {len(points)} points is too short")
        if abs(points[-1][0] - operating[code]) > END_TOLERANCE_V:
            raise FigureError(f"{path}: code {code}: the sweep ends at {points[-1][0]:g} V, not at the operating headroom of {operating[code]:g} V")
    return sweeps


def copy_error_pct(current, points):
    """Copy error in % at the operating voltage, the last point of the sweep."""
    return 100 * abs(points[-1][1] / current - 1)


def compliance_v(current, points):
    """Largest headroom at which the copy error reaches 2 %, interpolated between sweep points."""
    ratios = [(headroom, output / current) for headroom, output in points]
    if abs(ratios[-1][1] - 1) >= COPY_ERROR_AT_COMPLIANCE:
        return ratios[-1][0]

    # Walk down from the operating voltage
    for (low, low_ratio), (high, high_ratio) in zip(reversed(ratios[:-1]), reversed(ratios[1:])):
        if abs(low_ratio - 1) >= COPY_ERROR_AT_COMPLIANCE:
            # Interpolate the signed ratio, which stays linear where the error passes through zero.
            target = 1 - COPY_ERROR_AT_COMPLIANCE if low_ratio < 1 else 1 + COPY_ERROR_AT_COMPLIANCE
            share = (target - high_ratio) / (low_ratio - high_ratio)
            return high - share * (high - low)
    raise FigureError("the copy error never reaches 2 % down to zero headroom, so the sweep can't decide the compliance")


def worst(values):
    """(code, value) of the largest value, the lowest code on a tie."""
    if not values:
        raise FigureError("no values to reduce")
    return max(sorted(values.items()), key=lambda item: item[1])


def mirror(folder):
    """Lines 'name = value' of the mirror bench from the run folder."""
    sweeps = mirror_sweeps(Path(folder, "mirror.dat"))
    errors = {code: copy_error_pct(*sweep) for code, sweep in sweeps.items()}
    try:
        headrooms = {code: compliance_v(*sweep) for code, sweep in sweeps.items()}
    except FigureError as error:
        raise FigureError(f"{Path(folder, 'mirror.dat')}: {error}") from None
    error_code, error_value = worst(errors)
    headroom_code, headroom_value = worst(headrooms)
    return [
        f"copy_error_pct = {error_value:.6g}",
        f"copy_error_code = {error_code}",
        f"compliance_v = {headroom_value:.6g}",
        f"compliance_code = {headroom_code}",
    ]


def match_points(path):
    """{code: (input current, output current)} from the match bench, one operating point a code."""
    points = {}
    for code, output, current in single_sweep(path, MATCH_COLUMNS, "match"):
        code = code_of(path, code, points)
        if current <= 0:
            raise FigureError(f"{path}: code {code} has an input current of {current:g} A, which must be above zero")
        points[code] = (current, output)
    require_codes(path, points, "point")
    return points


def match(folder):
    """Lines 'name = value' of the match bench from the run folder."""
    points = match_points(Path(folder, "match.dat"))
    signed = {code: 100 * (output / current - 1) for code, (current, output) in points.items()}
    error_code, error_value = worst({code: abs(value) for code, value in signed.items()})

    # Print the signed errors at the ends of the decade too, for the spread against the hand model
    return [
        f"copy_error_pct = {error_value:.6g}",
        f"copy_error_code = {error_code}",
        f"signed_error_code0_pct = {signed[0]:.6g}",
        f"signed_error_code63_pct = {signed[CODES - 1]:.6g}",
    ]


def dac_points(path):
    """(unit current, offset units, {code: output current}) from the dac bench."""
    rows = single_sweep(path, DAC_COLUMNS, "dac")
    units = {row[2] for row in rows}
    offsets = {row[3] for row in rows}
    if len(units) != 1 or len(offsets) != 1:
        raise FigureError(f"{path}: the unit current and the offset units must be the same at every code")
    unit, offset = units.pop(), offsets.pop()
    if unit <= 0 or offset != int(offset) or offset < 1:
        raise FigureError(f"{path}: a unit current of {unit:g} A and {offset:g} offset units can't make a DAC")
    currents = {}
    for code, output, _, _ in rows:
        code = code_of(path, code, currents)
        if output <= 0:
            raise FigureError(f"{path}: code {code} has an output current of {output:g} A, which must be above zero")
        currents[code] = output
    require_codes(path, currents, "point")
    return unit, int(offset), currents


def off_current(offset, currents):
    """Current at code 0 beyond the offset group's share of the DAC's straight line, in A.

    The line through codes 0 and 63 gives the unit current that the binary groups steer. What code 0
    carries beyond N0 of those units is what the off switches let through, together with any leakage
    that does not grow with the code.
    """
    top = CODES - 1
    step = (currents[top] - currents[0]) / top
    return currents[0] - offset * step


def dac(folder):
    """Lines 'name = value' of the dac bench from the run folder, after a table of every code."""
    unit, offset, currents = dac_points(Path(folder, "dac.dat"))
    errors = {code: 100 * (current / (unit * (offset + code)) - 1) for code, current in currents.items()}
    error_code, error_value = worst({code: abs(value) for code, value in errors.items()})

    # Show every code against I_u (N0 + code)
    table = [f"code {code}: {1e9 * current:.5g} nA against {1e9 * unit * (offset + code):.5g} nA, {errors[code]:+.3f} %"
             for code, current in sorted(currents.items())]
    return table + [
        f"dac_error_pct = {error_value:.6g}",
        f"dac_error_code = {error_code}",
        f"code0_na = {1e9 * currents[0]:.6g}",
        f"code63_na = {1e9 * currents[CODES - 1]:.6g}",
        f"off_current_na = {1e9 * abs(off_current(offset, currents)):.6g}",
    ]


def text_lines(path):
    """(line number, words, line) of each non-empty line of a bench's text output."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: can't be read: {error}") from None
    return [(number, line.split(), line) for number, line in enumerate(lines, 1) if line.split()]


def powerup_points(path):
    """({(phase, code): {branch: value}}, branches) from the power-up bench, phase 'op' or 'end'.

    Each phase starts with a line 'op CODE' or 'end CODE', and ngspice's print follows with a line
    'name = value' for each branch, the name led by the name of its plot. The branches are those of
    cbt_core where any branch of the transconductor appears, and those of cbt_bias otherwise."""
    wanted = [*POWERUP_VOLTAGES, "output", "ideal"]
    points = {}
    current = None
    for number, words, line in text_lines(path):

        # Start a phase
        if words[0] in ("op", "end"):
            if len(words) != 2 or not words[1].isdigit():
                raise FigureError(f"{path}:{number}: expected a phase and a code, found {line.strip()[:80]}")
            current = (words[0], int(words[1]))
            if current in points:
                raise FigureError(f"{path}:{number}: {current[0]} at code {current[1]} is repeated")
            points[current] = {}
            continue

        # Read one value of the phase
        if current is None:
            raise FigureError(f"{path}:{number}: a value before the first phase line")
        if len(words) != 3 or words[1] != "=":
            raise FigureError(f"{path}:{number}: expected 'name = value', found {line.strip()[:80]}")
        name = words[0].rsplit(".", 1)[-1]
        try:
            value = float(words[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {name} is not finite")
        if name not in wanted or name in points[current]:
            raise FigureError(f"{path}:{number}: {name} is unexpected or repeated")
        points[current][name] = value

    # Require every branch of both phases at both codes
    core = any(name not in POWERUP_BIAS for values in points.values() for name in values if name not in ("output", "ideal"))
    branches = POWERUP_VOLTAGES if core else POWERUP_BIAS
    wanted = [*branches, "output", "ideal"]
    for phase in ("op", "end"):
        for code in POWERUP_CODES:
            if (phase, code) not in points:
                raise FigureError(f"{path}: no {phase} phase for code {code}")
            if missing := [name for name in wanted if name not in points[phase, code]]:
                raise FigureError(f"{path}: the {phase} phase of code {code} has no {missing[0]}")
    if extra := sorted(set(points) - {(phase, code) for phase in ("op", "end") for code in POWERUP_CODES}):
        raise FigureError(f"{path}: unexpected {extra[0][0]} phase for code {extra[0][1]}")
    return points, branches


def powerup(folder):
    """Lines 'name = value' of the power-up bench from the run folder, after each branch's end against its operating point."""
    points, branches = powerup_points(Path(folder, "powerup.txt"))
    table = []
    node_errors = {}
    current_errors = {}
    operating_errors = {}
    for code in POWERUP_CODES:
        operating, end = points["op", code], points["end", code]
        if operating["output"] == 0 or operating["ideal"] <= 0:
            raise FigureError(f"code {code}: the operating point carries no output current, so nothing can settle to it")

        # Compare each branch at the end of the ramp with its operating point
        for branch in branches:
            node_errors[branch, code] = abs(end[branch] - operating[branch])
            table.append(f"code {code} {branch}: {end[branch]:.6g} V after the ramp, {operating[branch]:.6g} V at the operating point")
        current_errors[code] = 100 * abs(end["output"] / operating["output"] - 1)
        operating_errors[code] = 100 * abs(abs(operating["output"]) / operating["ideal"] - 1)
        table.append(f"code {code} output: {1e9 * abs(end['output']):.6g} nA after the ramp, {1e9 * abs(operating['output']):.6g} nA "
                     f"at the operating point, {1e9 * operating['ideal']:.6g} nA ideal")

    # Take the worst branch and code
    (branch, node_code), node_value = worst(node_errors)
    current_code, current_value = worst(current_errors)
    operating_code, operating_value = worst(operating_errors)
    table.append(f"worst branch: {branch} at code {node_code}")
    return table + [
        f"node_error_mv = {1e3 * node_value:.6g}",
        f"current_error_pct = {current_value:.6g}",
        f"current_error_code = {current_code}",
        f"operating_error_pct = {operating_value:.6g}",
        f"operating_error_code = {operating_code}",
    ]


def slope(path, code, points, steps):
    """(gm, {step: row}) of one code from its rows, which must sit on the bench's Vid steps."""
    found = {}
    for row in points:
        step = next((step for step in steps if abs(row[0] - step) < 1e-9), None)
        if step is None or step in found:
            raise FigureError(f"{path}: code {code}: Vid = {row[0]:g} V is not one of the steps {steps} or is repeated")
        found[step] = row
    if len(found) != len(steps):
        raise FigureError(f"{path}: code {code}: {len(found)} of the {len(steps)} Vid steps")
    low, high = found[steps[0]], found[steps[-1]]
    return (high[1] - low[1]) / (steps[-1] - steps[0]), found


def gm_points(path):
    """{code: rows} of the gm bench, at codes 0 and 63 with three Vid steps each."""
    codes = {}
    for block in read_blocks(path, GM_COLUMNS):
        found = {row[5] for row in block}
        if len(found) != 1:
            raise FigureError(f"{path}: a sweep mixes codes")
        code = code_of(path, found.pop(), codes)
        codes[code] = block
    if sorted(codes) != GM_CODES:
        raise FigureError(f"{path}: codes {sorted(codes)}, where the gm bench steps codes {GM_CODES}")
    return codes


def triode_beta(fits, model, width, length, corner, temp, vds):
    """beta of a device in A/V^2 from the triode fits, at its gate on VCM and the given drain-source voltage."""
    for entry in fits.get("triode", []):
        if entry["model"] == model and math.isclose(entry["w"], width) and math.isclose(entry["l"] * entry["segments"], length):
            break
    else:
        raise FigureError(f"the fits hold no triode fit of {model} {width:g}/{length:g} um")
    try:
        table = next(rows for key, rows in entry["fits"][corner].items() if math.isclose(float(key), temp))
    except (KeyError, StopIteration):
        raise FigureError(f"the triode fit of {model} has no corner {corner} at {temp:g} C") from None
    grid, betas = entry["vds_v"], table["beta_a_per_v2"]
    if not grid[0] <= vds <= grid[-1]:
        raise FigureError(f"VDS1 = {1e3 * vds:.3g} mV lies outside the triode fit's {1e3 * grid[0]:g} to {1e3 * grid[-1]:g} mV")

    # Interpolate the per-square beta, then scale it by W/L
    for index in range(len(grid) - 1):
        if grid[index] <= vds <= grid[index + 1]:
            share = (vds - grid[index]) / (grid[index + 1] - grid[index])
            return (betas[index] + share * (betas[index + 1] - betas[index])) * width / length
    raise FigureError(f"VDS1 = {vds:g} V can't be placed on the triode grid")


def hand_gm(kit_name, root, corner, temp, vds):
    """gm = beta1 VDS1 / (2 N) in S, with beta1 from the kit's fits and N and the pair from its design file."""
    try:
        design = designs.load(kit_name, root)
    except (designs.DesignError, ValueError) as error:
        raise FigureError(str(error)) from None
    path = Path(root, "fits", f"{kit_name}.json")
    try:
        fits = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: can't be read: {error}") from None
    gm = design["gm"]
    beta = triode_beta(fits, kit(kit_name).gm_model("pair"), gm["pair_w"], gm["pair_l"] * gm["pair_segments"], corner, temp, vds)
    return beta * vds / (2 * gm["division"])


def corner_point():
    """(process, temperature) of the run, from signoff's environment."""
    try:
        return os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise FigureError("SIGNOFF_PROCESS and SIGNOFF_TEMP must name the run's corner and temperature") from None


def gm(folder, kit_name, root="."):
    """Lines 'name = value' of the gm bench, with the hand formula beside each code."""
    path = Path(folder, "gm.dat")
    codes = gm_points(path)
    corner, temp = corner_point()
    lines = []
    errors = {}
    values = {}
    for code, block in sorted(codes.items()):
        gm_value, found = slope(path, code, block, GM_STEPS)
        core_value, _ = slope(path, code, [[row[0], row[2]] for row in block], GM_STEPS)
        if gm_value <= 0 or core_value <= 0:
            raise FigureError(f"{path}: code {code}: gm of {gm_value:g} S and core slope of {core_value:g} S must be above zero")

        # Hold gm against beta1 VDS1 / (2 N) with VDS1 from the run
        vds = (found[0.0][3] + found[0.0][4]) / 2
        hand = hand_gm(kit_name, root, corner, temp, vds)
        errors[code] = 100 * abs(gm_value / hand - 1)
        values[code] = gm_value
        lines += [f"gm_code{code}_ns = {1e9 * gm_value:.6g}", f"core_gm_code{code}_ns = {1e9 * core_value:.6g}",
                  f"vds1_code{code}_mv = {1e3 * vds:.6g}", f"hand_code{code}_ns = {1e9 * hand:.6g}"]
    error_code, error_value = worst(errors)
    return lines + [
        f"gm_ns = {1e9 * values[0]:.6g}",
        f"hand_error_pct = {error_value:.6g}",
        f"hand_error_code = {error_code}",
    ]


def tune(folder):
    """Lines 'name = value' of the tune bench, which reads the gm bench's run."""
    path = Path(folder, "gm.dat")
    codes = gm_points(path)
    values = {code: slope(path, code, block, GM_STEPS)[0] for code, block in codes.items()}
    if values[0] <= 0 or values[63] <= 0:
        raise FigureError(f"{path}: gm of {values[0]:g} S at code 0 and {values[63]:g} S at code 63 must be above zero")
    return [f"gm_code0_ns = {1e9 * values[0]:.6g}", f"gm_code63_ns = {1e9 * values[63]:.6g}",
            f"gm_ratio = {values[63] / values[0]:.6g}"]


def nearest(values, target):
    """(code, value) of the value nearest the target, the lower code on a tie."""
    if not values:
        raise FigureError("no values to search")
    return min(sorted(values.items()), key=lambda item: abs(item[1] - target))


def trim(folder):
    """Lines 'name = value' of the trim bench, after gm at every code."""
    path = Path(folder, "trim.dat")
    rows = {}
    for row in single_sweep(path, TRIM_COLUMNS, "trim"):
        code = row[2]
        if code != int(code) or not 0 <= code < CODES:
            raise FigureError(f"{path}: code {code:g} is out of range")
        rows.setdefault(int(code), []).append(row)
    require_codes(path, rows, "point")
    values = {code: slope(path, code, block, TRIM_STEPS)[0] for code, block in rows.items()}
    if any(value <= 0 for value in values.values()):
        raise FigureError(f"{path}: gm must be above zero at every code")

    # Take the code nearest 2 nS
    code, value = nearest({code: 1e9 * value for code, value in values.items()}, TRIM_TARGET_NS)
    table = [f"code {code}: {1e9 * value:.5g} nS" for code, value in sorted(values.items())]
    return table + [
        f"trim_code = {code}",
        f"trim_gm_ns = {value:.6g}",
        f"gm_error_pct = {100 * abs(value - TRIM_TARGET_NS) / TRIM_TARGET_NS:.6g}",
    ]


def startup_points(path):
    """{('op', code) or (rail, code): {name: value}} from the start-up bench's text."""
    points = {}
    current = None
    for number, words, line in text_lines(path):

        # Start a phase
        if words[0] in ("op", "from"):
            try:
                key = ("op", int(words[1])) if words[0] == "op" and len(words) == 2 else (float(words[1]), int(words[2]))
            except (IndexError, ValueError):
                raise FigureError(f"{path}:{number}: expected 'op CODE' or 'from RAIL CODE', found {line.strip()[:80]}") from None
            if key in points or (words[0] == "from" and len(words) != 3):
                raise FigureError(f"{path}:{number}: {line.strip()[:80]} is repeated or garbled")
            current = points[key] = {}
            continue

        # Read one value
        if current is None or len(words) != 3 or words[1] != "=":
            raise FigureError(f"{path}:{number}: expected 'name = value' after a phase line, found {line.strip()[:80]}")
        try:
            value = float(words[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
        if not math.isfinite(value) or words[0] in current:
            raise FigureError(f"{path}:{number}: {words[0]} is not finite or is repeated")
        current[words[0]] = value
    return points


def startup(folder, vdd):
    """Lines 'name = value' of the start-up bench: where the output common mode ends after each start."""
    path = Path(folder, "startup.txt")
    points = startup_points(path)
    rails = [vdd, 0.0]
    expected = {("op", code) for code in GM_CODES} | {(rail, code) for rail in rails for code in GM_CODES}
    if set(points) != expected:
        missing = sorted(map(str, expected - set(points))) or sorted(map(str, set(points) - expected))
        raise FigureError(f"{path}: the phases differ from op and both rails at codes {GM_CODES}, first {missing[0]}")
    table = []
    returns = {}
    offsets = {}
    for (rail, code), values in sorted(points.items(), key=lambda item: str(item[0])):
        names = ["common", "reference"] + ([] if rail == "op" else ["start"])
        if missing := [name for name in names if name not in values]:
            raise FigureError(f"{path}: {rail} at code {code} has no {missing[0]}")
        if rail == "op":
            continue

        # Check that the run did start at its rail
        if abs(values["start"] - rail) > START_TOLERANCE_V:
            raise FigureError(f"{path}: code {code}: the start from {rail:g} V began at {values['start']:g} V")
        returns[rail, code] = abs(values["common"] - points["op", code]["common"])
        offsets[rail, code] = abs(values["common"] - values["reference"])
        table.append(f"code {code} from {rail:g} V: common mode {values['common']:.6g} V at the end, "
                     f"{points['op', code]['common']:.6g} V at the operating point, VCM {values['reference']:.6g} V")
    (rail, code), return_value = worst(returns)
    _, offset_value = worst(offsets)
    return table + [
        f"return_mv = {1e3 * return_value:.6g}",
        f"return_code = {code}",
        f"cm_offset_mv = {1e3 * offset_value:.6g}",
    ]


BENCHES = {"mirror": mirror, "match": match, "dac": dac, "powerup": powerup, "tune": tune, "trim": trim}

# Benches whose reduction needs the kit's name
KIT_BENCHES = {"gm": gm, "startup": lambda folder, kit_name: startup(folder, kit(kit_name).vdd)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    plain = len(argv) == 1 and argv[0] in BENCHES
    with_kit = len(argv) == 2 and argv[0] in KIT_BENCHES and argv[1] in KITS
    if not (plain or with_kit):
        print(f"usage: python3 -m caybiastune.figures {{{','.join(BENCHES)}}} | {{{','.join(KIT_BENCHES)}}} KIT", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("caybiastune.figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Reduce the run's output
    print(f"{argv[0]} post: reading {folder}", file=sys.stderr)
    try:
        lines = BENCHES[argv[0]](folder) if plain else KIT_BENCHES[argv[0]](folder, argv[1])
    except FigureError as error:
        print(f"{argv[0]} post failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
