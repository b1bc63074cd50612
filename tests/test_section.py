"""Section bench and port study"""

from pathlib import Path

import pytest

from caybiastune import design, halves, kits, loop, ports, section

ROOT = Path(__file__).resolve().parents[1]


def sweeps(gain, chord=None):
    """The two sweeps' text with the differential output at gain times vid, and chord times vid at 200 mV."""
    chord = gain if chord is None else chord
    texts = []
    for sign in (1, -1):
        lines = []
        for vid in (0.0, section.STEP_V, 0.05, 0.1, 0.15, section.CHORD_V):
            factor = chord if vid == section.CHORD_V else gain
            lines.append(f"{sign * vid:.6e} {0.6 + factor * sign * vid / 2:.9e} {0.6 - factor * sign * vid / 2:.9e}")
        texts.append("\n".join(lines) + "\n")
    return texts


def read(gain, chord=None):
    rise, fall = sweeps(gain, chord)
    return section.gains(section.read_sweep(rise, "rise.dat"), section.read_sweep(fall, "fall.dat"), "case")


@pytest.mark.parametrize("gain", [0.9499, 0.9501])
def test_gain_just_either_side_of_the_row(gain):
    print(f"reading a section whose output follows {gain} of its input")
    small, chord = read(gain)
    assert small == pytest.approx(gain, abs=1e-7) and (small >= 0.95) == (gain >= 0.95)


def test_chord_read_apart_from_the_small_step():
    print("reading a section whose gain falls to 0.9 at 200 mV")
    small, chord = read(0.97, chord=0.9)
    assert small == pytest.approx(0.97, abs=1e-7) and chord == pytest.approx(0.9, abs=1e-7)


def test_sweep_without_the_small_step_fails():
    print("reading sweeps that lack vid = 10 mV")
    rise, fall = sweeps(0.97)
    rise = "\n".join(line for line in rise.splitlines() if not line.startswith("1.000000e-02"))
    with pytest.raises(loop.LoopError, match="lack vid = 0.01"):
        section.gains(section.read_sweep(rise, "rise.dat"), section.read_sweep(fall, "fall.dat"), "case")


@pytest.mark.parametrize("text, words", [("0.01 0.6\n", "expected vid"), ("0.01 0.6 x\n", "not a row"), ("0.01 nan 0.6\n", "expected vid")])
def test_garbled_sweep_fails(text, words):
    print(f"reading a garbled sweep, expecting {words!r}")
    with pytest.raises(loop.LoopError, match=words):
        section.read_sweep(text, "rise.dat")


def test_code_follows_the_process_corner():
    print("taking the trimmed code of each process corner")
    trim = design.load("sky130", ROOT)["trim"]
    assert [section.corner_code(trim, corner) for corner in ("tt", "ss", "ff")] == [trim["code"], trim["code_ss"], trim["code_ff"]]
    with pytest.raises(loop.LoopError, match="code_sf"):
        section.corner_code(trim, "sf")


def test_missing_environment_fails():
    print("running the section bench outside signoff")
    with pytest.raises(loop.LoopError, match="not set"):
        section.run("sky130", {})


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_section_gain_against_the_ports(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    code = design.load(kit.name, ROOT)["trim"]["code"]
    print(f"running the section of {kit.name} at tt, 27 C and code {code}, and the ports of one core")
    cells = halves.read_cells("\n".join((ROOT / "cells" / kit.name / f"{cell}.spice").read_text() for cell in ports.CELLS))
    header = loop.write_header(kit, "tt", 27, tmp_path, root=ROOT)
    found = dict(line.split(" = ") for line in section.measure(kit, cells, header, tmp_path / "section", code, 10.0))
    split = ports.measure(kit, cells, header, tmp_path / "ports", code, 10.0)
    print(f"section {found['dc_gain']}, gm / (gm + G) {split.section_gain:.5f} with gm {split.gm_ns:.4f} nS, "
          f"output G {split.output_ns:.5f} nS, input G {split.input_ns:.5f} nS")
    assert float(found["dc_gain"]) == pytest.approx(split.section_gain, abs=0.01)
