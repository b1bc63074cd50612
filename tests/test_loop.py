"""Loop bench post script and probe"""

import cmath
import math

import pytest

from caybiastune import halves, kits, loop, ngspice


def frequencies(start=1e-2, stop=1e7, points=8):
    steps = round(math.log10(stop / start) * points)
    return [start * 10 ** (step / points) for step in range(steps + 1)]


def two_pole(gain, first_hz, second_hz, sign=1.0):
    """[(f, T)] of T = sign gain / ((1 + s/p1)(1 + s/p2))."""
    return [(f, sign * gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))) for f in frequencies()]


def closed_form_margin(gain, first_hz, second_hz):
    """Phase margin in degrees of a two-pole loop, from the crossover of |T| = 1 solved as a quadratic in f^2."""
    a, b, c = 1 / (first_hz * second_hz) ** 2, 1 / first_hz ** 2 + 1 / second_hz ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz)), crossover


def second_pole_for(target_deg, gain=1000.0, first_hz=1.0):
    """The second pole that puts a two-pole loop's margin at the target, by bisection on the closed form."""
    low, high = first_hz, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if closed_form_margin(gain, first_hz, middle)[0] < target_deg:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_margin_against_the_closed_form():
    print("reading the margin of a two-pole loop against its closed form")
    least, crossover, _, dc_gain, dc_phase, crossings = loop.margin(two_pole(1000.0, 1.0, 2e3), "case")
    expected, expected_crossover = closed_form_margin(1000.0, 1.0, 2e3)
    print(f"margin {least:.3f} deg at {crossover:.1f} Hz against {expected:.3f} deg at {expected_crossover:.1f} Hz")
    assert least == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert dc_gain == pytest.approx(60.0, abs=0.01) and dc_phase == pytest.approx(0.0, abs=1.0) and crossings == 1


@pytest.mark.parametrize("target", [44.9, 45.1])
def test_margin_just_either_side_of_45(target):
    print(f"reading a loop whose closed-form margin is {target} deg")
    least = loop.margin(two_pole(1000.0, 1.0, second_pole_for(target)), "case")[0]
    print(f"margin {least:.3f} deg")
    assert (least < 45) == (target < 45)


def test_unstable_plant_counts_its_pole():
    print("reading a loop whose plant has a pole in the right half plane and T(0) = -20")
    gains = [(f, -20 / ((1 - 1j * f / 100.0) * (1 + 1j * f / 1e5))) for f in frequencies()]
    least, crossover, gain_margin, dc_gain, dc_phase, _ = loop.margin(gains, "case")

    # Expect the phase to start at -180 and rise by the right-half-plane pole's +90
    expected = math.degrees(math.atan(crossover / 100.0) - math.atan(crossover / 1e5))
    print(f"margin {least:.2f} deg, phase at DC {dc_phase:.1f} deg, |T(0)| {dc_gain:.2f} dB")
    assert dc_phase == pytest.approx(-180.0, abs=0.1)
    assert least == pytest.approx(expected, abs=0.5) and 80 < least < 90
    assert dc_gain == pytest.approx(20 * math.log10(20), abs=0.01)


def test_loop_that_never_crosses_has_no_margin():
    print("reading a loop whose gain stays under 0 dB")
    assert loop.margin(two_pole(0.5, 1.0, 10.0), "case")[0] is None


def test_loop_still_above_0_db_at_the_sweep_end_fails():
    print("reading a loop that has not crossed by the end of the sweep")
    with pytest.raises(loop.LoopError, match="past the sweep"):
        loop.margin(two_pole(1e15, 1e3, 1e9), "case")


def test_several_crossings_take_the_least():
    print("reading a loop with a band-pass bump that crosses 0 dB three times")
    gains = []
    for f in frequencies():
        s = 1j * f
        band = (s / 5e4) / (1 + s / 5e4 + (s / 1e4) ** 2)
        gains.append((f, 100 / (1 + s / 1.0) * (1 + 300 * band)))
    least, _, _, _, _, crossings = loop.margin(gains, "case")
    print(f"{crossings} crossings, least margin {least:.1f} deg")
    assert crossings == 3 and least < 45


