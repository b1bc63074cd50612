"""Window bench"""

from pathlib import Path

import pytest

from caybiastune import agreement, figures, handmodel, kits, window

ROOT = Path(__file__).resolve().parents[1]

HEADER = "v-sweep input gate bias"


def window_file(tmp_path, rows=None, header=HEADER):
    """A window.dat of 64 codes, VG 0.8 V and VB 0.9 V unless rows are given."""
    rows = rows if rows is not None else [(code, 0.5e-9 * (5 + code), 0.8, 0.9) for code in range(64)]
    path = tmp_path / "window.dat"
    path.write_text("\n".join([header, *(" ".join(f"{value:.6e}" for value in row) for row in rows)]) + "\n")
    return path


def edges(lower, upper):
    return handmodel.Window(lower, upper, 0, 0, 0, 0, 0, 0, 0)


def test_points_read_every_code(tmp_path):
    print("reading a window bench output of 64 codes")
    points = window.window_points(window_file(tmp_path))
    assert len(points) == 64
    assert points[63] == pytest.approx((34e-9, 0.8, 0.9))


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "no point for code 63"),
    (lambda rows: rows + [rows[0]], "out of range or repeated"),
    (lambda rows: [(0, -1e-9, 0.8, 0.9)] + rows[1:], "above zero"),
])
def test_points_refuse_incomplete_output(tmp_path, change, message):
    print(f"checking a damaged window bench output: {message}")
    rows = [(code, 0.5e-9 * (5 + code), 0.8, 0.9) for code in range(64)]
    with pytest.raises(figures.FigureError, match=message):
        window.window_points(window_file(tmp_path, change(rows)))


def test_points_refuse_garbled_and_missing_output(tmp_path):
    print("checking a garbled line and a missing file")
    path = window_file(tmp_path)
    path.write_text(path.read_text().replace("8.000000e-01", "0.8x", 1))
    with pytest.raises(figures.FigureError, match="not a row of numbers"):
        window.window_points(path)
    with pytest.raises(figures.FigureError, match="can't be read"):
        window.window_points(tmp_path / "none.dat")
    with pytest.raises(figures.FigureError, match="before the header"):
        window.window_points(window_file(tmp_path, header="v-sweep input gate"))


@pytest.mark.parametrize("order", [(0, 63), (63, 0)])
def test_margin_takes_the_smallest_code_in_either_order(order):
    print(f"reducing unequal margins given in the order {order}")
    found = {order[0]: (1.06, edges(1.0, 2.0)), order[1]: (1.03, edges(1.0, 2.0))}
    lines = dict(line.split(" = ") for line in window.reduce_margins(found))
    assert float(lines["vb_margin_mv"]) == pytest.approx(30)
    assert lines["vb_margin_code"] == str(order[1])
    assert lines["vb_margin_upper"] == "0"


@pytest.mark.parametrize("order", [(0, 63), (63, 0)])
def test_halved_cascode_shift_at_the_code_of_least_lower_margin(order, monkeypatch):
    print(f"taking the halved-cascode shift at the code nearest the lower edge, codes given in the order {order}")
    monkeypatch.setattr(handmodel, "halved_cascode_shift", lambda fits, corner, temp, current, roles, gate: current)

    # Put the upper edge nearer at the first code, so that the lower edge alone must pick the second
    found = {order[0]: (1.06, edges(1.0, 1.07)), order[1]: (1.03, edges(1.0, 2.0))}
    points = {code: (code * 1e-3, 0.8, found[code][0]) for code in order}
    line = window.halved_cascode_line(points, found, None, "tt", 27, None)
    assert line == f"halved_cascode_shift_mv = {order[1]:g}"


def test_margin_reports_the_upper_edge_and_both_reserves():
    print("reducing a margin that binds at the upper edge")
    found = {0: (1.2, edges(1.0, 1.25)), 1: (1.1, edges(1.0, 2.0))}
    lines = dict(line.split(" = ") for line in window.reduce_margins(found))
    assert float(lines["vb_margin_mv"]) == pytest.approx(50)
    assert lines["vb_margin_code"] == "0" and lines["vb_margin_upper"] == "1"
    assert float(lines["lower_margin_mv"]) == pytest.approx(100)
    assert float(lines["upper_margin_mv"]) == pytest.approx(50)


def test_margin_below_the_window_is_negative():
    print("checking that VB below the lower edge gives a negative margin")
    lines = dict(line.split(" = ") for line in window.reduce_margins({5: (0.98, edges(1.0, 2.0))}))
    assert float(lines["vb_margin_mv"]) == pytest.approx(-20)


def test_tie_takes_the_lowest_code():
    print("reducing equal margins")
    found = {9: (1.05, edges(1.0, 2.0)), 4: (1.05, edges(1.0, 2.0))}
    assert "vb_margin_code = 4" in window.reduce_margins(found)


def test_no_codes_fail():
    with pytest.raises(figures.FigureError, match="no codes"):
        window.reduce_margins({})


def test_bench_outside_signoff_fails(tmp_path, capsys):
    print("checking that the bench refuses to run without signoff's variables")
    assert window.main(["sky130", str(tmp_path / "window.sp")]) == 1
    assert "not set" in capsys.readouterr().err


def test_bench_against_the_sweep_edge(tmp_path):
    print("running the window bench outside signoff at tt, 27 C, and holding it against the sweep's lower edge")
    root = ROOT
    kit = kits.kit("sky130")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".option abstol=1e-16 reltol=1e-5", ".temp 27"]) + "\n")
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(root / "cells" / "sky130" / "cbt_mirror.spice")}
    lines = dict(line.split(" = ") for line in window.run("sky130", root / "benches" / "sky130" / "window.sp", environment,
                                                         root / "fits" / "sky130.json"))
    print(lines)

    # Read VB at code 0 and the sweep's lower edge there
    points = window.window_points(tmp_path / "run" / "window.dat")
    _, rows = agreement.sweep_rows("sky130", root=root, corners=("tt",), temps=(27,), codes=(0,), folder=tmp_path / "sweep")
    sweep_margin = 1e3 * (points[0][2] - rows[0].lower_sweep)
    print(f"hand margin {lines['vb_margin_mv']} mV at code {lines['vb_margin_code']}, sweep margin at code 0 {sweep_margin:.1f} mV")
    assert lines["vb_margin_upper"] == "0"
    assert 0 <= sweep_margin - float(lines["lower_margin_mv"]) <= 30
