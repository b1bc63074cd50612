"""Core bench reductions"""

import pytest

from caybiastune import figures

ROOT = "."
VDS = {0: 6.5e-3, 63: 0.1064}
GM_HEADER = "v-sweep output core drain_a drain_b code"
TRIM_HEADER = "v-sweep output code"


def write_gm(tmp_path, scale=None, codes=(0, 63), steps=(-0.05, 0.0, 0.05), header=GM_HEADER, extra=""):
    """A gm.dat with one block a code, whose slope is the hand formula's times the code's scale."""
    scale = scale or {}
    lines = []
    for code in codes:
        gm = figures.hand_gm("sky130", ROOT, "tt", 27, VDS[code]) * scale.get(code, 1.0)
        lines.append(header)
        for step in steps:
            lines.append(f"{step:.8e} {gm * step:.10e} {8 * gm * step + 1e-9:.10e} {VDS[code]:.8e} {VDS[code]:.8e} {code:.8e}")
    (tmp_path / "gm.dat").write_text("\n".join(lines) + "\n" + extra)
    return tmp_path


def values(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_gm_on_the_hand_formula(tmp_path, corner):
    print("checking a core whose gm is the hand formula's at both codes")
    found = values(figures.gm(write_gm(tmp_path), "sky130", ROOT))
    assert float(found["hand_error_pct"]) == pytest.approx(0, abs=1e-4)
    assert float(found["core_gm_code63_ns"]) == pytest.approx(8 * float(found["gm_code63_ns"]), rel=1e-5)
    assert float(found["vds1_code0_mv"]) == pytest.approx(6.5, rel=1e-6)


def test_hand_formula_against_a_closed_form(corner):
    print("checking beta1 VDS1 / (2 N) at code 63 against the fitted beta per square of the pair")

    # The pair is 0.5 um wide and five segments of 20 um long, N is 8, and the tt, 27 C fit gives
    # about 0.2222 mA/V^2 a square near 0.1 V.
    expected = 0.2222e-3 * 0.5 / 100 * 0.1064 / 16
    assert figures.hand_gm("sky130", ROOT, "tt", 27, 0.1064) == pytest.approx(expected, rel=0.01)


def test_sg13g2_hand_formula_takes_the_pair_and_its_division():
    print("checking beta1 VDS1 / (2 N) on SG13G2, whose thick-oxide pair is three segments long")

    # The pair is three 0.6/17 um segments, N is 8, and the tt, 27 C fit gives about 0.1217 mA/V^2 a square at
    # 31.6 mV. A formula that took one segment's length or the division of 24 of the thin-oxide pair would read
    # three times or a third of this.
    expected = 0.1217e-3 * 0.6 / 51 * 0.0316228 / 16
    assert figures.hand_gm("sg13g2", ROOT, "tt", 27, 0.0316228) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("scale", [1.0801, 0.9199])
def test_gm_just_past_eight_percent_from_the_hand_formula(tmp_path, corner, scale):
    print(f"checking gm {100 * (scale - 1):+.2f} % from the hand formula at code 63")
    found = values(figures.gm(write_gm(tmp_path, {63: scale}), "sky130", ROOT))
    assert float(found["hand_error_pct"]) == pytest.approx(8.01, rel=1e-3)
    assert found["hand_error_code"] == "63"


@pytest.mark.parametrize("scale, expected", [(0.5, 50.0), (8 / 9, 11.11), (8 / 7, 14.29)])
def test_factor_of_two_or_wrong_division_reads_past_the_bar(tmp_path, corner, scale, expected):
    print(f"checking a gm of {scale:.4f} times the hand formula, as a factor of 2 or N of 7 or 9 would give")
    found = values(figures.gm(write_gm(tmp_path, {0: scale}), "sky130", ROOT))
    assert float(found["hand_error_pct"]) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0, 63), (63, 0)])
