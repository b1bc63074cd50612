"""Device fits"""

import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from caybiastune import cli, fit, kits, matching, ngspice

ROOT = Path(__file__).resolve().parents[1]
SKY130 = kits.kit("sky130")
PFET = (SKY130.pfet, 10.0, 20.0)

# Thermal voltage at 27 C in V, and a slope factor
THERMAL = 0.025852
SLOPE = 1.5

# Coarser gate step of the synthetic runs, to keep them short
COARSE_STEP = 0.002

# 2 % knee of the synthetic knee sweeps in V
KNEE = 0.1

# Beta and threshold of the synthetic triode device
TRIODE_BETA = 1e-6
TRIODE_VT = 0.5


def square_law(gates, threshold, beta):
    """Drain currents of beta/2 (V - Vt)^2, zero below the threshold."""
    return [beta / 2 * (gate - threshold) ** 2 if gate > threshold else 0.0 for gate in gates]


def smooth_law(gate, threshold, beta=1e-4):
    """Drain current from weak to strong inversion, as in the EKV interpolation."""
    width = 2 * SLOPE * THERMAL
    return 2 * SLOPE * beta * THERMAL ** 2 * math.log1p(math.exp((gate - threshold) / width)) ** 2


def sweep_text(gates, vsbs, index):
    """A wrdata file of one synthetic gate sweep, with a threshold that rises with VSB."""
    lines = [f" v-sweep v(drive{index}) v(body) i(vmeter{index})"]
    for vsb in vsbs:
        for gate in gates:
            lines.append(f" {gate:.10e} {gate:.10e} {vsb:.10e} {smooth_law(gate, 0.6 + 0.3 * vsb):.10e}")
    return "\n".join(lines) + "\n"


def knee_text(drains, count):
    """A wrdata file of one synthetic knee sweep of count devices, each with its 2 % knee at KNEE."""
    lines = [" v-sweep " + " ".join(f"i(vmeter{index})" for index in range(1, count + 1))]
    for drain in drains:
        current = 1e-9 * (1 - math.exp(-drain * math.log(50) / KNEE))
        lines.append(f" {drain:.10e}" + f" {current:.10e}" * count)
    return "\n".join(lines) + "\n"


def triode_text(drains, gate):
    """A wrdata file of one synthetic triode sweep, beta (VGS - Vt - VDS/2) VDS of TRIODE_BETA and TRIODE_VT."""
    lines = [" v-sweep i(vmeter)"]
    lines += [f" {drain:.10e} {TRIODE_BETA * (gate - TRIODE_VT - drain / 2) * drain:.10e}" for drain in drains]
    return "\n".join(lines) + "\n"


def synthetic(kit, deck, name):
    """The text of one synthetic output file of a gate, knee or triode deck."""
    if name.startswith("knee_"):
        return knee_text(fit.drain_steps(kit), deck.count("\nVgate"))
    if name.startswith("triode_"):
        side = int(name.rsplit("_", 1)[1][:-4])
        return triode_text(fit.triode_drains(kit), kit.vcm + side * fit.TRIODE_GATE_STEP)
    return sweep_text(fit.gate_steps(kit, COARSE_STEP), fit.source_bulk_steps(kit), int(name[-5]))


def fake_mismatch(kit_name, model, w, l, pairs=200, seed=11):
    """A stand-in for matching.fit with fixed constants."""
    return {"a_vt_mv_um": 8.0 if "pfet" in model else 6.0, "a_beta_pct_um": 0.25, "pairs": pairs}


