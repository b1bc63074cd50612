"""Window bench"""

import argparse
import os
import sys
from pathlib import Path

from . import devices, handmodel, kits, matching, ngspice
from .figures import FigureError, code_of, require_codes, single_sweep

COLUMNS = ["v-sweep", "input", "gate", "bias"]


def window_points(path):
    """{code: (input current, VG, VB)} from the window bench, voltages from the rail."""
    points = {}
    for code, current, gate, bias in single_sweep(path, COLUMNS, "window"):
        code = code_of(path, code, points)
        if current <= 0:
            raise FigureError(f"{path}: code {code} has an input current of {current:g} A, which must be above zero")
        points[code] = (current, gate, bias)
    require_codes(path, points, "point")
    return points


def windows(points, fits, corner, temp, roles):
    """{code: (VB, window)} with the hand model's window at each code's current and gate voltage."""
    return {code: (bias, handmodel.window(fits, corner, temp, current, roles, gate))
            for code, (current, gate, bias) in sorted(points.items())}


def reduce_margins(found):
    """Lines 'name = value' of the smallest margin over the codes, the lowest code on a tie.

    The smallest distance to each edge follows, for the reserve that a fault must overcome.
    """
    if not found:
        raise FigureError("no codes to reduce")
    margins = {code: handmodel.margin(bias, edges) for code, (bias, edges) in found.items()}
    code = min(sorted(margins), key=lambda key: margins[key][0])
    value, edge = margins[code]
    below = min(bias - edges.lower for bias, edges in found.values())
    above = min(edges.upper - bias for bias, edges in found.values())
    return [
        f"vb_margin_mv = {1e3 * value:.6g}",
        f"vb_margin_code = {code}",
        f"vb_margin_upper = {int(edge == 'upper')}",
        f"lower_margin_mv = {1e3 * below:.6g}",
        f"upper_margin_mv = {1e3 * above:.6g}",
    ]


def halved_cascode_line(points, found, fits, corner, temp, roles):
    """The line 'name = value' of the lower edge's rise for a halved M3, at the code of least lower margin.

    It states the shift that the fault m3_halved must make against the reserve of lower_margin_mv (DR-18).
    """
    code = min(sorted(found), key=lambda key: found[key][0] - found[key][1].lower)
    current, gate, _ = points[code]
    shift = handmodel.halved_cascode_shift(fits, corner, temp, current, roles, gate)
    return f"halved_cascode_shift_mv = {1e3 * shift:.6g}"


def run(kit_name, bench, environment, fits_path=None):
    """Run the window bench on the sign-off's netlist and header, and return its lines."""
    kit = kits.kit(kit_name)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise FigureError(f"{', '.join(missing)} not set; the window bench runs under signoff as a command")
    folder = Path(environment["SIGNOFF_DIR"])
    corner = environment["SIGNOFF_PROCESS"]
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise FigureError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a temperature") from None

    # Read the sizes of M1 and M3 from the netlist under test
    roles = devices.read_mirror(environment["SIGNOFF_NETLIST"], kit)
    print(f"window bench: M1 {roles['M1'].squares:g} squares, M3 {roles['M3'].squares:g} squares in "
          f"{environment['SIGNOFF_NETLIST']}", file=sys.stderr)
    fits = handmodel.load_fits(fits_path or Path("fits", f"{kit.name}.json"))

    # Put the header and the netlist in front of the bench's cards
    body = matching.bench_body(bench)
    deck = "\n".join([f"* window bench at {corner}, {temp:g} C", f".include {environment['SIGNOFF_HEADER']}",
                      f".include {environment['SIGNOFF_NETLIST']}", *body, ".end"]) + "\n"
    ngspice.run(deck, folder, ["window.dat"], kit)

    # Hold VB against the window at every code
    points = window_points(folder / "window.dat")
    found = windows(points, fits, corner, temp, roles)
    return reduce_margins(found) + [halved_cascode_line(points, found, fits, corner, temp, roles)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caybiastune.window",
                                     description="Hold VB of cbt_mirror inside the hand model's window at every code.")
    parser.add_argument("kit")
    parser.add_argument("bench", help="the rendered window bench, such as benches/sky130/window.sp")
    parser.add_argument("--fits", help="device fits (default: fits/<kit>.json)")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.kit, arguments.bench, os.environ, arguments.fits)
    except (FigureError, devices.NetlistError, handmodel.HandModelError, kits.KitError, ngspice.NgspiceError, OSError) as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
