"""Drift bench"""

import pytest

from caybiastune import drift


def sweep(gm_ns, temperature, steps=(-0.05, 0.0, 0.05)):
    """The text of one temperature's sweep with i(vjoin) = gm vid."""
    return "".join(f"{step:.6e} {gm_ns * 1e-9 * step:.9e} {temperature:.6e}\n" for step in steps)


def test_gm_is_the_slope_between_the_outer_steps():
    print("reading a sweep with gm of 2.1 nS at -40 C")
    assert drift.read_gm(sweep(2.1, -40), -40.0, "gm.dat") == pytest.approx(2.1e-9, rel=1e-6)


@pytest.mark.parametrize("cold, hot, largest, where", [(1.20, 0.90, 20.0, -40.0), (1.10, 0.80, 20.0, 85.0)])
def test_larger_deviation_in_either_direction(cold, hot, largest, where):
    print(f"gm at -40 C {cold} and at 85 C {hot} of its 27 C value")
    found, at = drift.drift({-40.0: 2e-9 * cold, 27.0: 2e-9, 85.0: 2e-9 * hot})
    assert found == pytest.approx(largest) and at == where


@pytest.mark.parametrize("cold, hot", [(1.1501, 1.0), (1.0, 0.8499)])
def test_drift_just_past_the_row(cold, hot):
    print(f"gm at -40 C {cold} and at 85 C {hot} of its 27 C value, just past 15 %")
    found, _ = drift.drift({-40.0: 2e-9 * cold, 27.0: 2e-9, 85.0: 2e-9 * hot})
    assert 15 < found < 15.02


def test_sweep_at_the_wrong_temperature_fails():
    print("reading a sweep that ran at 27 C where 85 C was set, as after a reset")
    with pytest.raises(drift.DriftError, match="ran at 27 C where 85 C was set"):
        drift.read_gm(sweep(2.0, 27), 85.0, "gm.dat")


@pytest.mark.parametrize("text, words", [(sweep(2.0, 27, steps=(-0.05, 0.0)), "lacks vid = 0.05"),
                                         ("-0.05 1e-10\n", "expected 3 numbers"), ("-0.05 x 27\n", "not a row"),
                                         ("", "fewer than two"), (sweep(-2.0, 27), "above zero")])
def test_garbled_sweep_fails(text, words):
    print(f"reading a garbled sweep, expecting {words!r}")
    with pytest.raises(drift.DriftError, match=words):
        drift.read_gm(text, 27.0, "gm.dat")


def test_missing_reference_fails():
    print("taking the drift without gm at 27 C")
    with pytest.raises(drift.DriftError, match="reference"):
        drift.drift({-40.0: 2e-9, 85.0: 2e-9})


def test_figures_name_each_temperature():
    print("writing the figures of a drift of +26 % and -18 %")
    lines = dict(line.split(" = ") for line in drift.figure_lines({-40.0: 2.52e-9, 27.0: 2e-9, 85.0: 1.64e-9}, 19))
    assert float(lines["gm_drift_pct"]) == pytest.approx(26.0) and lines["gm_drift_temp"] == "-40"
    assert float(lines["change_85c_pct"]) == pytest.approx(-18.0) and lines["code"] == "19"


def test_missing_environment_fails():
    print("running the drift bench outside signoff")
    with pytest.raises(drift.DriftError, match="not set"):
        drift.run("sky130", {})
