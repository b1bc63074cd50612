"""Mismatch hand model and match bench"""

import math
import os
import re
import statistics
from pathlib import Path

import pytest

from caybiastune import design, devices, figures, fit, handmodel, kits, matching, ngspice
from conftest import with_extra_output_unit

ROOT = Path(__file__).resolve().parents[1]


def test_solve_pair_hand_case():
    print("solving a pair with dVt = 2 mV and dbeta/beta = 1 %")
    weak = 0.002 - 0.05 * 0.01
    strong = 0.002 - 0.2 * 0.01
    threshold, beta = matching.solve_pair(weak, strong, 0.05, 0.2)
    assert threshold == pytest.approx(0.002, abs=1e-12)
    assert beta == pytest.approx(0.01, abs=1e-12)


def test_solve_pair_refuses_swapped_biases():
    print("checking that a weak bias with the larger ID/gm is refused")
    with pytest.raises(matching.MatchingError, match="larger ID/gm"):
        matching.solve_pair(0.001, 0.001, 0.2, 0.05)


def test_predicted_sigma_hand_case():
    print("checking the predicted sigma against 21 /V * 8.28 mV um / 40 um")
    assert matching.predicted_sigma_pct(21, 8.28, 0, 1600) == pytest.approx(100 * 21 * 8.28e-3 / 40, rel=1e-9)
    assert matching.predicted_sigma_pct(21, 8.28, 4.0, 1600) == pytest.approx(
        100 * math.hypot(21 * 8.28e-3 / 40, 0.04 / 40), rel=1e-9)


def test_predicted_sigma_doubles_at_a_quarter_of_the_area():
    print("checking that a quarter of the gate area doubles the sigma")
    assert matching.predicted_sigma_pct(21, 8.28, 0.3, 400) == pytest.approx(
        2 * matching.predicted_sigma_pct(21, 8.28, 0.3, 1600), rel=1e-9)


def test_predicted_sigma_refuses_zero_area():
    print("checking a zero gate area")
    with pytest.raises(matching.MatchingError, match="above zero"):
        matching.predicted_sigma_pct(21, 8.28, 0, 0)


@pytest.mark.parametrize("predicted, inside", [(1.25, True), (1.2501, False), (0.75, True), (0.7499, False)])
def test_agreement_at_the_tolerance(predicted, inside):
    print(f"checking a prediction of {predicted} against a measured sigma of 1")
    assert matching.agrees(predicted, 1.0) is inside


def test_agreement_needs_a_measured_spread():
    print("checking a measured sigma of zero")
    with pytest.raises(matching.MatchingError, match="can't be compared"):
        matching.agrees(0.4, 0.0)


@pytest.mark.parametrize("values, expected", [({(27, 0): 0.3, (85, 0): 0.5}, ((85, 0), 0.5)),
                                              ({(27, 0): 0.5, (85, 0): 0.3}, ((27, 0), 0.5))])
def test_largest_in_both_orders(values, expected):
    print(f"checking the largest of {values}")
    assert matching.largest(values) == expected


def test_spread_needs_two_values():
    print("checking a spread of one value")
    with pytest.raises(matching.MatchingError, match="at least two"):
        matching.spread([0.1], "one sample")


def test_unknown_device_fails():
    print("checking a device that the kit does not have")
    with pytest.raises(matching.MatchingError, match="kit sky130 has no device 'resistor'"):
        matching.fit("sky130", "resistor", 1, 1)


def test_written_out_section_loads_the_same_models(tmp_path):
    print("comparing an operating point under .lib with one under the written-out cards")
    kit = kits.kit("sky130")
    circuit = ["V1 d 0 1.8", "I1 0 g 1u", f"X1 g g d d {kit.pfet} W=2 L=2", ".control", "op", "print v(g)", ".endc", ".end"]
    gates = []
    for name, models in (("library", [kit.library_line("tt")]), ("cards", kit.model_lines("tt"))):
        ngspice.run("\n".join(["* models", *models, *circuit]) + "\n", tmp_path / name, [])
        gates.append(float(re.search(r"v\(g\) = (\S+)", (tmp_path / name / "deck.log").read_text())[1]))
    assert gates[0] == gates[1]


