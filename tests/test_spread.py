"""Spread of gm and the gmfix post script"""

import math

import pytest

from caybiastune import gmfix, halves, kits, spread

SKY130 = kits.kit("sky130")

# One core's stacks, a hand case of equal devices
DEVICES = {
    "dac": spread.Stack("n", 0.5, 20.0, 2, "r_s1", "r_s2"),
    "mirror": spread.Stack("p", 10.0, 20.0, 1, "m1", "m1"),
    "replica": spread.Stack("n", 0.5, 20.0, 5, "m1r_s1", "m1r_s5"),
    "pair": spread.Stack("n", 0.5, 20.0, 5, "m1a_s1", "m1a_s5"),
    "amp_input": spread.Stack("p", 4.0, 20.0, 1, "ixa", "ixa"),
    "amp_load": spread.Stack("n", 4.0, 20.0, 1, "loa", "loa"),
    "division": spread.Stack("p", 5.0, 20.0, 1, "d1a_1", "d1a_1"),
}
SIZES = {"dac": {"offset_units": 5, "reference_current_na": 10.0, "unit_current_na": 0.5},
         "mirror": {"units": 8}, "gm": {"division": 8}}


def constants(a_vt=6.0, a_beta=0.0, **overrides):
    """Pair constants of every role, the same unless overridden."""
    found = {role: {"a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta} for role in spread.ROLES}
    found.update(overrides)
    return found


def point(xr=0.03, overdrive=0.4, code=17, load=25.0):
    """An operating point with every gm/ID at 20 /V and the amplifier loads at load."""
    return {"xr": xr, "overdrive": overdrive, "code": code,
            "gm_id": {"dac": 20.0, "mirror": 20.0, "amp_input": 20.0, "amp_load": load, "division": 20.0}}


# Prediction -------------------------------------------------------------------------------------------------------

def test_offset_hand_case():
    print("predicting one amplifier's offset from inputs and loads of 80 um2 at a gm ratio of 1.25")
    found = spread.terms(point(), constants(), DEVICES, SIZES)

    # Inputs 6 mV um over root 80 um2, loads 1.25 times as much, summed in power
    inputs = 6e-3 / math.sqrt(80)
    expected = math.hypot(inputs, 1.25 * inputs)
    assert found["offset_v"] == pytest.approx(expected, rel=1e-9)
    assert found["offset_v"] == pytest.approx(1.0738e-3, rel=1e-3)

    # Each amplifier's share of gm is its offset over VDS1, halved by the average of the two sides
    assert found["offset_a"] == pytest.approx(expected / 0.03 / 2, rel=1e-9)
    assert found["common"] == 0


def test_replica_and_current_hand_case():
    print("predicting the replica's VDS1 from I_T and its own Vt at an overdrive of 0.4 V")
    found = spread.terms(point(), constants(), DEVICES, SIZES)

    # DAC of 22 units against 20 reference units, each unit 20 /V times its single-device Vt sigma
    unit = 20 * 6e-3 / math.sqrt(2 * 20)
    assert found["dac"] == pytest.approx(unit * math.sqrt(1 / 22 + 1 / 20), rel=1e-9)

    # Replica: its Vt over the overdrive less VDS1/2, and I_T, both through k = (0.4 - 0.015) / (0.4 - 0.03)
    gain = 0.385 / 0.37
    replica = gain * 6e-3 / math.sqrt(2 * 50) / 0.385
    assert found["replica"] == pytest.approx(replica, rel=1e-9)
    assert found["xr"] == pytest.approx(math.hypot(gain * math.hypot(found["dac"], found["mirror"]), replica), rel=1e-9)


def test_total_adds_the_terms_in_power():
    print("adding the terms of gm in power")
    found = spread.terms(point(), constants(a_beta=1.0), DEVICES, SIZES)
    parts = [found[name] for name in ("xr", "pair", "offset_a", "offset_b", "common", "division")]
    assert found["gm"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-12)


def test_offset_share_falls_with_vds1():
    print("doubling VDS1 halves the offsets' share of gm")
    low = spread.terms(point(xr=0.02), constants(), DEVICES, SIZES)
    high = spread.terms(point(xr=0.04), constants(), DEVICES, SIZES)
    assert high["offset_a"] == pytest.approx(low["offset_a"] / 2, rel=1e-9)


@pytest.mark.parametrize("xr, overdrive", [(0.0, 0.4), (0.4, 0.4), (-0.01, 0.4)])
def test_vds1_outside_the_triode_range_fails(xr, overdrive):
    print(f"predicting at VDS1 = {xr} V and an overdrive of {overdrive} V")
    with pytest.raises(spread.SpreadError, match="must lie between"):
        spread.terms(point(xr=xr, overdrive=overdrive), constants(), DEVICES, SIZES)


@pytest.mark.parametrize("terms, expected", [
    ({"dac": 0.02, "division": 0.01}, "dac"),
    ({"dac": 0.01, "division": 0.02}, "division"),
])
def test_largest_term_in_both_orders(terms, expected):
    print(f"naming the largest of {terms}")
    found = {term: 0.0 for term in spread.TERMS} | terms
    assert spread.largest_term(found)[0] == expected


def test_largest_term_needs_every_term():
    print("reducing a prediction that lacks the division term")
    found = {term: 0.01 for term in spread.TERMS if term != "division"}
    with pytest.raises(spread.SpreadError, match="lacks division"):
        spread.largest_term(found)


# Fits and stacks --------------------------------------------------------------------------------------------------

def fits_with(entries):
    """The geometry_mismatch table of a fits file with the given entries."""
    return {"entries": entries}


def test_geometry_constants_take_the_exact_size():
    print("taking the constants of a 0.5/20 um stack of 5 among stacks of 2 and 5")
    entries = [{"model": "n", "w": 0.5, "l": 20.0, "segments": 2, "a_vt_mv_um": 7.0, "a_beta_pct_um": 1.4},
               {"model": "n", "w": 0.5, "l": 20.0, "segments": 5, "a_vt_mv_um": 6.7, "a_beta_pct_um": 2.1}]
    assert spread.geometry_constants(fits_with(entries), DEVICES["pair"], "sky130")["a_vt_mv_um"] == 6.7
    assert spread.geometry_constants(fits_with(entries[::-1]), DEVICES["pair"], "sky130")["a_vt_mv_um"] == 6.7


@pytest.mark.parametrize("entries, message", [
    ([], "no mismatch fit of n W=0.5 L=20 x5"),
    ([{"model": "n", "w": 0.5, "l": 20.0, "segments": 4, "a_vt_mv_um": 7.0, "a_beta_pct_um": 1.4}], "no mismatch fit"),
    ([{"model": "n", "w": 0.5, "l": 20.0, "segments": 5, "a_vt_mv_um": "six", "a_beta_pct_um": 1.4}], "garbled"),
    ([{"model": "n", "w": 0.5, "l": 20.0, "a_vt_mv_um": 7.0, "a_beta_pct_um": 1.4}], "garbled"),
])
def test_missing_or_garbled_geometry_fit_fails(entries, message):
    print(f"reading the pair's constants from {entries}")
    with pytest.raises(spread.SpreadError, match=message):
        spread.geometry_constants(fits_with(entries), DEVICES["pair"], "sky130")


def element(name, value="w=0.5 l=20", model="n"):
    """A MOS element of a flat circuit."""
    return halves.Element(name, "mos", ("d", "g", "s", "b"), model=model, value=value)


def test_stack_counts_its_segments():
    print("reading a stack of three segments and a single device")
    circuit = [element("x1.xgm.m1a_s1"), element("x1.xgm.m1a_s2"), element("x1.xgm.m1a_s3"), element("x1.xgm.loa", "w=4u l=20u")]
    assert spread.stack(circuit, "x1.xgm.m1a") == spread.Stack("n", 0.5, 20.0, 3, "x1.xgm.m1a_s1", "x1.xgm.m1a_s3")
    assert spread.stack(circuit, "x1.xgm.loa").w == 4.0


@pytest.mark.parametrize("circuit, message", [
    ([element("x1.xgm.m1a_s1"), element("x1.xgm.m1a_s2", "w=1 l=20")], "mixes segment sizes"),
    ([element("x1.xgm.m1b")], "no device x1.xgm.m1a"),
    ([element("x1.xgm.m1a", "l=20")], "no W"),
])
def test_unreadable_stack_fails(circuit, message):
    print(f"reading the pair from {[item.name for item in circuit]}")
    with pytest.raises(spread.SpreadError, match=message):
        spread.stack(circuit, "x1.xgm.m1a")


# Bands ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [(0.6499, False), (0.6501, True), (1.3899, True), (1.3901, False)])
def test_band_edges(ratio, expected):
    print(f"holding a measured sigma at {ratio} times its prediction")
    assert spread.inside(ratio * 2e-3, 2e-3) is expected


def test_band_needs_a_prediction():
    print("holding a sigma against a prediction of zero")
    with pytest.raises(spread.SpreadError, match="can't hold a band"):
        spread.inside(1e-3, 0.0)


def chi_square_quantile(probability, freedom):
    """The quantile of the chi-square distribution, by bisection on the series of the lower incomplete gamma."""
    def lower(x):
        a, half = freedom / 2, x / 2
        term = total = 1 / a
        for n in range(1, 500):
            term *= half / (a + n)
            total += term
        return total * math.exp(a * math.log(half) - half - math.lgamma(a))

    low, high = 0.0, 10.0 * freedom
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if lower(middle) < probability else (low, middle)
    return (low + high) / 2


def test_band_is_the_chi_distribution_at_40_samples():
    print("deriving the band from the chi distribution with 39 degrees of freedom at 99.9 %")
    low = math.sqrt(chi_square_quantile(0.0005, 39) / 39)
    high = math.sqrt(chi_square_quantile(0.9995, 39) / 39)
    print(f"band {low:.4f} to {high:.4f}")
    assert low == pytest.approx(spread.BAND_LOW, abs=0.006)
    assert high == pytest.approx(spread.BAND_HIGH, abs=0.006)


@pytest.mark.parametrize("correlation, expected", [(0.4930, True), (0.4945, False), (-0.4930, True), (-0.4945, False)])
def test_correlation_bound_at_40_samples(correlation, expected):
    print(f"holding a correlation of {correlation} of 40 samples")
    assert spread.correlation_bound(40) == pytest.approx(0.4937, abs=2e-4)
    assert (abs(correlation) <= spread.correlation_bound(40)) is expected


def sample(offset_a, offset_b, xr=0.03, gm=2e-9, codes=(0, 17, 63)):
    """One sample's figures at each code."""
    return {code: {"xa_v": xr + offset_a, "xb_v": xr + offset_b, "xr_v": xr, "gm_s": gm} for code in codes}


def test_measured_sigmas_and_common_term():
    print("reading the sigmas of four samples whose offsets move together")
    values = {1: sample(1e-3, 1e-3, gm=1.9e-9), 2: sample(-1e-3, -1e-3, gm=2.1e-9), 3: sample(2e-3, 2e-3), 4: sample(-2e-3, -2e-3)}
    found = spread.measured(values, [17])[17]
    assert found["correlation"] == pytest.approx(1.0)
    assert found["common_mv"] == pytest.approx(found["xa_mv"])
    assert found["gm"] == pytest.approx(math.sqrt(0.02 / 3) * 1e-9 / 2e-9)


def test_missing_sample_code_fails():
    print("reading samples of which one lacks code 17")
    values = {1: sample(1e-3, 0), 2: sample(0, 1e-3), 3: sample(1e-3, 1e-3, codes=(0, 63))}
    with pytest.raises(spread.SpreadError, match="lacks 17"):
        spread.measured(values, [17])


def test_too_few_samples_fail():
    print("reading two samples")
    with pytest.raises(spread.SpreadError, match="at least three"):
        spread.measured({1: sample(1e-3, 0), 2: sample(0, 1e-3)}, [17])


def test_comparison_needs_every_code():
    print("holding a prediction at codes 0 and 17 against samples of code 17 only")
    predicted = {code: {"offset_v": 1e-3, "xr": 0.01, "gm": 0.03} for code in (0, 17)}
    with pytest.raises(spread.SpreadError, match="lack code 0"):
        spread.comparisons(predicted, {17: {}}, 40)


# gmfix post script ------------------------------------------------------------------------------------------------

SWEEP = "-5.00000000e-02 -1.0e-10 3.1e-02 3.0e-02 3.0e-02 1.1e-08\n 5.00000000e-02 1.0e-10 3.1e-02 3.0e-02 3.0e-02 1.1e-08\n"


def test_gm_from_a_sweep():
    print("reading gm and the drains from one code's sweep")
    found = gmfix.read_code(SWEEP, "gmfix_code17.dat", True)
    assert found["gm_s"] == pytest.approx(2e-9)
    assert found["xa_v"] == pytest.approx(0.031)
    assert found["replica_a"] == pytest.approx(1.1e-8)


@pytest.mark.parametrize("text, message", [
    (SWEEP.splitlines()[0] + "\n", "fewer than two rows"),
    (SWEEP.replace("3.1e-02", "x", 1), "not a row of numbers"),
    (SWEEP.replace(" 1.1e-08", ""), "expected 6 numbers"),
    (SWEEP.replace("5.00000000e-02", "2.50000000e-02", 1), "not -0.05 and 0.05"),
    (SWEEP.replace("-1.0e-10", "1.0e-10"), "must be above zero"),
])
def test_damaged_sweep_fails(text, message):
    print(f"reading a damaged sweep: {message}")
    with pytest.raises(gmfix.GmfixError, match=message):
        gmfix.read_code(text, "gmfix_code17.dat", True)


@pytest.mark.parametrize("drain, fails", [("5.0100e-02", True), ("4.9900e-02", False)])
def test_drain_far_from_the_replica(drain, fails):
    print(f"reading a sweep with XA at {drain} V against XR at 30 mV")
    text = SWEEP.replace("3.1e-02", drain, 1)
    if fails:
        with pytest.raises(gmfix.GmfixError, match="wrong operating point"):
            gmfix.read_code(text, "gmfix_code17.dat", True)
    else:
        assert gmfix.read_code(text, "gmfix_code17.dat", True)["xa_v"] == pytest.approx((0.0499 + 0.031) / 2)


def test_figures_name_each_code():
    print("printing the figures of codes 0, 17 and 63")
    values = {code: {"gm_s": gm, "xa_v": 0.03, "xb_v": 0.03, "xr_v": 0.03} for code, gm in ((0, 0.5e-9), (17, 2e-9), (63, 7.5e-9))}
    lines = dict(line.split(" = ") for line in gmfix.figure_lines(values, 17))
    assert float(lines["gm_ns"]) == pytest.approx(2.0)
    assert float(lines["gm_ratio"]) == pytest.approx(15.0)
    assert "replica_current_code17_na" not in lines
    assert float(lines["vds1_xr_code63_mv"]) == pytest.approx(30.0)


def test_figures_need_every_code():
    print("printing the figures of a run without code 63")
    values = {code: {"gm_s": 1e-9, "xa_v": 0.03, "xb_v": 0.03, "xr_v": 0.03} for code in (0, 17)}
    with pytest.raises(gmfix.GmfixError, match="lacks code"):
        gmfix.figure_lines(values, 17)


@pytest.mark.parametrize("trimmed", [0, 63, 70])
def test_trimmed_code_must_lie_inside(trimmed):
    print(f"running the bench at a trimmed code of {trimmed}")
    with pytest.raises(gmfix.GmfixError, match="must lie between"):
        gmfix.codes(trimmed)


def test_replica_current_only_on_the_schematic():
    print("reading I_T where the replica's cascode has its schematic name, and not where it is renumbered")
    named = [element(gmfix.REPLICA_DEVICE, model="sky130_fd_pr__nfet_01v8")]
    assert gmfix.replica_probe(SKY130, named) == "@m.xx1_xgm_mcr.msky130_fd_pr__nfet_01v8[id]"
    assert gmfix.replica_probe(SKY130, [element("x1.x17", model="sky130_fd_pr__nfet_01v8")]) == ""
