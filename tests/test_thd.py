"""THD bench"""

import math
from pathlib import Path

import pytest

from caybiastune import design, halves, kits, loop, ports, thd

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 0.6667
COMMON = 0.9


def record(periods, second=0.005, third=0.01, tenth=0.0, eleventh=0.0, peak=0.2, points=1500, offset=0.0):
    """Rows of (time, xp, xn, inp, inn) of a tone with the given harmonics, on an uneven time grid.

    The grid's steps alternate between two lengths, as a simulator's do, and the record ends at a whole period
    plus offset periods.
    """
    span = (periods + offset) / FREQUENCY
    times, time, index = [], 0.0, 0
    base = span / points
    while time < span - 0.1 * base:
        times.append(time)
        time += base * (0.6 if index % 2 else 1.4)
        index += 1
    times.append(span)
    rows = []
    for time in times:
        turn = 2 * math.pi * FREQUENCY * time
        output = peak * (math.sin(turn) + second * math.sin(2 * turn + 0.3) + third * math.sin(3 * turn + 1.1)
                         + tenth * math.sin(10 * turn) + eleventh * math.sin(11 * turn))
        stimulus = 0.21 * math.sin(turn)
        rows.append([time, COMMON + output / 2, COMMON - output / 2, COMMON + stimulus / 2, COMMON - stimulus / 2])
    return rows


def text_of(rows):
    return "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)


@pytest.mark.parametrize("periods, offset", [(1, 0.0), (2, 0.0), (1, 0.3), (2, 0.02)])
def test_known_harmonics_against_the_synthetic_tone(periods, offset):
    print(f"reading a tone with 0.5 % second and 1 % third harmonic over {periods + offset:g} periods")
    rows = thd.read_rows(text_of(record(periods, offset=offset)), 4, "tone.dat")
    found = thd.tone(rows, FREQUENCY, 0.42, COMMON, "tone.dat")
    print(f"THD {found.thd_pct:.5f} %, gain {found.gain:.6f}")
    assert found.thd_pct == pytest.approx(100 * math.hypot(0.005, 0.01), rel=1e-3)
    assert found.harmonics[1] / found.harmonics[0] == pytest.approx(0.005, rel=1e-3)
    assert found.harmonics[2] / found.harmonics[0] == pytest.approx(0.01, rel=1e-3)
    assert found.gain == pytest.approx(0.2 / 0.21, rel=1e-4)


def test_whole_record_would_read_wrong():
    print("checking that a record of 1.3 periods read whole would give a different THD")
    rows = record(1, offset=0.3)
    times = [row[0] for row in rows]
    output = thd.resampled(times, [row[1] - row[2] for row in rows], times[0], times[-1], 4096)
    whole = thd.harmonic_peaks(output, 1.3)
    smeared = 100 * math.sqrt(sum(value * value for value in whole[1:])) / whole[0]
    print(f"THD read over the whole record {smeared:.3f} %")
    assert abs(smeared - 100 * math.hypot(0.005, 0.01)) > 0.1


def test_tenth_harmonic_counts_and_eleventh_does_not():
    print("reading a tone with only a 1 % tenth and a 1 % eleventh harmonic")
    found = thd.tone(record(1, second=0, third=0, tenth=0.01, eleventh=0.01, points=6000), FREQUENCY, 0.42, COMMON, "tone.dat")
    assert found.thd_pct == pytest.approx(1.0, rel=2e-3)


def test_short_record_fails():
    print("reading a record of 0.97 periods")
    with pytest.raises(thd.ThdError, match="less than one whole period"):
        thd.tone(record(0, offset=0.97), FREQUENCY, 0.42, COMMON, "tone.dat")


@pytest.mark.parametrize("text, words", [("0 0.9 0.9 0.9\n1 0.9 0.9 0.9\n", "expected 5"), ("0 0.9 0.9 0.9 x\n", "not a row"),
                                         ("0 0.9 0.9 0.9 0.9\n", "fewer than two"), ("", "fewer than two"),
                                         ("0 0.9 0.9 0.9 0.9\n0 0.9 0.9 0.9 0.9\n", "does not rise"),
                                         ("0 0.9 0.9 0.9 0.9\n1 nan 0.9 0.9 0.9\n", "not finite")])
