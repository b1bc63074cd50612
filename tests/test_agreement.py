"""Hand-model agreement study"""

import argparse
import math
import sys
import types
from pathlib import Path

import pytest

import caybiastune
from caybiastune import agreement, devices, kits, ngspice

ROOT = Path(__file__).resolve().parents[1]

def made_up_sweep(lower_knee=0.7, upper_knee=1.6):
    """A mirror sweep whose VSD1 rises from lower_knee and whose VSD3 falls to zero at upper_knee, in 2 mV steps."""
    vb = tuple(index * 0.002 for index in range(1151))
    vsd1 = tuple(max(0.0, v - lower_knee) for v in vb)
    return agreement.Sweep(vb=vb, vg=tuple(0.8 + 0.1 * value for value in vsd1), vsd1=vsd1,
                           vsd3=tuple(max(0.0, upper_knee - v) for v in vb), vsg3=tuple(0.9 for _ in vb),
                           vdsat1=tuple(0.04 for _ in vb), vdsat3=tuple(0.05 for _ in vb))


def test_lone_saturation_without_a_knee_fails():
    print("checking a lone device whose current lies on its line from 0 V")
    vds = [index * 0.001 for index in range(901)]
    current = [1e-9 * (1 + 0.3 * v) for v in vds]
    with pytest.raises(agreement.AgreementError, match="made-up device: .*no saturation voltage"):
        agreement.lone_saturation(vds, current, 1.8, "made-up device")


def test_edges_of_a_made_up_sweep_are_not_swapped():
    print("finding the edges of a sweep with M1 saturating above 0.8 V and M3 below 1.5 V")
    sweep = made_up_sweep()
    assert agreement.edge_of(sweep, "M1", 0.1) == pytest.approx(0.8, abs=1e-9)
    assert agreement.edge_of(sweep, "M3", 0.1) == pytest.approx(1.5, abs=1e-9)


def test_edge_beyond_the_sweep_is_none():
    print("checking a sweep in which M1 never reaches its saturation voltage")
    sweep = made_up_sweep(lower_knee=2.5)
    assert agreement.edge_of(sweep, "M1", 0.1) is None


def test_settle_finds_the_fixed_point():
    print("settling edges whose saturation voltages move with VGS and VSB")
    # M1: vb - 0.7 = 0.1 + 0.5 * 0.1 (vb - 0.7), M3: 1.6 - vb = 0.1 + 0.2 (vb - 0.7)
    sweeps = {(27, 0): made_up_sweep()}
    seen = []

    def measure(biases):
        seen.append(len(biases))
        return [0.1 + 0.5 * (vgs - 0.8) if role == "M1" else 0.1 + 0.2 * vsb for _, role, vgs, vsb in biases]

    edges = agreement.settle(sweeps, measure)
    print(f"settled in {len(seen)} rounds")
    assert edges[((27, 0), "M1")] == pytest.approx(0.7 + 0.1 / 0.95, abs=1e-3)
    assert edges[((27, 0), "M3")] == pytest.approx(1.64 / 1.2, abs=1e-3)


def test_settle_keeps_an_unplaced_edge_as_none():
    print("checking an edge that the sweep never reaches")
    edges = agreement.settle({(27, 0): made_up_sweep(lower_knee=2.5)}, lambda biases: [0.1 for _ in biases])
    assert edges[((27, 0), "M1")] is None
    assert edges[((27, 0), "M3")] == pytest.approx(1.5, abs=1e-9)


def test_settle_refuses_an_edge_that_keeps_moving():
    print("checking saturation voltages that swing every round")
    rounds = []

    def measure(biases):
        rounds.append(len(biases))
        return [0.05 if len(rounds) % 2 else 0.15 for _ in biases]

    with pytest.raises(agreement.AgreementError, match="still moved"):
        agreement.settle({(27, 0): made_up_sweep()}, measure)
    assert len(rounds) == agreement.MOST_ROUNDS


def test_settle_refuses_a_short_measurement():
    print("checking a round that returns fewer saturation voltages than sweeps")
    with pytest.raises(agreement.AgreementError, match="saturation voltages for"):
        agreement.settle({(27, 0): made_up_sweep()}, lambda biases: [0.1])


def test_read_sweep_takes_voltages_from_the_rail():
    points = round((1.8 + agreement.VB_BEYOND_RAIL_V) / agreement.VB_STEP_V) + 1
    print(f"reading a sweep of {points} points, to {agreement.VB_BEYOND_RAIL_V} V beyond the far rail")
    rows = [f"{index * 0.002:.3f} 1.8 0.9 {1.8 - index * 0.002:.3f} 1.7 0.04 0.05" for index in range(points)]
    sweep = agreement.read_sweep("v-sweep v(vdd) v(iin) v(vb) v(xdut.x1) @m1 @m3\n" + "\n".join(rows), 1.8, "sweep.dat")
    assert sweep.vb[1] == pytest.approx(0.002)
    assert sweep.vg[0] == pytest.approx(0.9)
    assert sweep.vsd1[0] == pytest.approx(0.1)
    assert sweep.vsd3[0] == pytest.approx(0.8)
    assert sweep.vsg3[1] == pytest.approx(1.7 - 1.798)


