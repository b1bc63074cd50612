"""Hand model of the VB window"""

import json
import math

import pytest

from caybiastune import devices, handmodel, kits

KIT = kits.kit("sky130")

# A square-law device for hand cases: Vt0, body factor and surface potential in V, beta per square in A/V2
THRESHOLD = 0.9
BODY = 0.5
SURFACE = 0.8
BETA_SQUARE = 20e-6


def square_law_threshold(source_bulk):
    return THRESHOLD + BODY * (math.sqrt(SURFACE + source_bulk) - math.sqrt(SURFACE))


def fits_table(beta_square=BETA_SQUARE, threshold=square_law_threshold):
    """Fits of a square-law pfet at L = 20 and L = 2 um, tt and 27 C only."""
    densities = [1e-11 * 10 ** (index / 2) for index in range(11)]
    source_bulk = [round(0.05 * index, 2) for index in range(25)]
    tables = {"vt_v": [[threshold(vsb)] * len(densities) for vsb in source_bulk],
              "beta_a_per_v2": [[beta_square] * len(densities) for _ in source_bulk],
              "vgs_v": [[threshold(vsb) + math.sqrt(2 * density / beta_square) for density in densities]
                        for vsb in source_bulk]}
    return {"kit": "sky130", "density_a": densities, "vsb_v": source_bulk,
            "devices": [{"model": KIT.pfet, "w": w, "l": l, "fits": {"tt": {"27": tables}}} for w, l in ((10.0, 20.0), (8.0, 2.0))]}


def mirror(first_units=8, cascode_units=4, cascode_w=8):
    """A cbt_mirror netlist with M1 of 10/20 units and M3 of cascode_w/2 units."""
    lines = [".subckt cbt_mirror IIN IOUT VB VDD VSS"]
    lines += [f"XM1_{index} X1 IIN VDD VDD {KIT.pfet} W=10 L=20" for index in range(first_units)]
    lines += [f"XM3_{index} IIN VB X1 VDD {KIT.pfet} W={cascode_w} L=2" for index in range(cascode_units)]
    lines += [".ends cbt_mirror"]
    return devices.mirror_roles("\n".join(lines), KIT)


def test_lower_edge_hand_case_unequal_betas():
    print("holding the lower edge against a hand calculation with b1 four times b3")
    fits = handmodel.Fits(fits_table(), "hand")
    roles = mirror(first_units=8, cascode_units=1, cascode_w=2)

    # M1 is 8 x 10/20 = 4 squares and M3 2/2 = 1 square, so b1/b3 = 4, as DR-19 asks
    edges = handmodel.window(fits, "tt", 27, 10e-9, roles, 1.2)
    b1, b3 = 4 * BETA_SQUARE, 1 * BETA_SQUARE
    overdrive = 1.2 - THRESHOLD
    expected = (1 + math.sqrt(b1 / b3)) * overdrive + square_law_threshold(overdrive)
    assert edges.b1 == pytest.approx(b1) and edges.b3 == pytest.approx(b3)
    assert edges.vsb3_lower == pytest.approx(overdrive)
    assert edges.lower == pytest.approx(expected, abs=2e-4)

    # Check that the inverted ratio would miss by more than the tolerance
    inverted = (1 + math.sqrt(b3 / b1)) * overdrive + square_law_threshold(overdrive)
    assert abs(inverted - expected) > 0.1


def test_halved_cascode_shift_hand_case():
    print("holding the lower edge's rise for a halved M3 against the square law's VGS at twice the density")
    fits = handmodel.Fits(fits_table(), "hand")
    roles = mirror(first_units=8, cascode_units=4, cascode_w=8)

    # M3 is 4 x 8/2 = 16 squares, so 20 nA gives 1.25 nA a square, and VGS3 rises by (sqrt(2) - 1) sqrt(2 I / beta)
    # VG is the square law's own gate voltage of M1, 4 squares at 20 nA.
    gate = THRESHOLD + math.sqrt(2 * 20e-9 / (4 * BETA_SQUARE))
    shift = handmodel.halved_cascode_shift(fits, "tt", 27, 20e-9, roles, gate)
    expected = (math.sqrt(2) - 1) * math.sqrt(2 * 20e-9 / 16 / BETA_SQUARE)
    print(f"shift {1e3 * shift:.3f} mV against {1e3 * expected:.3f} mV from the closed form")
    assert shift == pytest.approx(expected, rel=0.02)

    # Check it against the hand model's own lower edge with M3 drawn at half its width
    halved = handmodel.window(fits, "tt", 27, 20e-9, mirror(first_units=8, cascode_units=4, cascode_w=4), gate)
    whole = handmodel.window(fits, "tt", 27, 20e-9, roles, gate)
    assert halved.lower - whole.lower == pytest.approx(shift, rel=0.05)


def test_upper_edge_takes_vt3_at_the_settled_source():
    print("holding the upper edge against a hand calculation")
    fits = handmodel.Fits(fits_table(), "hand")
    roles = mirror(first_units=8, cascode_units=1, cascode_w=10)
    edges = handmodel.window(fits, "tt", 27, 10e-9, roles, 1.2)

    # M3 carries M1's current, so its overdrive is sqrt(b1/b3) (VG - Vt1), and its source sits that far below VG
    source = 1.2 - math.sqrt(0.8) * 0.3
    assert edges.vsb3_upper == pytest.approx(source, abs=1e-4)
    assert edges.upper == pytest.approx(1.2 + square_law_threshold(source), abs=2e-4)
    assert edges.lower < edges.mid < edges.upper


