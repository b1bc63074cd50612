"""Headroom study"""

from pathlib import Path

import pytest

from caybiastune import design, headroom, kits, loop, section

ROOT = Path(__file__).resolve().parents[1]
NAMES = list(headroom.SWING_NODES)


def swing_text(rows, names=NAMES):
    """A wrdata file with vector names, one row per input step."""
    vectors = [f"v({name.replace('.', '_')})" for name in names]
    lines = [" ".join(["v-sweep", *vectors])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def swing_rows(vcm=0.95, fall=0.05, drains=(0.07, 0.08)):
    """Three steps of a section, the outputs spreading about a common mode that falls at either end."""
    rows = []
    for vid in (-0.2, 0.0, 0.2):
        common = vcm + 0.004 - (fall if vid else 0.0)
        xp, xn = common + vid / 2, common - vid / 2
        xa, xb = drains if vid < 0 else drains[::-1]
        rows.append([vid, xp, xn, 0.20 + vid / 10, 0.20 - vid / 10, 0.45, xa, xb])
    return rows


def test_columns_read_by_name():
    print("reading a sweep by its vector names")
    columns = headroom.read_columns(swing_text(swing_rows()), NAMES, "swing.dat")
    assert columns["sweep"] == pytest.approx([-0.2, 0.0, 0.2]) and columns["x1.xgm.fo"] == pytest.approx([0.45] * 3)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (swing_text(swing_rows(), NAMES[:-1]), "lacks x2.xgm.xb"),
    (swing_text(swing_rows()).replace("4.500000000e-01", "x", 1), "not a row"),
    (swing_text(swing_rows()).replace("4.500000000e-01", "nan", 1), "finite"),
    (swing_text([]), "no rows"),
])
def test_garbled_sweep_fails(text, words):
    print(f"reading a garbled sweep, expecting {words!r}")
    with pytest.raises(headroom.HeadroomError, match=words):
        headroom.read_columns(text, NAMES, "swing.dat")


@pytest.mark.parametrize("drains", [(0.07, 0.08), (0.08, 0.07)])
def test_swing_figures_against_a_hand_reading(drains):
    print(f"reading the lowest gate, its drain and the CMFB of a hand-made sweep, drains {drains}")
    columns = headroom.read_columns(swing_text(swing_rows(drains=drains)), NAMES, "swing.dat")
    figures = headroom.swing_figures(columns, 0.95, "case")

    # At either end one output sits at VCM + 4 mV - 50 mV - 100 mV
    assert figures["lowest_gate_v"] == pytest.approx(0.804)
    assert figures["lowest_gate_vds1_v"] == pytest.approx(0.08)
    assert figures["highest_output_v"] == pytest.approx(1.004)
    assert figures["cmfb_tail_v"] == pytest.approx(0.18) and figures["cmfb_input_v"] == pytest.approx(0.45 - 0.22)
    assert figures["resting_common_mv"] == pytest.approx(4.0) and figures["common_fall_mv"] == pytest.approx(50.0)


def test_sweep_without_zero_input_fails():
    print("reading a sweep that does not pass zero input")
    rows = [row for row in swing_rows() if row[0] != 0.0]
    with pytest.raises(headroom.HeadroomError, match="zero input"):
        headroom.swing_figures(headroom.read_columns(swing_text(rows), NAMES, "swing.dat"), 0.95, "case")


def compliance(losses, start=0.95, step=0.05):
    outputs = [start + index * step for index in range(len(losses))]
    return outputs, [1e-9 * (1 - loss) for loss in losses]


def test_compliance_against_a_hand_reading():
    print("reading the division output's loss between two steps, and the step where it passes 2 %")
    outputs, currents = compliance([0.0, 0.004, 0.012, 0.03])
    figures = headroom.compliance_figures(outputs, currents, 0.95, 1.025, "case")
    assert figures["division_loss_pct"] == pytest.approx(0.8) and figures["compliance_v"] == pytest.approx(1.1)
    assert figures["division_current_na"] == pytest.approx(1.0)


@pytest.mark.parametrize("losses, start, words", [([0.0, 0.005, 0.01], 0.95, "less than 2 %"), ([0.0, 0.03], 0.9, "start at VCM"),
                                                  ([1.0, 1.0], 0.95, "carries")])
def test_compliance_that_cannot_be_read_fails(losses, start, words):
    print(f"reading a compliance sweep, expecting {words!r}")
    outputs, currents = compliance(losses, start)
    with pytest.raises(headroom.HeadroomError, match=words):
        headroom.compliance_figures(outputs, currents, 0.95, 0.96, "case")