@pytest.mark.parametrize("text, message", [("v-sweep v(vdd)\n0 1.8 0.9 1.8 1.7 0.04 x\n", "not a row of numbers"),
                                           ("v-sweep v(vdd)\n0 1.8 0.9 1.8 1.7 0.04\n", "expected 6 finite values"),
                                           ("v-sweep v(vdd)\n0 1.8 0.9 1.8 1.7 0.04 0.05\n", "points of the VB sweep"),
                                           ("", "points of the VB sweep")])
def test_read_sweep_refuses_garbled_output(text, message):
    print(f"checking a garbled VB sweep: {message}")
    with pytest.raises((agreement.AgreementError, ngspice.NgspiceError), match=message):
        agreement.read_sweep(text, 1.8, "sweep.dat")


@pytest.mark.parametrize("text, message", [("v-sweep i(vsd_m1)\n0 -1e-9\n0.001 x\n", "not a row of numbers"),
                                           ("v-sweep i(vsd_m1)\n0 -1e-9 2\n", "expected VDS and a current"),
                                           ("v-sweep i(vsd_m1)\n0 -1e-9\n", "points of the device sweep")])
def test_read_lone_refuses_garbled_output(text, message):
    print(f"checking a garbled device sweep: {message}")
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.read_lone(text, 1.8, "lone_0.dat")


def made_up_row(lower_hand, upper_hand, lower_sweep=0.8, upper_sweep=1.5, temp=27):
    return agreement.Row("tt", temp, 0, 2.5e-9, 0.76, lower_sweep, upper_sweep, 0.04, 0.045, lower_hand, upper_hand)


def test_misses_at_the_tolerance():
    print("checking differences of 30, 30.1 and -30.1 mV and an unplaced edge")
    rows = [made_up_row(0.83, 1.47), made_up_row(0.8301, 1.4699, temp=85), made_up_row(0.8, None, upper_sweep=None, temp=-40)]
    found = [(row.temp, edge, None if difference is None else round(difference, 1))
             for row, edge, _, _, difference in agreement.misses(rows)]
    assert found == [(85, "lower", 30.1), (85, "upper", -30.1), (-40, "upper", None)]


def test_table_writes_none_for_an_unplaced_edge():
    print("checking that an unplaced edge reads none and never zero")
    text = agreement.table([made_up_row(0.83, None, upper_sweep=None)])
    lines = text.splitlines()
    assert lines[1].split() == list(agreement.COLUMNS)
    assert lines[3].split() == ["tt", "27", "0", "0.8300", "0.8000", "30.0", "0.0400", "none", "none", "none", "0.0450"]
    assert lines[0] == lines[2] == lines[-1]


def hand_model_stub(monkeypatch, shift=0.0):
    """A stand-in hand model whose edges lie shift above made_up_row's sweep edges."""
    class HandModelError(ValueError):
        pass

    def load_fits(path):
        if not Path(path).is_file():
            raise HandModelError(f"{path}: no fits")
        return {"path": str(path)}

    def window(fits, corner, temp, current, roles, vg):
        return types.SimpleNamespace(lower=0.8 + shift, upper=1.5 + shift, mid=1.15 + shift)

    stub = types.SimpleNamespace(HandModelError=HandModelError, load_fits=load_fits, window=window)
    monkeypatch.setitem(sys.modules, "caybiastune.handmodel", stub)
    monkeypatch.setattr(caybiastune, "handmodel", stub, raising=False)


def study_arguments(tmp_path, **given):
    fits = tmp_path / "fits.json"
    fits.write_text("{}\n")
    values = {"kit": "sky130", "netlist": None, "fits": str(fits), "out": None, "sweep_only": False} | given
    return argparse.Namespace(**values)


def test_study_lists_misses_and_exits_zero(tmp_path, monkeypatch, capsys):
    print("running the study on made-up sweeps against a hand model 40 mV high")
    hand_model_stub(monkeypatch, shift=0.04)
    monkeypatch.setattr(agreement, "sweep_rows", lambda *arguments, **options: ({}, [made_up_row(None, None)]))
    out = tmp_path / "table.rst"
    assert agreement.study(study_arguments(tmp_path, out=str(out))) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "2 misses of 2 edges" in printed
    assert "lower edge: hand 0.8400 V, sweep 0.8000 V, difference 40.0 mV" in printed
    assert out.read_text() in printed


