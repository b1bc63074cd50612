"""Saturation knee"""

import math

import pytest

from caybiastune import knee

# Knee of the made-up weak-inversion current, whose 2 % point lies at WIDTH ln 50
WIDTH = 0.025
SLOPE = 0.3

# Overdrive of the square-law cases in V, whose 2 % point lies at (1 - sqrt(0.02)) of it
OVERDRIVE = 0.2
SQUARE_LAW_KNEE = 1 - math.sqrt(0.02)


def drains(vdd=1.8, step=0.001):
    """VDS of a sweep from 0 to VDD/2."""
    return [index * step for index in range(round(vdd / 2 / step) + 1)]


def weak_inversion(width=WIDTH, slope=SLOPE, vdd=1.8):
    """(VDS, current) of 1 nA (1 - exp(-VDS/width)) (1 + slope VDS), in 1 mV steps."""
    vds = drains(vdd)
    return vds, [1e-9 * (1 - math.exp(-v / width)) * (1 + slope * v) for v in vds]


def square_law(overdrive=OVERDRIVE, slope=0.0, vdd=1.8):
    """(VDS, current) of beta/2 (2 Vov VDS - VDS^2) below Vov and beta/2 Vov^2 above, times (1 + slope VDS)."""
    vds = drains(vdd)
    current = [1e-6 * (2 * overdrive * min(v, overdrive) - min(v, overdrive) ** 2) * (1 + slope * v) for v in vds]
    return vds, current


def test_square_law_with_a_flat_line():
    expected = SQUARE_LAW_KNEE * OVERDRIVE
    print(f"finding the 2 % knee of a square law with Vov = {OVERDRIVE} V, {1e3 * expected:.2f} mV from its closed form")
    assert knee.knee(*square_law(), 1.8) == pytest.approx(expected, abs=1e-4)
    assert SQUARE_LAW_KNEE == pytest.approx(0.859, abs=1e-3)


def test_square_law_with_a_sloped_line():
    expected = SQUARE_LAW_KNEE * OVERDRIVE
    print(f"finding the 2 % knee of a square law whose saturation current rises 50 % a volt, {1e3 * expected:.2f} mV from its closed form")
    assert knee.knee(*square_law(slope=0.5), 1.8) == pytest.approx(expected, abs=1e-4)


def test_weak_inversion_hand_case():
    expected = WIDTH * math.log(50)
    print(f"finding the 2 % point of an exponential knee, {1e3 * expected:.2f} mV from its closed form")
    assert knee.saturation_voltage(*weak_inversion(), 1.8) == pytest.approx(expected, abs=3e-4)


def test_knee_doubles_with_its_width():
    print("checking that a knee twice as wide gives twice the saturation voltage")
    assert knee.saturation_voltage(*weak_inversion(width=2 * WIDTH), 1.8) == pytest.approx(2 * WIDTH * math.log(50), abs=3e-4)


def test_knee_follows_the_line_not_the_level():
    print("checking that a steep output conductance does not move the 2 % point")
    flat = knee.saturation_voltage(*weak_inversion(slope=0.0), 1.8)
    steep = knee.saturation_voltage(*weak_inversion(slope=2.0), 1.8)
    assert steep == pytest.approx(flat, abs=3e-4)


def test_current_on_its_line_from_the_start_has_no_knee():
    print("checking a current that lies on its line from 0 V")
    vds = drains()
    current = [1e-9 * (1 + 0.3 * v) for v in vds]
    assert knee.saturation_voltage(vds, current, 1.8) is None
    with pytest.raises(knee.KneeError, match="no saturation voltage"):
        knee.knee(vds, current, 1.8)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_knee_just_either_side_of_the_largest(share, passes):
    # Place the square law's knee at a share of the largest knee, half of VDD/3
    largest = knee.LARGEST_KNEE_SHARE * 1.8 / 3
    overdrive = share * largest / SQUARE_LAW_KNEE
    print(f"finding the knee of a square law with Vov = {1e3 * overdrive:.1f} mV, {share} of the largest knee")
    if passes:
        assert knee.knee(*square_law(overdrive), 1.8) == pytest.approx(share * largest, abs=1e-4)
    else:
        with pytest.raises(knee.KneeError, match="not saturated at VDD/3"):
            knee.knee(*square_law(overdrive), 1.8)


def test_sweep_that_never_saturates_fails():
    print("checking a square law still in triode at VDD/2, whose chord gives a false knee")
    with pytest.raises(knee.KneeError, match="not saturated at VDD/3"):
        knee.knee(*square_law(overdrive=1.2), 1.8)


def test_sweep_must_reach_half_the_supply():
    print("checking a device sweep that stops short of VDD/2")
    vds, current = weak_inversion()
    with pytest.raises(knee.KneeError, match="must reach VDD/2"):
        knee.saturation_voltage(vds[:500], current[:500], 1.8)


@pytest.mark.parametrize("vds, current, message", [
    ([0.0, 0.1], [0.0, 1e-9], "needs matching"),
    ([0.0, 0.5, 0.4, 0.9], [0.0, 1e-9, 1e-9, 1e-9], "must rise at every point"),
    (drains(), [0.0] * 901, "at VDD/3, where a current is needed")], ids=["short", "not rising", "no current"])
def test_garbled_sweep_fails(vds, current, message):
    print(f"checking a garbled device sweep: {message}")
    with pytest.raises(knee.KneeError, match=message):
        knee.knee(vds, current, 1.8)


@pytest.mark.parametrize("ys, rising, expected", [((0, 2, 0, 4, 0), True, 0.5), ((0, 4, 0, 2, 0), True, 0.25),
                                                  ((2, 0, 4, 0, 2), False, 0.5), ((4, 0, 2, 0, 4), False, 0.75)])
def test_crossing_takes_the_first(ys, rising, expected):
    print(f"checking the first {'rising' if rising else 'falling'} crossing of 1 in {ys}")
    assert knee.crossing(range(len(ys)), ys, 1, rising) == pytest.approx(expected)


def test_crossing_without_one_is_none():
    print("checking a curve that never reaches the level")
    assert knee.crossing([0, 1, 2], [0.0, 0.5, 0.9], 1, rising=True) is None
    assert knee.crossing([0, 1, 2], [0.0, 0.5, 0.9], 1, rising=False) is None


def test_interpolation_outside_the_sweep_fails():
    print("checking a point beyond the end of a sweep")
    with pytest.raises(knee.KneeError, match="outside the sweep"):
        knee.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)
