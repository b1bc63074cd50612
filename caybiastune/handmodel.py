"""Hand model of the VB window"""

import bisect
import dataclasses
import json
import math
from pathlib import Path

import sympy

# Iterations that settle M3's source-bulk voltage at the upper edge, and the step at which they stop
UPPER_ITERATIONS = 20
UPPER_SETTLED_V = 1e-5


class HandModelError(ValueError):
    """Fits that are missing or garbled, or a point that lies outside them."""


# Write the window of Appendix C of the thesis, voltages taken from the mirror's rail
gate, threshold1, threshold3, beta1, beta3 = sympy.symbols("VG Vt1 Vt3 b1 b3", positive=True)
LOWER = (1 + sympy.sqrt(beta1 / beta3)) * (gate - threshold1) + threshold3
UPPER = gate + threshold3
MIDDLE = (LOWER + UPPER) / 2

# Turn each edge into a plain function of (VG, Vt1, Vt3, b1, b3)
SYMBOLS = (gate, threshold1, threshold3, beta1, beta3)
lower_edge = sympy.lambdify(SYMBOLS, LOWER, modules="math")
upper_edge = sympy.lambdify(SYMBOLS, UPPER, modules="math")

# Overdrive of M3 when it carries M1's current, the term that LOWER adds to VG - Vt1 + Vt3
CASCODE_OVERDRIVE = sympy.sqrt(beta1 / beta3) * (gate - threshold1)
cascode_overdrive = sympy.lambdify(SYMBOLS, CASCODE_OVERDRIVE, modules="math")


@dataclasses.dataclass(frozen=True)
class Window:
    """The window of one code, in V from the rail, with the fitted values that made it."""
    lower: float
    upper: float
    vt1: float
    b1: float
    vt3_lower: float
    vt3_upper: float
    b3: float
    vsb3_lower: float
    vsb3_upper: float

    @property
    def mid(self):
        return (self.lower + self.upper) / 2


class Fits:
    """The local device fits of one kit, as fits/<kit>.json holds them."""

    def __init__(self, table, where):
        self.where = where
        try:
            self.kit = table["kit"]
            self.densities = [float(value) for value in table["density_a"]]
            self.source_bulk = [float(value) for value in table["vsb_v"]]
            self.devices = table["devices"]
            self.mismatch = table.get("mismatch", [])
            self.geometry_mismatch = table.get("geometry_mismatch", {})
        except (KeyError, TypeError, ValueError) as error:
            raise HandModelError(f"{where}: not a fits file: {error!r}") from None
        if len(self.densities) < 2 or self.densities != sorted(self.densities) or min(self.densities) <= 0:
            raise HandModelError(f"{where}: density_a must rise through two or more currents above zero")
        if len(self.source_bulk) < 2 or self.source_bulk != sorted(self.source_bulk) or self.source_bulk[0] != 0:
            raise HandModelError(f"{where}: vsb_v must rise from 0 through two or more steps")

    def device(self, model, length, width):
        """The fitted device of this model and segment length, the nearest width where several are fitted."""
        candidates = [device for device in self.devices
                      if device.get("model") == model and math.isclose(float(device.get("l", -1)), length, rel_tol=1e-6)]
        if not candidates:
            raise HandModelError(f"{self.where}: no fit of {model} at L = {length:g} um; run caybiastune fit {self.kit}")
        return min(candidates, key=lambda device: (abs(math.log(float(device["w"]) / width)), float(device["w"])))

    def table(self, device, corner, temp, name):
        """One [vsb][density] table of a device at a corner and temperature."""
        try:
            rows = device["fits"][corner][str(int(temp))][name]
        except (KeyError, TypeError, ValueError):
            raise HandModelError(f"{self.where}: no {name} of {device.get('model')} W = {device.get('w')} L = {device.get('l')} "
                                 f"at {corner}, {temp} C") from None
        if len(rows) != len(self.source_bulk) or any(len(row) != len(self.densities) for row in rows):
            raise HandModelError(f"{self.where}: the {name} table at {corner}, {temp} C does not match the grid")
        return rows

    def values(self, model, length, width, corner, temp, density, source_bulk, names):
        """The named tables at a current per square and a reverse source-bulk voltage.

        The tables are interpolated linearly in log current and in source-bulk voltage.
        """
        device = self.device(model, length, width)
        where = f"{model} L = {length:g} um at {corner}, {temp} C"
        if not self.densities[0] <= density <= self.densities[-1]:
            raise HandModelError(f"{self.where}: {where}: {density:.3g} A a square lies outside the fitted "
                                 f"{self.densities[0]:.3g} to {self.densities[-1]:.3g} A")
        if not 0 <= source_bulk <= self.source_bulk[-1]:
            raise HandModelError(f"{self.where}: {where}: a source-bulk voltage of {source_bulk:.3f} V lies outside "
                                 f"0 to {self.source_bulk[-1]:g} V")
        values = []
        for name in names:
            rows = self.table(device, corner, temp, name)
            values.append(bilinear(self.source_bulk, [math.log(value) for value in self.densities], rows,
                                   source_bulk, math.log(density)))
        return tuple(values)

    def point(self, model, length, width, corner, temp, density, source_bulk):
        """(Vt, beta per square) at a current per square and a reverse source-bulk voltage."""
        return self.values(model, length, width, corner, temp, density, source_bulk, ("vt_v", "beta_a_per_v2"))