def fake_run(damage=None):
    """A stand-in for ngspice.run that writes synthetic sweeps, damaged by damage(corner, name, text) where it says."""
    def run(deck, folder, outputs, kit=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        corner = re.search(r" at (\w+)$", deck.splitlines()[0])[1]
        texts = {}
        for name in outputs:
            text = synthetic(kit, deck, name)
            text = damage(corner, name, text) if damage else text
            if text is None:
                raise ngspice.NgspiceError(f"ngspice wrote no {folder / name}")
            (folder / name).write_text(text)
            texts[name] = text
        return texts
    return run


def test_square_law_gives_vt_and_beta_exactly():
    print("fitting beta/2 (V - Vt)^2 with Vt = 0.5 V and beta = 100 uA/V2 at 1 uA")
    gates = fit.gate_steps(SKY130)
    currents = square_law(gates, 0.5, 1e-4)
    vgs, vt, beta, residual = fit.tangent(gates, currents, 1e-6, fit.rising_start(currents))
    assert vt == pytest.approx(0.5, abs=1e-9)
    assert beta == pytest.approx(1e-4, rel=1e-9)
    assert vgs == pytest.approx(0.5 + math.sqrt(2e-2), abs=1e-9)
    assert residual < 1e-9


def test_tangent_tables_of_a_square_law():
    print("taking VGS and 2 I_D / gm of a square law of 0.5 squares at 2 uA per square")
    gates = fit.gate_steps(SKY130)
    tables = fit.tangent_sweep(gates, [square_law(gates, 0.5, 1e-4)], [0.0], [2e-6], 0.5, "square law")
    assert tables["vgs_v"] == [[pytest.approx(0.5 + math.sqrt(2e-2), abs=1e-5)]]
    assert tables["two_id_over_gm_v"] == [[pytest.approx(math.sqrt(2e-2), abs=1e-5)]]


def test_gate_at_interpolates_in_log_current():
    print("reading the VGS of 10 nA between 1 nA at 0.5 V and 100 nA at 0.6 V")
    assert fit.gate_at([0.4, 0.5, 0.6, 0.7], [1e-10, 1e-9, 1e-7, 1e-6], 1e-8) == pytest.approx(0.55)
    with pytest.raises(fit.FitError, match="outside the steadily rising sweep"):
        fit.gate_at([0.4, 0.5], [1e-10, 1e-9], 2e-9)


def test_knee_tables_take_vt_and_beta_from_the_knee():
    print("fitting a square-law VDS sweep with Vov = 0.2 V at VGS 0.7 V and 2 uA per square")
    drains = fit.drain_steps(SKY130)
    overdrive = 0.2
    current = [1e-4 / 2 * (2 * overdrive * min(v, overdrive) - min(v, overdrive) ** 2) for v in drains]
    tables = fit.knee_tables(drains, [[current]], [[0.7]], [0.0], [2e-6], 1.8, "square law")

    # Check the knee at (1 - sqrt(0.02)) Vov, Vt = VGS - knee and beta = 2 I_D / knee^2 per square
    saturation = (1 - math.sqrt(0.02)) * overdrive
    assert tables["vdssat_v"] == [[pytest.approx(saturation, abs=1e-4)]]
    assert tables["vt_v"] == [[pytest.approx(0.7 - saturation, abs=1e-4)]]
    assert tables["beta_a_per_v2"] == [[pytest.approx(4e-6 / saturation ** 2, rel=1e-3)]]


def test_knee_tables_refuse_a_sweep_that_never_saturates():
    print("fitting a square-law VDS sweep with Vov = 1.2 V, still in triode at VDD/2")
    drains = fit.drain_steps(SKY130)
    current = [1e-4 / 2 * (2 * 1.2 * v - v ** 2) for v in drains]
    with pytest.raises(fit.FitError, match=r"sky130 tt, 27 C, pfet, VSB 0 V, 2e-06 A per square: .*not saturated"):
        fit.knee_tables(drains, [[current]], [[1.5]], [0.0], [2e-6], 1.8, "sky130 tt, 27 C, pfet")


def test_triode_tables_against_the_triode_law():
    print(f"fitting beta (VGS - Vt - VDS/2) VDS with beta = {TRIODE_BETA:g} A/V2 and Vt = {TRIODE_VT} V at VGS = 0.9 V")
    drains = fit.triode_drains(SKY130)
    currents = {side: [TRIODE_BETA * (0.9 + side * fit.TRIODE_GATE_STEP - TRIODE_VT - v / 2) * v for v in drains]
                for side in (-1, 0, 1)}
    grid = [0.0045, 0.032, 0.09]
    tables = fit.triode_tables(drains, currents, grid, 0.9, 0.005, "triode")

    # Check the per-square figures against the law at each VDS
    assert tables["beta_a_per_v2"] == [pytest.approx(TRIODE_BETA / 0.005, rel=1e-5)] * 3
    assert tables["vt_v"] == [pytest.approx(TRIODE_VT, abs=1e-5)] * 3
    assert tables["id_a_per_square"] == [pytest.approx(TRIODE_BETA * (0.4 - v / 2) * v / 0.005, rel=1e-5) for v in grid]


def test_triode_tables_refuse_a_saturated_device():
    print("fitting a triode sweep whose current stops rising with VDS")
    drains = fit.triode_drains(SKY130)
    currents = {side: [1e-9 * min(v, 0.05) for v in drains] for side in (-1, 0, 1)}
    with pytest.raises(fit.FitError, match="triode: the drain current does not rise"):
        fit.triode_tables(drains, currents, [0.01], 0.9, 0.005, "triode")


def test_exponential_gives_two_n_ut():
    print(f"fitting I0 exp(V / (n UT)) with n = {SLOPE} at 27 C")
    gates = fit.gate_steps(SKY130)
    currents = [1e-15 * math.exp(gate / (SLOPE * THERMAL)) for gate in gates]
    for target in (1e-10, 1e-8):
        vgs, vt, beta, residual = fit.tangent(gates, currents, target, fit.rising_start(currents))
        print(f"at {target:g} A: 2 I_D / gm = {1e3 * (vgs - vt):.2f} mV against 2 n UT = {2e3 * SLOPE * THERMAL:.2f} mV")

        # Allow 1 %, since the window's centre can sit half a step and the band's asymmetry away from the target
        assert vgs - vt == pytest.approx(2 * SLOPE * THERMAL, rel=1e-2)
        assert vgs == pytest.approx(SLOPE * THERMAL * math.log(target / 1e-15), abs=2e-4)


def rippled(amplitude):
    """A square law sampled every 100 mV up to 1 V, its sqrt(I_D) rippled up and down by a share amplitude.

    The steps are coarse so that the ripple keeps the current rising and the window on the same five points.
    """
    gates = [0.1 * step for step in range(11)]
    currents = square_law(gates, 0.5, 1e-4)
    return gates, [current * (1 + amplitude * (-1) ** step) ** 2 for step, current in enumerate(currents)]


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_residual_at_the_bound(share, passes):
    # Scale the ripple to the bound, since the misfit of a fixed window is linear in it
    gates, currents = rippled(0.01)
    unit = fit.tangent(gates, currents, 1.2e-6, fit.rising_start(currents))[3] / 0.01
    gates, currents = rippled(share * fit.RESIDUAL_BOUND / unit)
    print(f"fitting a rippled square law whose residual is {share} of the bound {fit.RESIDUAL_BOUND}")
    assert fit.tangent(gates, currents, 1.2e-6, fit.rising_start(currents))[3] == pytest.approx(
        share * fit.RESIDUAL_BOUND, rel=1e-9)

    # Fit it against the bound
    if passes:
        fit.tangent_sweep(gates, [currents], [0.0], [1.2e-6], 1.0, "rippled")
    else:
        with pytest.raises(fit.FitError, match=r"rippled, VSB 0 V, 1.2e-06 A per square: residual .* over the bound"):
            fit.tangent_sweep(gates, [currents], [0.0], [1.2e-6], 1.0, "rippled")


@pytest.mark.parametrize("density", [1e-3, 1e-15])
def test_density_outside_the_sweep_fails(density):
    print(f"fitting {density:g} A per square on a sweep that reaches neither")
    gates = fit.gate_steps(SKY130)
    currents = [smooth_law(gate, 0.3) for gate in gates]
    with pytest.raises(fit.FitError, match="outside the steadily rising sweep"):
        fit.tangent_sweep(gates, [currents], [0.0], [density], 1.0, "sky130 tt, 27 C, pfet")


@pytest.mark.parametrize("currents, expected", [([2, 4, 7, 10, 12, 13, 14, 30], [7, 10, 12, 13, 14]),
                                                ([100 / 30, 100 / 14, 100 / 13, 100 / 12, 10, 100 / 7, 25, 50],
                                                 [100 / 14, 100 / 13, 100 / 12, 10, 100 / 7])])
def test_short_window_grows_toward_the_nearer_point(currents, expected):
    print(f"growing a window of one point at 10 in {[round(value, 2) for value in currents]}")
    first, end = fit.window(currents, 10)
    assert currents[first:end] == expected


def test_rising_start_skips_a_floor():
    print("finding where a sweep starts to rise after a flat floor")
    assert fit.rising_start([0.0, 1e-15, 1e-15, 2e-15, 3e-15]) == 2


def document_with(residuals):
    """A fits document of two devices with one residual each."""
    devices = [{"model": "pfet", "w": w, "l": 1.0, "fits": {"tt": {"27": {"residual": [[value]]}}}}
               for w, value in zip((1.0, 2.0), residuals)]
    return {"kit": "sky130", "vsb_v": [0.0], "density_a": [1e-9], "devices": devices}


@pytest.mark.parametrize("residuals, width", [((1e-4, 3e-4), "W=2 um"), ((3e-4, 1e-4), "W=1 um")])
def test_largest_residual_in_both_orders(residuals, width):
    print(f"finding the largest of the residuals {residuals}")
    value, where = fit.largest_residual(document_with(residuals))
    assert value == 3e-4
    assert width in where


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(text.splitlines()[5], " 0.008 0.008 0 x", 1), "not a row of numbers"),
    (lambda text: "\n".join(text.splitlines()[:-3]) + "\n", "points, where the sweep has"),
    (lambda text: text.replace(" -2.9600000000e-01 -2.9600000000e-01", " -2.9550000000e-01 -2.9550000000e-01", 1),
     "point 3 is at VGS -0.2955 V"),
    (lambda text: None, "ngspice wrote no")], ids=["garbled", "short", "off the grid", "missing"])