def test_numeric_form_equals_symbolic_form():
    print("comparing the numeric edges with the sympy expressions")
    values = {handmodel.gate: 0.8, handmodel.threshold1: 0.7, handmodel.threshold3: 0.75, handmodel.beta1: 3e-6, handmodel.beta3: 1e-6}
    arguments = [values[symbol] for symbol in handmodel.SYMBOLS]
    assert handmodel.lower_edge(*arguments) == pytest.approx(float(handmodel.LOWER.subs(values)))
    assert handmodel.upper_edge(*arguments) == pytest.approx(float(handmodel.UPPER.subs(values)))
    assert handmodel.lower_edge(*arguments) == pytest.approx((1 + math.sqrt(3)) * 0.1 + 0.75)


def test_wider_cascode_lowers_the_lower_edge():
    print("checking that a halved M3 raises the lower edge, and a doubled one lowers it")
    fits = handmodel.Fits(fits_table(), "hand")
    edges = {units: handmodel.window(fits, "tt", 27, 10e-9, mirror(cascode_units=units), 1.2).lower for units in (2, 4, 8)}
    assert edges[2] > edges[4] > edges[8]


@pytest.mark.parametrize("bias, expected", [(1.05, "lower"), (1.9, "upper")])
def test_margin_takes_the_nearer_edge(bias, expected):
    print(f"checking the binding edge for VB = {bias} V")
    edges = handmodel.Window(1.0, 2.0, 0, 0, 0, 0, 0, 0, 0)
    value, edge = handmodel.margin(bias, edges)
    assert edge == expected
    assert value == pytest.approx(0.05 if expected == "lower" else 0.1)


def test_density_outside_the_fits_fails():
    print("checking a current per square above the fitted range")
    fits = handmodel.Fits(fits_table(), "hand")
    with pytest.raises(handmodel.HandModelError, match="outside the fitted"):
        handmodel.window(fits, "tt", 27, 1.0, mirror(), 1.2)


def test_missing_corner_or_length_fails():
    print("checking a corner and a length that the fits lack")
    fits = handmodel.Fits(fits_table(), "hand")
    with pytest.raises(handmodel.HandModelError, match="at ff, 27 C"):
        handmodel.window(fits, "ff", 27, 10e-9, mirror(), 1.2)
    with pytest.raises(handmodel.HandModelError, match="L = 4 um"):
        fits.point(KIT.pfet, 4.0, 10.0, "tt", 27, 1e-9, 0.0)


def test_gate_below_threshold_fails():
    print("checking a gate voltage below the fitted Vt1")
    fits = handmodel.Fits(fits_table(), "hand")
    with pytest.raises(handmodel.HandModelError, match="not above"):
        handmodel.window(fits, "tt", 27, 10e-9, mirror(), 0.5)


@pytest.mark.parametrize("text, message", [("", "can't be read"), ("[1, 2]", "not a fits file"),
                                           ('{"kit": "sky130"}', "not a fits file"),
                                           ('{"kit": "sky130", "density_a": [1e-9, 1e-10], "vsb_v": [0, 0.1], "devices": []}', "must rise")])
def test_garbled_fits_fail(tmp_path, text, message):
    print(f"checking a garbled fits file: {message}")
    path = tmp_path / "fits.json"
    path.write_text(text)
    with pytest.raises(handmodel.HandModelError, match=message):
        handmodel.load_fits(path)


def test_missing_fits_fail(tmp_path):
    print("checking a fits file that is not there")
    with pytest.raises(handmodel.HandModelError, match="no fits"):
        handmodel.load_fits(tmp_path / "none.json")


def test_table_of_the_wrong_shape_fails():
    print("checking a table whose rows do not match the grid")
    table = fits_table()
    table["devices"][0]["fits"]["tt"]["27"]["vt_v"].pop()
    fits = handmodel.Fits(json.loads(json.dumps(table)), "hand")
    with pytest.raises(handmodel.HandModelError, match="does not match the grid"):
        handmodel.window(fits, "tt", 27, 10e-9, mirror(), 1.2)


def test_source_bulk_voltage_just_past_the_fits_fails():
    print("checking a source-bulk voltage just past the fitted range, and one just inside")
    fits = handmodel.Fits(fits_table(), "hand")
    top = fits.source_bulk[-1]
    fits.point(KIT.pfet, 2.0, 8.0, "tt", 27, 1e-9, top)
    with pytest.raises(handmodel.HandModelError, match="source-bulk voltage"):
        fits.point(KIT.pfet, 2.0, 8.0, "tt", 27, 1e-9, top + 1e-3)


@pytest.mark.parametrize("widths", [(4.0, 16.0), (16.0, 4.0)])
def test_nearest_fitted_width_in_either_order(widths):
    print(f"picking the fitted width nearest 6 um from {widths}")
    table = fits_table()
    first = table["devices"][1]
    table["devices"][1:] = [dict(first, w=width) for width in widths]
    fits = handmodel.Fits(table, "hand")
    assert fits.device(KIT.pfet, 2.0, 6.0)["w"] == 4.0
    assert fits.device(KIT.pfet, 2.0, 12.0)["w"] == 16.0