def entries(values):
    return [loop.Margin(name, load, code, mode, value, 1e3, 20.0, 40.0, 0.0, 1) for name, load, code, mode, value in values]


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_smaller_margin_in_either_order(order):
    print("reducing unequal margins of several loops, loads and codes")
    values = [("x1.cascode", "open", 0, "cm", 72.0), ("cmfb", "section", 63, "cm", 51.5), ("cmfb", "grounded", 17, "cm", 60.0),
              ("x2.cascode", "section", 17, "dm", 80.0), ("x1.cascode", "grounded", 63, "dm", 79.5)][::order]
    found = entries(values)
    assert (loop.least(found, "cm").loop, loop.least(found, "cm").load) == ("cmfb", "section")
    assert loop.least(found, "dm").margin_deg == 79.5
    lines = dict(line.split(" = ") for line in loop.figure_lines(found))
    assert lines["pm_cm_deg"] == "51.5" and lines["pm_cm_code"] == "63" and lines["pm_cm_load"] == "3"


def test_mode_without_any_margin_fails():
    print("reducing margins of which no differential loop crossed")
    found = entries([("cmfb", "open", 0, "cm", 70.0)]) + [loop.Margin("x1.cascode", "open", 0, "dm", None, None, 99.0, -3.0, 0.0, 0)]
    with pytest.raises(loop.LoopError, match="no dm loop"):
        loop.least(found, "dm")


def test_tian_against_the_loop_of_a_bilateral_model():
    print("combining the two injections of a model with a load on each side of the break")
    transconductance, output, load = 4e-6, 1e-7 + 2e-7j, 3e-8 + 5e-7j
    exact = transconductance / (output + load)

    # Voltage run: v(far) = v(net) + 1. Current run: 1 A into net, the far side takes load * v.
    near = -(transconductance + load) / (transconductance + output + load)
    voltage_rows = [(1.0, near, near + 1, 0)]
    level = 1 / (transconductance + output + load)
    current_rows = [(1.0, level, level, -load * level)]
    combined = loop.tian(voltage_rows, current_rows, "case")[0][1]
    print(f"T {combined:.4g} against {exact:.4g}; the voltage run alone gives {-near / (near + 1):.4g}")
    assert cmath.isclose(combined, exact, rel_tol=1e-9)
    assert not cmath.isclose(-near / (near + 1), exact, rel_tol=0.1)


@pytest.mark.parametrize("text, words", [
    ("1 2 3\n", "three complex values"),
    ("1 0.5 0 0.5 0 x 0\n2 0.5 0 0.5 0 0 0\n", "not a row of numbers"),
    ("1 0.5 0 0.5 0 0 0\n", "too few"),
    ("", "too few"),
    ("1 nan 0 0.5 0 0 0\n2 0.5 0 0.5 0 0 0\n", "three complex values"),
])
def test_garbled_ac_output_fails(text, words):
    print(f"reading a garbled AC output, expecting {words!r}")
    with pytest.raises(loop.LoopError, match=words):
        loop.read_injection(text, "loop0_v.dat")


def test_injections_on_different_frequencies_fail():
    print("combining injections whose frequencies differ")
    rows = [(1.0, 1 + 0j, 2 + 0j, 0.1 + 0j), (10.0, 1 + 0j, 2 + 0j, 0.1 + 0j)]
    with pytest.raises(loop.LoopError, match="different frequencies"):
        loop.tian(rows, [(1.0, 1, 1, -0.1), (20.0, 1, 1, -0.1)], "case")


def test_garbled_operating_point_fails():
    print("reading a garbled operating point")
    with pytest.raises(loop.LoopError, match="not a printed value"):
        loop.read_printed("v(xr) = abc\n", "op.txt")


@pytest.mark.parametrize("drain, level, words", [(0.0025, 0.62, "replica drain"), (0.077, 0.02, "common mode")])
def test_wrong_operating_point_voids_the_run(drain, level, words):
    print(f"checking an operating point with the replica drain at {drain} V and the outputs at {level} V")
    printed = {"v(x1_xgm_xr)": drain, "v(outp)": level, "v(outn)": level}
    with pytest.raises(loop.LoopError, match=words):
        loop.check_point(printed, ["x1.xgm.xr"], ["outp", "outn"], 0.0769, 0.6, "case")


def test_operating_point_just_inside_the_tolerances_passes():
    print("checking an operating point just inside both tolerances")
    printed = {"v(x1_xgm_xr)": 0.0769 * 1.029, "v(outp)": 0.649, "v(outn)": 0.649}
    assert loop.check_point(printed, ["x1.xgm.xr"], ["outp", "outn"], 0.0769, 0.6, "case") == pytest.approx(0.649)