def test_damaged_sweep_names_kit_corner_temperature_and_device(tmp_path, monkeypatch, damage, message):
    print(f"reading a damaged sweep of the pfet at 27 C: {message}")
    name = fit.output_name(27, 2)
    monkeypatch.setattr(ngspice, "run", fake_run(lambda corner, output, text: damage(text) if output == name else text))
    with pytest.raises(fit.FitError) as error:
        fit.run_corner(SKY130, "tt", [(SKY130.nfet, 1.0, 4.0), PFET], tmp_path, temps=(-40, 27), step=COARSE_STEP)
    print(f"error: {error.value}")
    assert f"sky130 tt, 27 C, {SKY130.pfet} W=10 um L=20 um" in str(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(text.splitlines()[7], " 0.006 x", 1), "not a row of numbers"),
    (lambda text: "\n".join(text.splitlines()[:-2]) + "\n", "points, where the sweep has"),
    (lambda text: None, "ngspice wrote no")], ids=["garbled", "short", "missing"])
def test_damaged_knee_sweep_names_kit_corner_temperature_and_device(tmp_path, monkeypatch, damage, message):
    print(f"reading a damaged knee sweep of the pfet at 85 C: {message}")
    name = fit.knee_name(85, 3)

    # Damage the one knee file of the pfet's run
    def run(deck, folder, outputs, kit=None):
        pfet = "W=10 L=20" in deck.splitlines()[0]
        return fake_run(lambda corner, output, text: damage(text) if pfet and output == name else text)(deck, folder, outputs, kit)
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(fit.FitError) as error:
        fit.fit_corner(SKY130, "tt", [(SKY130.nfet, 1.0, 4.0), PFET], tmp_path, temps=(27, 85), step=COARSE_STEP)
    print(f"error: {error.value}")
    assert f"sky130 tt, 85 C, {SKY130.pfet} W=10 um L=20 um" in str(error.value)
    assert message in str(error.value)


