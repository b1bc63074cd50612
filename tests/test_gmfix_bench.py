"""gmfix bench against the gm bench and the prediction"""

from pathlib import Path

import pytest

from caybiastune import design, gmfix, halves, kits, loop, spread
from test_thd_bench import cells_text, gm_bench

ROOT = Path(__file__).resolve().parents[1]

# gmfix bench's gm against the gm bench's at the same code, without mismatch
GM_AGREEMENT = 0.002

# Figures of the prediction that lie outside their bands at seeds 1 to 40, as (kit, code, quantity)
# Each one stands in signoff/pending with its figures, and a change of the list is a change of the design.
LISTED_MISSES = {"sky130": set(), "sg13g2": set()}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_gmfix_against_the_gm_bench(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    sizes = design.load(kit.name, ROOT)
    code = sizes["trim"]["code"]
    print(f"running the gmfix bench of {kit.name} without mismatch, and the gm bench at codes 0, {code} and 63")
    header = loop.write_header(kit, "tt", 27, tmp_path, root=ROOT)
    found = gmfix.measure(kit, halves.read_cells(cells_text(kit)), header, tmp_path / "gmfix", code,
                          sizes["dac"]["reference_current_na"])
    reference = gm_bench(kit, 27.0, [0, code, 63], tmp_path / "gm")
    for each in (0, code, 63):
        print(f"code {each}: gmfix {1e9 * found[each]['gm_s']:.5f} nS, gm bench {1e9 * reference[each]:.5f} nS, "
              f"VDS1 {1e3 * found[each]['xr_v']:.3f} mV, I_T {1e9 * found[each]['replica_a']:.4f} nA")
        assert found[each]["gm_s"] == pytest.approx(reference[each], rel=GM_AGREEMENT)

    # Hold I_T against the DAC's nominal I_u (N0 + code) within the mirror's and DAC's copy errors
    for each in (0, code, 63):
        nominal = 1e-9 * sizes["dac"]["unit_current_na"] * (sizes["dac"]["offset_units"] + each)
        assert found[each]["replica_a"] == pytest.approx(nominal, rel=0.03)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_prediction_against_the_samples(kit_name, tmp_path):
    print(f"predicting the spread of gm of {kit_name} and running the gmfix bench at seeds 1 to 40")
    predicted, trimmed, _, _ = spread.predict(kit_name, ROOT, tmp_path / "prediction")
    for line in spread.prediction_lines(predicted):
        print(line)
    values, _ = gmfix.samples(kit_name, list(range(1, spread.BAND_SAMPLES + 1)), tmp_path / "samples", root=ROOT, workers=4)
    sampled = spread.measured(values, list(predicted))
    rows = spread.comparisons(predicted, sampled, spread.BAND_SAMPLES)
    for line in spread.comparison_lines(rows, sampled, spread.BAND_SAMPLES):
        print(line)

    # Compare the figures outside their bands with the listed misses
    outside = {(kit_name, code, quantity) for code, quantity, _, _, within in rows if not within}
    listed = {(kit_name, code, quantity) for code, quantity in LISTED_MISSES[kit_name]}
    for miss in sorted(outside & listed):
        print(f"listed miss: {miss}")
    assert outside == listed
