"""DAC bench against a hand calculation"""

import re
from pathlib import Path

import pytest

from caybiastune import design, figures, kits, matching, ngspice

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.kit("sky130")


def dac_deck(corner, temp, extra=(), control=None):
    """The committed SKY130 dac bench with its cells, extra cards before the control block, and its own
    control block where one is given."""
    cells = [(ROOT / "cells" / "sky130" / f"{name}.spice").read_text() for name in ("cbt_dac", "cbt_mirror")]
    body = matching.bench_body(ROOT / "benches" / "sky130" / "dac.sp")
    start = body.index(".control")
    ending = body[start:] if control is None else [".control", *control, ".endc"]
    return "\n".join([f"* dac bench at {corner}, {temp} C", *KIT.model_lines(corner), f".option {matching.SPICE_OPTIONS}",
                      f".temp {temp}", *cells, *body[:start], *extra, *ending, ".end"]) + "\n"


def run_bench(folder, corner="tt", temp=27, extra=()):
    """The dac bench's figures and points from the committed SKY130 cells."""
    ngspice.run(dac_deck(corner, temp, extra), folder, ["dac.dat"], KIT)
    return dict(line.split(" = ") for line in figures.dac(folder) if " = " in line), figures.dac_points(folder / "dac.dat")


def test_code_32_against_hand_calculation(tmp_path):
    # Work out I_T = IREF / reference units * (N0 + code)
    dac = design.load("sky130", ROOT)["dac"]
    hand = dac["reference_current_na"] * 1e-9 / dac["reference_units"] * (dac["offset_units"] + 32)
    print(f"running the SKY130 dac bench at tt, 27 C; hand calculation at code 32: {1e9 * hand:.3f} nA")
    _, (unit, offset, currents) = run_bench(tmp_path)
    print(f"bench at code 32: {1e9 * currents[32]:.3f} nA")

    # Allow the few percent that the units' higher drain voltage adds over the reference diode
    assert unit == pytest.approx(hand / (dac["offset_units"] + 32), rel=1e-9)
    assert currents[32] == pytest.approx(hand, rel=0.05)


def test_planted_leak_reads_as_off_current(tmp_path):
    # Plant a bench resistor of 2 GOhm from OUT to ground, about 0.5 nA at the output's 1 V
    print("running the SKY130 dac bench at tt, 27 C, with and without 2 GOhm from OUT to ground")
    plain, _ = run_bench(tmp_path / "plain")
    leaky, _ = run_bench(tmp_path / "leak", extra=["Rleak out 0 2e9"])
    added = float(leaky["off_current_na"]) - float(plain["off_current_na"])
    print(f"off-state current {plain['off_current_na']} nA plain, {leaky['off_current_na']} nA with the leak")

    # Expect the leak at code 0 plus the offset units' share of its fall to code 63, near 0.5 nA
    assert 0.4 < added < 0.7


def test_off_switches_leak_less_than_the_estimate(tmp_path):
    # Probe the six output switches at code 0, ff and 85 C, where leakage is largest
    print("running the SKY130 dac bench at ff, 85 C and probing the output switches at code 0")
    figures_found, _ = run_bench(tmp_path / "bench", "ff", 85)
    probes = " ".join(f"@m.xdac.xso{bit}.msky130_fd_pr__nfet_01v8[id]" for bit in range(6))
    deck = dac_deck("ff", 85, control=["op", f"print {probes} > switches.txt"])
    ngspice.run(deck, tmp_path / "switches", ["switches.txt"], KIT)
    text = (tmp_path / "switches" / "switches.txt").read_text()
    currents = [abs(float(value)) for value in re.findall(r"=\s*(\S+)", text)]
    assert len(currents) == 6, text
    leak = sum(currents)
    print(f"six off switches carry {1e15 * leak:.3g} fA; the bench reads {figures_found['off_current_na']} nA")

    # The estimate from the DAC's line holds the switches' leakage and the units' drain voltage effect
    assert leak < 1e-9 * float(figures_found["off_current_na"])