def test_worst_hand_error_in_both_orders(tmp_path, corner, first, second):
    print(f"checking 5 % at code {first} against 4 % at code {second}")
    found = values(figures.gm(write_gm(tmp_path, {first: 1.05, second: 0.96}), "sky130", ROOT))
    assert float(found["hand_error_pct"]) == pytest.approx(5, rel=1e-4)
    assert found["hand_error_code"] == str(first)


def test_gm_without_corner_fails(tmp_path, monkeypatch):
    print("checking that the gm post script fails without the run's corner")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(figures.FigureError, match="SIGNOFF_PROCESS"):
        figures.gm(write_gm(tmp_path), "sky130", ROOT)


def test_gm_at_a_corner_the_fits_lack_fails(tmp_path, monkeypatch):
    print("checking that a corner point outside the fits fails")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    with pytest.raises(figures.FigureError, match="no corner tt at 100 C"):
        figures.gm(write_gm(tmp_path), "sky130", ROOT)


@pytest.mark.parametrize("ratio", [10.01, 9.99])
def test_ratio_either_side_of_ten(tmp_path, corner, ratio):
    print(f"checking a tuning ratio of {ratio}")
    hand = {code: figures.hand_gm("sky130", ROOT, "tt", 27, VDS[code]) for code in (0, 63)}
    found = values(figures.tune(write_gm(tmp_path, {63: ratio * hand[0] / hand[63]})))
    assert float(found["gm_ratio"]) == pytest.approx(ratio, rel=1e-5)


def test_missing_code_fails(tmp_path):
    print("checking that a gm run without code 63 fails")
    with pytest.raises(figures.FigureError, match="codes"):
        figures.tune(write_gm(tmp_path, codes=(0,)))


def test_missing_step_fails(tmp_path):
    print("checking that a gm run without its Vid = 0 step fails")
    with pytest.raises(figures.FigureError, match="Vid steps"):
        figures.tune(write_gm(tmp_path, steps=(-0.05, 0.05)))


def test_garbled_gm_line_fails(tmp_path):
    print("checking that a garbled line in gm.dat fails")
    with pytest.raises(figures.FigureError, match="not a row of numbers"):
        figures.tune(write_gm(tmp_path, extra="0.05 nan? 1 2 3 63\n"))


def test_missing_gm_file_fails(tmp_path):
    print("checking that a run without gm.dat fails")
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.tune(tmp_path)


def write_trim(tmp_path, gm_ns=None, codes=range(64), extra=""):
    """A trim.dat with gm rising 4 % a code from 0.45 nS, some codes given their own gm in nS."""
    gm_ns = gm_ns or {}
    lines = [TRIM_HEADER]
    for code in codes:
        gm = 1e-9 * gm_ns.get(code, 0.45 * 1.04 ** code)
        for step in (-0.05, 0.05):
            lines.append(f"{step:.8e} {gm * step:.10e} {code:.8e}")
    (tmp_path / "trim.dat").write_text("\n".join(lines) + "\n" + extra)
    return tmp_path


def test_trim_takes_the_code_nearest_two_nanosiemens(tmp_path):
    print("checking the code nearest 2 nS on a gm that rises 4 % a code")
    found = values(figures.trim(write_trim(tmp_path)))
    assert found["trim_code"] == "38"
    assert float(found["gm_error_pct"]) == pytest.approx(100 * abs(0.45 * 1.04 ** 38 / 2 - 1), rel=1e-4)


@pytest.mark.parametrize("error", [4.01, 3.99])
def test_trim_error_either_side_of_four_percent(tmp_path, error):
    print(f"checking a best code {error} % from 2 nS")
    gm_ns = {code: 0.45 + 0.01 * code for code in range(64)}
    gm_ns[20] = 2 * (1 + error / 100)
    gm_ns.update({code: 0.1 for code in range(21, 64)})
    found = values(figures.trim(write_trim(tmp_path, gm_ns)))
    assert found["trim_code"] == "20"
    assert float(found["gm_error_pct"]) == pytest.approx(error, rel=1e-5)