def test_missing_section_fails():
    print("checking a corner with no mismatch section")
    with pytest.raises(kits.KitError, match="no corner 'fs' with mismatch"):
        kits.kit("sky130").model_lines("fs", mismatch=True)


def kit_constant():
    """The kit's own threshold mismatch of one pfet_01v8, in mV um."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous/models_global.spice")
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__pfet_01v8\s*=\s*(\S+)", path.read_text())
    assert found, f"{path}: no pfet_01v8 threshold mismatch"
    return 1e3 * float(found[1])


def test_fit_recovers_the_kit_constant():
    print("fitting 200 pairs of pfet_01v8 at W = 2 um, L = 2 um")
    constants = matching.fit("sky130", kits.kit("sky130").pfet, 2.0, 2.0)
    expected = kit_constant() * math.sqrt(2)
    print(f"fitted A_VT {constants['a_vt_mv_um']:.3f} mV um against the kit's {expected:.3f} mV um for a pair")
    assert constants["a_vt_mv_um"] == pytest.approx(expected, rel=0.1)

    # The kit models threshold mismatch only, so the fitted beta term must stay far below it
    assert constants["a_beta_pct_um"] < 0.1 * constants["a_vt_mv_um"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_prediction_against_match_bench(kit_name):
    print(f"holding the predicted sigma of {kit_name} at tt and 85 C, from the fits, against 40 samples of the match bench")
    _, _, sigmas = matching.predict(kit_name, ROOT, corners=("tt",), temps=(85,), codes=(0, 63))
    errors = matching.bench_errors(kit_name, ROOT, temp=85)
    for index, code in ((0, 0), (1, 63)):
        predicted = sigmas[("tt", 85, code)]
        measured = statistics.stdev(pair[index] for pair in errors.values())
        print(f"code {code}: predicted {predicted:.3f} %, bench {measured:.3f} %")
        assert matching.agrees(predicted, measured)


def test_match_bench_sees_an_unequal_output(tmp_path):
    print("running the match bench on a mirror with one M2 unit more than M1, without mismatch")
    kit = kits.kit("sky130")
    netlist, units = with_extra_output_unit((ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text())
    body = matching.bench_body(ROOT / "benches" / "sky130" / "match.sp")
    deck = "\n".join(["* match bench", *kit.model_lines("tt"), f".option {matching.SPICE_OPTIONS}", ".temp 27",
                      netlist, *body, ".end"]) + "\n"
    ngspice.run(deck, tmp_path, ["match.dat"])
    found = dict(line.split(" = ") for line in figures.match(tmp_path))
    expected = 100 / units
    print(f"copy error {found['copy_error_pct']} % against {expected:.2f} %")
    assert float(found["copy_error_pct"]) == pytest.approx(expected, abs=0.3)
    assert float(found["signed_error_code0_pct"]) > 0


@pytest.mark.parametrize("sigma, kept", [(0.5, True), (0.5001, False)])
def test_reserve_at_the_rule(sigma, kept):
    print(f"checking the reserve of a 0.25 % nominal error with a sigma of {sigma} %")
    assert (matching.reserve_sigmas(0.25, sigma) >= matching.RESERVE_SIGMAS) is kept


def test_reserve_needs_a_sigma():
    print("checking a reserve with a sigma of zero")
    with pytest.raises(matching.MatchingError, match="no reserve"):
        matching.reserve_sigmas(0.25, 0.0)


def test_nominal_error_of_an_unequal_mirror(project):
    print("sweeping the nominal error of a mirror with one M2 unit more than M1, tt and 27 C, code 0")
    cell = project / "cells" / "sky130" / "cbt_mirror.spice"
    cell.parent.mkdir(parents=True)
    netlist, units = with_extra_output_unit((ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text())
    cell.write_text(netlist)
    found = matching.nominal_errors("sky130", project, corners=("tt",), temps=(27,), codes=(0,))
    print(f"largest nominal error {found[('tt', 27, 0)]:.3f} % against {100 / units:.2f} %")
    assert found[("tt", 27, 0)] == pytest.approx(100 / units, abs=0.5)


def test_unknown_kit_on_the_command_line(capsys):
    print("checking caybiastune matching nokit")
    from caybiastune import cli
    assert cli.main(["matching", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_fitted_gm_over_id_against_the_cell(kit_name):
    print(f"holding gm/ID of M1 from the {kit_name} fits against operating points of the cell at tt")
    kit, cell, unit, offset = matching.mirror_inputs(kit_name, ROOT)
    first = devices.read_mirror(cell, kit)["M1"]
    fits = handmodel.load_fits(ROOT / "fits" / f"{kit_name}.json")
    fitted = matching.fits_slopes(fits, first, unit, offset, corners=("tt",), codes=(0, 63))
    simulated = matching.mirror_slopes(kit_name, ROOT, codes=(0, 63))
    for (corner, temp, code), slope in fitted.items():
        print(f"{temp} C, code {code}: fits {slope:.2f} /V, cell {simulated[(temp, code)]:.2f} /V")
        assert slope == pytest.approx(simulated[(temp, code)], rel=0.05)


def fits_with(mismatch):
    """Device fits that hold only the given mismatch entries."""
    return handmodel.Fits({"kit": "sky130", "density_a": [1e-9, 1e-8], "vsb_v": [0, 0.1], "devices": [],
                           "mismatch": mismatch}, "fits.json")


@pytest.mark.parametrize("mismatch, message", [
    ([], "no mismatch fit of pfet"),
    ([{"model": "nfet", "a_vt_mv_um": 6, "a_beta_pct_um": 0.1, "pairs": 200}], "no mismatch fit of pfet"),
    ([{"model": "pfet", "a_vt_mv_um": "x", "a_beta_pct_um": 0.1, "pairs": 200}], "garbled"),
    ([{"model": "pfet", "a_beta_pct_um": 0.1, "pairs": 200}], "garbled")], ids=["none", "other model", "not a number", "missing"])
def test_missing_or_garbled_mismatch_fit_fails(mismatch, message):
    print(f"reading the pfet's mismatch constants from fits that give {mismatch}")
    with pytest.raises(matching.MatchingError, match=message):
        matching.fitted_mismatch(fits_with(mismatch), "pfet")


@pytest.mark.parametrize("damage, message", [
    (lambda text: None, "ngspice wrote no"),
    (lambda text: text.replace(text.splitlines()[1].split()[3], "x", 1), "not a row of numbers"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "operating points, where the fit writes four")],
    ids=["missing", "garbled", "short"])
def test_damaged_pair_run_names_kit_device_and_seed(tmp_path, monkeypatch, damage, message):
    print(f"fitting the pair mismatch from a damaged run: {message}")
    kit = kits.kit("sky130")

    # Write four operating points of made-up gate voltages, then damage them
    def run(deck, folder, outputs, kit=None):
        count = deck.count(" G") + deck.count("\nG")
        rows = [" v-sweep " + " ".join(f"v(n{index})" for index in range(count))]
        rows += [" 0 " + " ".join(f"{-0.5 - 1e-3 * index - 0.01 * point:.6f}" for index in range(count)) for point in range(4)]
        text = damage("\n".join(rows) + "\n")
        if text is None:
            raise ngspice.NgspiceError(f"ngspice wrote no {folder}/fit.dat")
        return {"fit.dat": text}
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(fit.FitError, match=rf"sky130 {kit.pfet} W=10 um L=20 um, seed 11: .*{message}"):
        fit.fit_mismatch(kit, (kit.pfet, 10.0, 20.0), pairs=4)