def test_knee_sweep_that_never_saturates_names_the_device(tmp_path, monkeypatch):
    print("fitting knee sweeps whose current rises in triode up to VDD/2")
    def linear(corner, output, text):
        lines = text.splitlines()
        rows = [line.split() for line in lines[1:]]
        return "\n".join([lines[0]] + [" ".join([row[0]] + [f"{float(row[0]) * (2.4 - float(row[0])):.6e}"] * (len(row) - 1))
                                        for row in rows]) + "\n" if output.startswith("knee_") else text
    monkeypatch.setattr(ngspice, "run", fake_run(linear))
    with pytest.raises(fit.FitError, match=rf"sky130 tt, 27 C, {SKY130.pfet} W=10 um L=20 um, VSB 0 V, .*not saturated"):
        fit.fit_corner(SKY130, "tt", [PFET], tmp_path, temps=(27,), step=COARSE_STEP)


def test_old_file_kept_when_a_corner_fails(project, monkeypatch):
    print("fitting sky130 with a garbled sweep at ss, over an old fits file")
    netlist = Path("cells/sky130/cbt_mirror.spice")
    (project / netlist).parent.mkdir(parents=True)
    (project / netlist).write_text((ROOT / netlist).read_text())
    old = project / "fits" / "sky130.json"
    old.parent.mkdir()
    old.write_text("old fits\n")

    # Garble one sweep of one corner
    def damage(corner, name, text):
        return text.replace(text.splitlines()[1], " 0 0 0 garbled", 1) if corner == "ss" else text
    monkeypatch.setattr(ngspice, "run", fake_run(damage))
    monkeypatch.setattr(matching, "fit", fake_mismatch)
    with pytest.raises(fit.FitError, match=r"sky130 ss, -40 C, sky130_fd_pr__nfet_01v8 W=1 um L=4 um"):
        fit.fit_kit("sky130", root=project, commit="test", temps=(-40,), step=COARSE_STEP)
    assert old.read_text() == "old fits\n"
    assert [path.name for path in old.parent.iterdir()] == ["sky130.json"]