def bracket(grid, value):
    """(index, share) such that value lies share of the way from grid[index] to grid[index + 1]."""
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


def bilinear(rows_grid, columns_grid, table, row_value, column_value):
    """Linear interpolation in a table of rows and columns."""
    row, row_share = bracket(rows_grid, row_value)
    column, column_share = bracket(columns_grid, column_value)
    low = table[row][column] * (1 - column_share) + table[row][column + 1] * column_share
    high = table[row + 1][column] * (1 - column_share) + table[row + 1][column + 1] * column_share
    return low * (1 - row_share) + high * row_share


def load_fits(path):
    """The fits of one kit."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise HandModelError(f"{path}: no fits; run caybiastune fit") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise HandModelError(f"{path}: can't be read: {error}") from None
    if not isinstance(table, dict):
        raise HandModelError(f"{path}: not a fits file")
    return Fits(table, str(path))


def one_length(role):
    """The single segment length of a mirror device."""
    lengths = role.segment_lengths
    if len(lengths) != 1:
        raise HandModelError(f"{role.name} mixes segment lengths {lengths}, which one fit can't describe")
    return lengths[0]


def window(fits, corner, temp, current, roles, gate_voltage):
    """The window of VB at one input current, from the gate voltage of M1 and the sizes of M1 and M3.

    Vt and beta are the local fits at the current density of each device. Vt3 is taken at M3's reverse
    source-bulk voltage at each edge, VG - Vt1 at the lower edge and VG less M3's overdrive at the upper.
    """
    first, cascode = roles["M1"], roles["M3"]
    if not current > 0:
        raise HandModelError(f"an input current of {current:g} A has no window")
    first_length, cascode_length = one_length(first), one_length(cascode)
    first_width, cascode_width = first.stacks[0][0].w, cascode.stacks[0][0].w

    # Fit M1 at its density, its source on its bulk
    vt1, beta_square1 = fits.point(first.model, first_length, first_width, corner, temp, current / first.squares, 0.0)
    b1 = beta_square1 * first.squares
    if gate_voltage <= vt1:
        raise HandModelError(f"VG = {gate_voltage:.4f} V is not above the fitted Vt1 = {vt1:.4f} V")

    # Fit M3 at the lower edge, where its source sits VG - Vt1 below the rail
    vsb_lower = gate_voltage - vt1
    vt3_lower, beta_square3 = fits.point(cascode.model, cascode_length, cascode_width, corner, temp,
                                         current / cascode.squares, vsb_lower)
    b3 = beta_square3 * cascode.squares
    lower = lower_edge(gate_voltage, vt1, vt3_lower, b1, b3)

    # Settle M3 at the upper edge, where its source sits its overdrive below VG
    vsb_upper = gate_voltage - cascode_overdrive(gate_voltage, vt1, vt3_lower, b1, b3)
    for _ in range(UPPER_ITERATIONS):
        vt3_upper, beta_square3_upper = fits.point(cascode.model, cascode_length, cascode_width, corner, temp,
                                                   current / cascode.squares, max(vsb_upper, 0.0))
        settled = gate_voltage - cascode_overdrive(gate_voltage, vt1, vt3_upper, b1, beta_square3_upper * cascode.squares)
        if abs(settled - vsb_upper) < UPPER_SETTLED_V:
            break
        vsb_upper = settled
    else:
        raise HandModelError(f"M3's source-bulk voltage at the upper edge did not settle at {corner}, {temp} C")
    upper = upper_edge(gate_voltage, vt1, vt3_upper, b1, b3)
    return Window(lower, upper, vt1, b1, vt3_lower, vt3_upper, b3, vsb_lower, vsb_upper)


def margin(vb, edges):
    """(margin in V, 'lower' or 'upper') of VB inside a window, the smaller of its two distances."""
    below, above = vb - edges.lower, edges.upper - vb
    return (below, "lower") if below <= above else (above, "upper")


def halved_cascode_shift(fits, corner, temp, current, roles, gate_voltage):
    """The rise of the lower edge in V when M3 is drawn at half its width, at one input current.

    Halving M3 doubles its current density, and the lower edge VDSsat1 + VGS3 rises by the rise of VGS3,
    taken from the fits at M3's source-bulk voltage at the lower edge (DR-18).
    """
    cascode = roles["M3"]
    edges = window(fits, corner, temp, current, roles, gate_voltage)
    length, width = one_length(cascode), cascode.stacks[0][0].w
    density = current / cascode.squares
    found = [fits.values(cascode.model, length, width, corner, temp, share * density, edges.vsb3_lower, ("vgs_v",))[0]
             for share in (1, 2)]
    return found[1] - found[0]