def test_garbled_record_fails(text, words):
    print(f"reading a garbled record, expecting {words!r}")
    with pytest.raises(thd.ThdError, match=words):
        thd.read_rows(text, 4, "tone.dat")


def test_flat_output_fails():
    print("reading a record with no tone at the output")
    rows = [[row[0], COMMON, COMMON, row[3], row[4]] for row in record(1)]
    with pytest.raises(thd.ThdError, match="no fundamental"):
        thd.tone(rows, FREQUENCY, 0.42, COMMON, "tone.dat")


def tones(pairs):
    """Tones with the given (amplitude, THD in %), made by a third harmonic alone."""
    return [thd.Tone(amplitude, [1.0, 0.0, value / 100, *[0.0] * 7], 1.0, 0.0, 0.0) for amplitude, value in pairs]


@pytest.mark.parametrize("below, above", [(0.999, 1.001), (0.5, 1.5)])
def test_amplitudes_just_either_side_of_one_percent(below, above):
    print(f"interpolating between {below} % at 0.4 Vpp and {above} % at 0.5 Vpp")
    found = thd.amplitude_at_limit(tones([(0.2, 0.1), (0.4, below), (0.5, above)]), "case")
    assert found == pytest.approx(0.4 + 0.1 * (1 - below) / (above - below), rel=1e-9)
    assert 0.4 < found < 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_first_crossing_in_either_order(order):
    print("finding the first crossing of 1 % in a curve that dips under it again, listed in both orders")
    curve = tones([(0.2, 0.5), (0.4, 1.5), (0.6, 0.8), (0.8, 3.0)])[::order]
    assert thd.amplitude_at_limit(curve, "case") == pytest.approx(0.2 + 0.2 * 0.5 / 1.0)


@pytest.mark.parametrize("pairs, words", [([(0.1, 1.0001), (0.2, 2.0)], "already at the first"),
                                          ([(0.1, 0.2), (0.2, 0.9999)], "still under"), ([], "no amplitude")])
def test_sweep_that_does_not_bracket_fails(pairs, words):
    print(f"interpolating a sweep {pairs}, expecting {words!r}")
    with pytest.raises(thd.ThdError, match=words):
        thd.amplitude_at_limit(tones(pairs), "case")


def response(corner_hz, gain=0.97):
    rows = []
    frequency = 0.01
    while frequency < 100:
        rows.append([frequency, gain / math.hypot(1, frequency / corner_hz)])
        frequency *= 10 ** (1 / 40)
    return rows


@pytest.mark.parametrize("corner_hz", [9.0, 10.0, 11.0])
def test_corner_of_a_first_order_response(corner_hz):
    print(f"finding the corner of a first-order response at {corner_hz} Hz")
    low, found = thd.corner_frequency(response(corner_hz), "ac.dat")
    assert low == pytest.approx(0.97, rel=1e-5) and found == pytest.approx(corner_hz, rel=2e-3)


def test_response_without_a_corner_fails():
    print("finding the corner of a response that stays flat to 100 Hz")
    with pytest.raises(thd.ThdError, match="no corner"):
        thd.corner_frequency(response(1e4), "ac.dat")


def test_missing_printed_line_fails():
    print("reading an operating point without the gate current of INN")
    text = "v(xp) = 0.9\nv(xn) = 0.9\nv(x1_xgm_xr) = 0.03\nv(x2_xgm_xr) = 0.03\ni(vgatep) = 1e-15\n"
    with pytest.raises(thd.ThdError, match="lacks i\\(vgaten\\)"):
        thd.read_printed(text, ["v(xp)", "v(xn)", "i(vgatep)", "i(vgaten)"], "op.txt")


def test_missing_environment_fails():
    print("running the thd bench outside signoff")
    with pytest.raises(thd.ThdError, match="not set"):
        thd.run("sky130", {})