def test_fits_file_layout(project, monkeypatch):
    print("fitting sky130 from synthetic sweeps and checking the file's layout")
    netlist = Path("cells/sky130/cbt_mirror.spice")
    (project / netlist).parent.mkdir(parents=True)
    (project / netlist).write_text((ROOT / netlist).read_text())
    monkeypatch.setattr(ngspice, "run", fake_run())
    monkeypatch.setattr(matching, "fit", fake_mismatch)
    out, _ = fit.fit_kit("sky130", root=project, command="caybiastune fit sky130", commit="abc1234", temps=(27, 85),
                         step=COARSE_STEP)
    document = json.loads(out.read_text())
    assert [document[key] for key in ("kit", "command", "commit", "netlist")] == [
        "sky130", "caybiastune fit sky130", "abc1234", "cells/sky130/cbt_mirror.spice"]
    assert document["density_a"] == SKY130.fit_densities()
    assert document["vsb_v"][:3] == [0.0, 0.05, 0.1] and document["vsb_v"][-1] == 1.05
    assert [(device["model"], device["w"], device["l"]) for device in document["devices"]] == [
        (SKY130.nfet, 1.0, 4.0), (SKY130.pfet, 8.0, 2.0), PFET]

    # Check the shape of every table
    for device in document["devices"]:
        assert list(device["fits"]) == ["tt", "ss", "ff"]
        for temps in device["fits"].values():
            assert list(temps) == ["27", "85"]
            for tables in temps.values():
                assert sorted(tables) == sorted(fit.TABLES)
                assert all(len(table) == 22 and all(len(row) == 31 for row in table) for table in tables.values())

    # Check the synthetic threshold, which rises by 0.3 V a volt of VSB, and the synthetic knee
    tables = document["devices"][2]["fits"]["tt"]["27"]
    assert tables["vt_v"][20][-1] - tables["vt_v"][0][-1] == pytest.approx(0.3, abs=0.01)
    assert tables["vdssat_v"][0][0] == pytest.approx(KNEE, abs=1e-4)
    assert tables["vt_v"][0][0] == pytest.approx(tables["vgs_v"][0][0] - KNEE, abs=1e-5)

    # Check the mismatch constants of each model, taken at its largest geometry
    assert [(entry["model"], entry["w"], entry["l"], entry["a_vt_mv_um"], entry["seed"]) for entry in document["mismatch"]] == [
        (SKY130.nfet, 1.0, 4.0, 6.0, matching.FIT_SEED), (SKY130.pfet, 10.0, 20.0, 8.0, matching.FIT_SEED)]

    # Check the triode fit of the pair against the synthetic law
    triode, = document["triode"]
    assert [triode[key] for key in ("model", "w", "l", "segments", "vgs_v")] == [SKY130.nfet, 0.5, 20.0, 5, 0.9]
    assert triode["vds_v"] == SKY130.triode_vds()
    tables = triode["fits"]["ff"]["85"]
    assert sorted(tables) == sorted(fit.TRIODE_TABLES)
    assert tables["beta_a_per_v2"][0] == pytest.approx(TRIODE_BETA / 0.005, rel=1e-5)
    assert tables["vt_v"][-1] == pytest.approx(TRIODE_VT, abs=1e-5)


