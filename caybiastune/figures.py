"""Bench post scripts"""

# Standard library only, so that signoff's post step runs it with any python3 from the project's root.

import math
import os
import sys
from pathlib import Path

CODES = 64
COPY_ERROR_AT_COMPLIANCE = 0.02
MIRROR_COLUMNS = ["v-sweep", "iout", "iin", "code", "operating"]
MATCH_COLUMNS = ["v-sweep", "iout", "iin"]
DAC_COLUMNS = ["v-sweep", "output", "unit", "offset"]

# Branches of cbt_bias that the power-up bench writes, voltages first and the output current last
POWERUP_VOLTAGES = ["reference", "mirror_gate", "dump", "input_cascode", "output_cascode", "turn_round", "vb"]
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


def powerup_points(path):
    """{(phase, code): {branch: value}} from the power-up bench, phase 'op' or 'end'.

    Each phase starts with a line 'op CODE' or 'end CODE', and ngspice's print follows with a line
    'name = value' for each branch, the name led by the name of its plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: can't be read: {error}") from None
    wanted = [*POWERUP_VOLTAGES, "output", "ideal"]
    points = {}
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue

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
    for phase in ("op", "end"):
        for code in POWERUP_CODES:
            if (phase, code) not in points:
                raise FigureError(f"{path}: no {phase} phase for code {code}")
            if missing := [name for name in wanted if name not in points[phase, code]]:
                raise FigureError(f"{path}: the {phase} phase of code {code} has no {missing[0]}")
    if extra := sorted(set(points) - {(phase, code) for phase in ("op", "end") for code in POWERUP_CODES}):
        raise FigureError(f"{path}: unexpected {extra[0][0]} phase for code {extra[0][1]}")
    return points


def powerup(folder):
    """Lines 'name = value' of the power-up bench from the run folder, after each branch's end against its operating point."""
    points = powerup_points(Path(folder, "powerup.txt"))
    table = []
    node_errors = {}
    current_errors = {}
    operating_errors = {}
    for code in POWERUP_CODES:
        operating, end = points["op", code], points["end", code]
        if operating["output"] == 0 or operating["ideal"] <= 0:
            raise FigureError(f"code {code}: the operating point carries no output current, so nothing can settle to it")

        # Compare each branch at the end of the ramp with its operating point
        for branch in POWERUP_VOLTAGES:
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


BENCHES = {"mirror": mirror, "match": match, "dac": dac, "powerup": powerup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m caybiastune.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("caybiastune.figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Reduce the run's output
    print(f"{argv[0]} post: reading {folder}", file=sys.stderr)
    try:
        lines = BENCHES[argv[0]](folder)
    except FigureError as error:
        print(f"{argv[0]} post failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