@pytest.mark.parametrize("first, second", [(10, 50), (50, 10)])
def test_nearest_code_in_both_orders(tmp_path, first, second):
    print(f"checking 2.03 nS at code {first} against 1.96 nS at code {second}")
    gm_ns = {code: 0.2 for code in range(64)}
    gm_ns[first], gm_ns[second] = 2.03, 1.96
    found = values(figures.trim(write_trim(tmp_path, gm_ns)))
    assert found["trim_code"] == str(first)


def test_trim_missing_code_fails(tmp_path):
    print("checking that a trim run without code 40 fails")
    with pytest.raises(figures.FigureError, match="code 40"):
        figures.trim(write_trim(tmp_path, codes=[code for code in range(64) if code != 40]))


def test_trim_garbled_line_fails(tmp_path):
    print("checking that a garbled line in trim.dat fails")
    with pytest.raises(figures.FigureError, match="expected 3 finite numbers"):
        figures.trim(write_trim(tmp_path, extra="0.05 1e-10\n"))


def write_startup(tmp_path, ends=None, starts=None, skip=None):
    """A startup.txt with the operating point and both starts at codes 0 and 63."""
    ends = ends or {}
    starts = starts or {}
    lines = []
    for code in (0, 63):
        lines += [f"op {code}", "common = 0.88", "reference = 0.9"]
        for rail in (1.8, 0):
            if skip == (rail, code):
                continue
            lines += [f"from {rail:g} {code}", f"start = {starts.get((rail, code), rail)}",
                      f"common = {0.88 + ends.get((rail, code), 0.0)}", "reference = 0.9"]
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_section_returns_from_both_rails(tmp_path):
    print("checking a section that ends on its operating point from both rails")
    found = values(figures.startup(write_startup(tmp_path), 1.8))
    assert float(found["return_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(found["cm_offset_mv"]) == pytest.approx(20, rel=1e-6)


@pytest.mark.parametrize("moved_mv", [1.001, 0.999])
def test_return_either_side_of_one_millivolt(tmp_path, moved_mv):
    print(f"checking an end {moved_mv} mV above the operating point after the start from VSS at code 63")
    found = values(figures.startup(write_startup(tmp_path, {(0, 63): moved_mv * 1e-3}), 1.8))
    assert float(found["return_mv"]) == pytest.approx(moved_mv, rel=1e-6)
    assert found["return_code"] == "63"


@pytest.mark.parametrize("first, second", [((1.8, 0), (0, 63)), ((0, 63), (1.8, 0))])
def test_worst_start_in_both_orders(tmp_path, first, second):
    print(f"checking a latched section at {first} against a small error at {second}")
    found = values(figures.startup(write_startup(tmp_path, {first: 0.9, second: 0.002}), 1.8))
    assert float(found["return_mv"]) == pytest.approx(900, rel=1e-6)
    assert found["return_code"] == str(first[1])


def test_start_that_missed_its_rail_fails(tmp_path):
    print("checking that a start from VDD that began at 1.5 V fails")
    with pytest.raises(figures.FigureError, match="began at 1.5 V"):
        figures.startup(write_startup(tmp_path, starts={(1.8, 0): 1.5}), 1.8)


def test_missing_start_fails(tmp_path):
    print("checking that a run without the start from VSS at code 0 fails")
    with pytest.raises(figures.FigureError, match="differ"):
        figures.startup(write_startup(tmp_path, skip=(0, 0)), 1.8)


def test_garbled_startup_line_fails(tmp_path):
    print("checking that a garbled line in startup.txt fails")
    path = write_startup(tmp_path)
    (path / "startup.txt").write_text((path / "startup.txt").read_text() + "common 0.9\n")
    with pytest.raises(figures.FigureError, match="expected 'name = value'"):
        figures.startup(path, 1.8)


def test_missing_startup_file_fails(tmp_path):
    print("checking that a run without startup.txt fails")
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.startup(tmp_path, 1.8)