def test_ngspice_sweeps_of_both_kits(tmp_path):
    print("fitting the SKY130 pfet W=10 L=20 at tt and 27 C")
    found, _ = fit.fit_corner(SKY130, "tt", [PFET], tmp_path / "sky130", temps=(27,))
    tables = found[PFET][27]
    column = fit.bisect.bisect_left(SKY130.fit_densities(), 1e-9)
    swing, saturation = tables["two_id_over_gm_v"][0][column], tables["vdssat_v"][0][column]
    body = tables["vt_v"][16][column] - tables["vt_v"][0][column]
    print(f"at 1 nA per square: 2 I_D / gm = {1e3 * swing:.1f} mV, knee {1e3 * saturation:.1f} mV, "
          f"Vt rises {1e3 * body:.1f} mV at VSB 0.8 V")
    assert 0.09 < swing < 0.105
    assert 0.09 < saturation < 0.105
    assert 0.15 < body < 0.22

    # Fit both SG13G2 mirror devices, which need the kit's OSDI models, and a thin-oxide one from its own library
    kit = kits.kit("sg13g2")
    devices = [(kit.nfet, 1.0, 4.0), (kit.pfet, 2.0, 20.0), (kit.switch_nfet, 1.0, 0.5)]
    print("fitting the SG13G2 hv nmos, hv pmos and lv nmos at tt and 27 C")
    found, _ = fit.fit_corner(kit, "tt", devices, tmp_path / "sg13g2", temps=(27,))
    column = fit.bisect.bisect_left(kit.fit_densities(), 1e-8)
    for device in devices:
        tables = found[device][27]
        print(f"{device[0]} at 10 nA per square: VGS {tables['vgs_v'][0][column]:.3f} V, "
              f"knee {1e3 * tables['vdssat_v'][0][column]:.1f} mV, Vt {tables['vt_v'][0][column]:.3f} V")
        assert 0.0 < tables["vgs_v"][0][column] < 0.7
        assert 0.05 < tables["vdssat_v"][0][column] < 0.2
        assert tables["vt_v"][-1][column] > tables["vt_v"][0][column]