def test_study_fails_without_the_hand_model(tmp_path, monkeypatch):
    print("checking a study whose hand model can't be imported")
    monkeypatch.setitem(sys.modules, "caybiastune.handmodel", None)
    monkeypatch.delattr(caybiastune, "handmodel", raising=False)
    monkeypatch.setattr(agreement, "sweep_rows", lambda *arguments, **options: ({}, [made_up_row(None, None)]))
    assert agreement.study(study_arguments(tmp_path)) == 1


def test_study_fails_on_missing_fits(tmp_path, monkeypatch):
    print("checking a study whose fits file is missing")
    hand_model_stub(monkeypatch)
    monkeypatch.setattr(agreement, "sweep_rows", lambda *arguments, **options: ({}, [made_up_row(None, None)]))
    assert agreement.study(study_arguments(tmp_path, fits=str(tmp_path / "none.json"))) == 1


def test_study_fails_on_a_failed_run(tmp_path, monkeypatch):
    print("checking a study whose ngspice run fails")

    def failing(*arguments, **options):
        raise ngspice.NgspiceError("ngspice failed in tt/mirror (exit 1)")

    monkeypatch.setattr(agreement, "sweep_rows", failing)
    assert agreement.study(study_arguments(tmp_path, sweep_only=True)) == 1


@pytest.mark.parametrize("kit, netlist, message", [("nokit", None, "unknown kit"),
                                                   ("sky130", "no/such/cbt_mirror.spice", "no mirror netlist")])
def test_sweep_rows_refuse_a_wrong_kit_or_netlist(kit, netlist, message):
    print(f"checking {kit} with {netlist}")
    with pytest.raises((kits.KitError, agreement.AgreementError), match=message):
        agreement.sweep_rows(kit, netlist, root=ROOT)


def test_sweep_rows_refuse_a_garbled_netlist(tmp_path):
    print("checking a mirror netlist without M3")
    text = "\n".join(line for line in (ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text().splitlines()
                     if not line.startswith("XM3_"))
    (tmp_path / "cbt_mirror.spice").write_text(text)
    with pytest.raises(devices.NetlistError, match="M3"):
        agreement.sweep_rows("sky130", tmp_path / "cbt_mirror.spice", root=ROOT)


def test_sweep_rows_fail_without_ngspice(tmp_path, monkeypatch):
    print("checking a study without ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not on the PATH"):
        agreement.sweep_rows("sky130", root=ROOT, corners=("tt",), temps=(27,), codes=(0,))


def test_sky130_lone_device_knee(tmp_path):
    print("sweeping one M1 unit of the SKY130 mirror at tt and 27 C, VGS 0.76 V")
    kit = kits.kit("sky130")
    roles = devices.read_mirror(ROOT / "cells" / "sky130" / "cbt_mirror.spice", kit)
    deck = agreement.lone_deck(kit, "tt", roles, [(27, "M1", 0.76, 0.0)])
    text = ngspice.run(deck, tmp_path, ["lone_0.dat"], kit)["lone_0.dat"]
    knee = agreement.lone_saturation(*agreement.read_lone(text, kit.vdd, "lone_0.dat"), kit.vdd, "M1")
    print(f"saturation voltage {1e3 * knee:.1f} mV")
    assert 0.08 < knee < 0.11


@pytest.mark.parametrize("kit_name, netlist", [("sky130", None), ("sg13g2", None)])
def test_one_point_of_each_kit(kit_name, netlist, tmp_path):
    print(f"sweeping {kit_name} at tt, 27 C, code 0")
    roles, rows = agreement.sweep_rows(kit_name, netlist, root=ROOT, corners=("tt",), temps=(27,), codes=(0,),
                                       folder=tmp_path)
    row, = rows
    print(row)
    assert set(roles) == {"M1", "M3"}
    assert row.vg < row.lower_sweep < row.upper_sweep
    assert 0.02 < row.vdsat_m1 < row.lower_sweep - row.vg + 0.1
    assert 0.02 < row.vdsat_m3 < 0.2


def test_real_hand_model_without_fits_fails(tmp_path, monkeypatch):
    print("checking the committed hand model against a fits file that is not there")
    monkeypatch.setattr(agreement, "sweep_rows", lambda *arguments, **options: ({}, [made_up_row(None, None)]))
    assert agreement.study(study_arguments(tmp_path, fits=str(tmp_path / "none.json"))) == 1
    with pytest.raises(agreement.AgreementError, match="no fits"):
        agreement.with_hand_edges([made_up_row(None, None)], {}, tmp_path / "none.json")