def test_probe_on_a_two_pole_loop_in_ngspice(tmp_path):
    print("probing a two-pole loop of controlled sources in ngspice, against its closed form")
    kit = kits.kit("sky130")
    gain1, r1, c1, gain2, r2, c2 = 1e-3, 1e5, 1.59155e-6, 1e-3, 1e4, 7.9577e-9
    first_hz, second_hz = 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * c2)

    # Close the loop from x through two inverting stages, with a MOS gate on x as a load of the far side
    elements = [
        halves.Element("sense", "mos", ("0", "x", "0", "0"), kit.nfet, "w=0.42 l=0.15"),
        halves.Element("stage1", "g", ("n1", "0", "x", "0"), value=f"{gain1:g}"),
        halves.Element("r1", "r", ("n1", "0"), value=f"{r1:g}"),
        halves.Element("c1", "c", ("n1", "0"), value=f"{c1:g}"),
        halves.Element("stage2", "g", ("0", "x", "n1", "0"), value=f"{gain2:g}"),
        halves.Element("r2", "r", ("x", "0"), value=f"{r2:g}"),
        halves.Element("c2", "c", ("x", "0"), value=f"{c2:g}"),
    ]
    elements, probe = halves.insert_probe(elements, "x", "loop", lambda element: element.name in ("sense", "stage1"))
    assert [element.nets for element in elements if element.name == "stage1"] == [("n1", "0", probe.far, "0")]

    # Run both injections and hold the margin against the closed form
    header = loop.write_header(kit, "tt", 27, tmp_path)
    text = loop.deck("two-pole loop", header, elements, [[probe]], [[1]], ["x"], {})
    texts = ngspice.run(text, tmp_path / "run", ["op.txt", "loop0_v.dat", "loop0_i.dat"], kit)
    gains = loop.tian(loop.read_injection(texts["loop0_v.dat"], "v"), loop.read_injection(texts["loop0_i.dat"], "i"), "case")
    least, crossover = loop.margin(gains, "case")[:2]
    expected, expected_crossover = closed_form_margin(gain1 * r1 * gain2 * r2, first_hz, second_hz)
    print(f"probe: {least:.2f} deg at {crossover:.1f} Hz, closed form {expected:.2f} deg at {expected_crossover:.1f} Hz")
    assert least == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.03)


def test_probe_refuses_a_controlled_source_output():
    print("probing a net where a controlled source drives its output")
    elements = [halves.Element("stage", "g", ("x", "0", "y", "0"), value="1e-3")]
    with pytest.raises(halves.HalvesError, match="x"):
        halves.insert_probe(elements, "x", "loop", lambda element: True)


def mos(name, drain, gate, source):
    return halves.Element(name, "mos", (drain, gate, source, "0"), "nmos", "w=1 l=1")


def test_cmfb_probe_moves_every_segment_of_a_stacked_input():
    print("picking the gates that the CMFB probe moves, with the output-side input drawn as three segments")
    elements = [mos("x1.xgm.cop_s1", "x1.xgm.fo", "outp", "x1.xgm.n1"), mos("x1.xgm.cop_s2", "x1.xgm.n1", "outp", "x1.xgm.n2"),
                mos("x1.xgm.cop_s3", "x1.xgm.n2", "outp", "x1.xgm.cp"), mos("x1.xgm.cvp", "vdd", "vcm", "x1.xgm.cp"),
                mos("x2.xgm.m1b_s1", "x2.xgm.xb", "outp", "x2.xgm.m1"), mos("x2.xgm.m1b_s2", "x2.xgm.m1", "outp", "0"),
                mos("x1.xgm.ccp", "vdd", "outp", "vdd")]
    cmfb = loop.loops(["x1."], ("outp", "outn"))[-1]
    picked = {element.name for element in elements if cmfb.picker(elements)(element)}
    assert picked == {"x1.xgm.cop_s1", "x1.xgm.cop_s2", "x1.xgm.cop_s3"}


def test_cascode_probe_moves_every_gate_on_its_net():
    print("picking the gates that a cascode probe moves")
    elements = [mos("x1.xgm.mca", "x1.xgm.da", "x1.xgm.ga", "x1.xgm.xa"), mos("x1.xgm.cga", "vdd", "x1.xgm.ga", "vdd"),
                mos("x1.xgm.mcb", "x1.xgm.db", "x1.xgm.gb", "x1.xgm.xb")]
    cascode = loop.loops(["x1."], ("outp", "outn"))[0]
    picked = {element.name for element in elements if cascode.picker(elements)(element)}
    assert picked == {"x1.xgm.mca", "x1.xgm.cga", "x1.xgm.mcb"}