def test_triode_fit_of_the_sky130_pair(tmp_path):
    device = SKY130.triode_devices[0]
    print(f"fitting the SKY130 pair {device} in triode at tt and 27 C, VDS1 = 32 mV")
    tables = fit.triode_corner(SKY130, "tt", device, tmp_path, temps=(27,))[27]
    column = min(range(len(SKY130.triode_vds())), key=lambda index: abs(SKY130.triode_vds()[index] - 0.032))
    beta = tables["beta_a_per_v2"][column] * device[1] / (device[2] * device[3])
    print(f"at VDS {SKY130.triode_vds()[column]:g} V: beta {1e6 * beta:.3f} uA/V2, Vt {tables['vt_v'][column]:.3f} V")

    # Hold beta against the architecture's 1.107 uA/V2 of the triode slope at 32 mV
    assert beta == pytest.approx(1.107e-6, rel=0.03)
    assert 0.45 < tables["vt_v"][column] < 0.6
    assert max(tables["id_a_per_square"]) > 10e-6


def test_failed_run_names_where_it_stopped(tmp_path):
    print("running a sweep of a device that the kit does not have")
    with pytest.raises(fit.FitError, match=r"sky130 tt, 27 C, nosuchfet W=1 um L=1 um: ngspice failed"):
        fit.run_corner(SKY130, "tt", [("nosuchfet", 1.0, 1.0)], tmp_path, temps=(27,))


def test_missing_netlist_fails(tmp_path):
    print("fitting from a netlist that is not there")
    with pytest.raises(fit.FitError, match="can't be read"):
        fit.fit_kit("sky130", "cells/sky130/none.spice", root=tmp_path, commit="test")


def test_commit_marks_changes_outside_the_fits(tmp_path):
    print("reading the commit of a clean tree, one with new fits, and one with a changed source")
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "source.py").write_text("one\n")
    git("add", "source.py")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "source")
    clean = fit.source_commit(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{7,}", clean)
    (tmp_path / "fits").mkdir()
    (tmp_path / "fits" / "sky130.json").write_text("{}\n")
    assert fit.source_commit(tmp_path) == clean
    (tmp_path / "source.py").write_text("two\n")
    assert fit.source_commit(tmp_path) == clean + "-dirty"


def test_commit_outside_a_repository_fails(tmp_path):
    print("reading the commit of a folder that is no repository")
    with pytest.raises(fit.FitError, match="can't tell the commit"):
        fit.source_commit(tmp_path)


def test_unknown_kit_on_the_command_line(capsys):
    print("checking caybiastune fit nokit")
    assert cli.main(["fit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("geometries, expected", [
    ([("p", 10.0, 20.0), ("p", 8.0, 2.0), ("n", 1.0, 4.0)], [("n", 1.0, 4.0), ("p", 10.0, 20.0)]),
    ([("p", 8.0, 2.0), ("p", 10.0, 20.0), ("p", 20.0, 10.0)], [("p", 20.0, 10.0)])], ids=["largest area", "tie"])
def test_mismatch_device_is_the_largest_of_each_model(geometries, expected):
    print(f"picking the mismatch device of each model from {geometries}")
    assert fit.mismatch_devices(geometries) == expected
    assert fit.mismatch_devices(list(reversed(geometries))) == expected


def test_failed_mismatch_run_names_kit_device_and_seed(monkeypatch):
    print("fitting the mismatch of a pair whose run fails")
    def failed(*arguments, **options):
        raise ngspice.NgspiceError("ngspice failed: timestep too small")
    monkeypatch.setattr(matching, "fit", failed)
    with pytest.raises(fit.FitError, match=rf"sky130 {SKY130.pfet} W=10 um L=20 um, seed 11: ngspice failed"):
        fit.fit_mismatch(SKY130, PFET)