def point(code, **figures):
    base = {"triode_reserve_v": 0.05, "division_loss_pct": 0.5, "resting_common_mv": 1.0}
    return headroom.Point("tt", 27, code, base | figures)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_and_the_greatest_in_either_order(order):
    print(f"taking the worst of two points, order {order}")
    points = [point(0, triode_reserve_v=0.03, division_loss_pct=1.5), point(63, triode_reserve_v=0.06, division_loss_pct=0.2)][::order]
    assert headroom.worst(points, "triode_reserve_v", min)[0].code == 0
    assert headroom.worst(points, "division_loss_pct", max)[0].code == 0
    assert headroom.worst(points, "triode_reserve_v", max)[0].code == 63


@pytest.mark.parametrize("order", [1, -1])
def test_resting_error_worst_on_either_side(order):
    print(f"taking the resting error farthest from zero, order {order}")
    points = [point(0, resting_common_mv=-6.0), point(63, resting_common_mv=4.0)][::order]
    assert headroom.worst(points, "resting_common_mv", headroom.largest_magnitude)[0].code == 0


def test_worst_of_nothing_fails():
    print("taking the worst of no points")
    with pytest.raises(headroom.HeadroomError, match="no corner points"):
        headroom.worst([], "triode_reserve_v", min)


@pytest.mark.parametrize("reserve, loss, short", [(0.0001, 1.99, 0), (-0.0001, 1.99, 1), (0.0001, 2.01, 1), (0.0, 2.0, 1)])
def test_shortfalls_just_either_side_of_each_need(reserve, loss, short):
    print(f"judging a point with {1e3 * reserve:g} mV of triode reserve and {loss} % of division loss")
    assert len(headroom.shortfalls([point(63, triode_reserve_v=reserve, division_loss_pct=loss)])) == short


def test_sg13g2_point_against_the_fits_and_the_section_bench(tmp_path):
    print("running the headroom study at ss, -40 C, code 63 on SG13G2, with the section bench and the fits beside it")
    kit = kits.kit("sg13g2")
    found = headroom.study("sg13g2", ROOT, [("ss", -40.0, 63)], log=print)[0].figures
    sizes = design.load("sg13g2", ROOT)

    # Hold VCM - Vt against the committed fit at the same VDS1
    fits = __import__("json").loads((ROOT / "fits" / "sg13g2.json").read_text())
    entry = next(entry for entry in fits["triode"] if entry["model"] == kit.gm_model("pair"))
    vt = headroom.interpolate(entry["vds_v"], entry["fits"]["ss"]["-40"]["vt_v"], found["resting_vds1_v"], "fits")
    print(f"VCM - Vt {found['common_overdrive_v']:.4f} V against {kit.vcm - vt:.4f} V from the fits")
    assert found["common_overdrive_v"] == pytest.approx(kit.vcm - vt, abs=0.001)

    # Hold the lowest gate against the section bench's chord and common mode
    cells = loop.halves.read_cells("\n".join((ROOT / "cells" / "sg13g2" / f"{cell}.spice").read_text() for cell in headroom.ports.CELLS))
    header = loop.write_header(kit, "ss", -40, tmp_path, ROOT)
    lines = section.measure(kit, cells, header, tmp_path, 63, sizes["dac"]["reference_current_na"])
    bench = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    peak_common = bench["common_v"] - found["common_fall_mv"] / 1e3
    expected = peak_common - bench["chord_gain"] * headroom.SWING_V / 2
    print(f"lowest gate {found['lowest_gate_v']:.4f} V against {expected:.4f} V from the section bench")
    assert bench["common_v"] == pytest.approx(kit.vcm + found["resting_common_mv"] / 1e3, abs=0.0005)
    assert found["lowest_gate_v"] == pytest.approx(expected, abs=0.005)

    # Hold the division output's current against I_u (N0 + 63) / N
    dac, gm = sizes["dac"], sizes["gm"]
    hand = dac["unit_current_na"] * (dac["offset_units"] + 63) / gm["division"]
    print(f"division output {found['division_current_na']:.3f} nA against {hand:.3f} nA from I_u (N0 + 63) / N")
    assert found["division_current_na"] == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("argv, status", [(["nokit"], 1), (["sg13g2", "--point", "ss:-40"], 2), (["sg13g2", "--point", "ss:cold:63"], 2)])
def test_command_refuses_a_wrong_kit_or_point(argv, status, capsys):
    print(f"running the headroom command with {argv}")
    assert headroom.main(argv) == status
    assert "error" in capsys.readouterr().err
