"""THD and drift benches against the gm bench"""

import math
from pathlib import Path

import pytest

from caybiastune import design, drift, figures, halves, kits, loop, matching, ngspice, ports, thd

ROOT = Path(__file__).resolve().parents[1]

# Measured fc against gm / (2 pi A0 (C + Cp)), where Cp is the outputs' own capacitance found from a second run with
# C doubled
CORNER_AGREEMENT = 0.015

# Drift bench's gm against the gm bench's at the same temperature, code and corner
GM_AGREEMENT = 0.002


def cells_text(kit):
    return "\n".join((ROOT / "cells" / kit.name / f"{cell}.spice").read_text() for cell in ports.CELLS)


def gm_bench(kit, temp, codes, folder):
    """{code: gm in S} from the committed gm bench deck at tt and temp, with its codes replaced by codes."""
    header = loop.write_header(kit, "tt", temp, folder, root=ROOT)
    body = [line.replace("foreach code 0 63", "foreach code " + " ".join(map(str, codes)))
            for line in matching.bench_body(ROOT / "benches" / kit.name / "gm.sp")]
    assert any(line.strip() == "foreach code " + " ".join(map(str, codes)) for line in body)
    deck = "\n".join([f"* gm bench at tt, {temp:g} C", f".include {header}", cells_text(kit), *body, ".end"]) + "\n"
    ngspice.run(deck, folder / "run", ["gm.dat"], kit, init=kit.signoff_spiceinit)
    found = {}
    for block in figures.read_blocks(folder / "run" / "gm.dat", figures.GM_COLUMNS):
        code = int(block[0][5])
        found[code] = figures.slope(folder / "run" / "gm.dat", code, block, figures.GM_STEPS)[0]
    assert sorted(found) == sorted(codes)
    return found


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_corner_against_the_gm_bench(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    sizes = design.load(kit.name, ROOT)
    code = sizes["trim"]["code"]
    print(f"running the thd bench's corner and the gm bench of {kit.name} at tt, 27 C and code {code}")
    header = loop.write_header(kit, "tt", 27, tmp_path, root=ROOT)
    cells = halves.read_cells(cells_text(kit))
    capacitance = loop.CAPACITANCE_PF * 1e-12
    found = {}
    for scale in (1, 2):
        _, _, found[scale], _ = thd.section_corner(kit, cells, header, tmp_path / f"thd_{scale}", code,
                                                   sizes["dac"]["reference_current_na"], capacitance_pf=scale * loop.CAPACITANCE_PF)
    (low, corner_hz), (_, doubled_hz) = found[1], found[2]
    gm = gm_bench(kit, 27, [code], tmp_path / "gm")[code]

    # Find the outputs' own capacitance from the two corners
    own = capacitance * (2 * doubled_hz - corner_hz) / (corner_hz - doubled_hz)
    bare = gm / (2 * math.pi * capacitance * low)
    predicted = gm / (2 * math.pi * (capacitance + own) * low)
    print(f"fc {corner_hz:.4f} Hz, {doubled_hz:.4f} Hz with C doubled, gain {low:.5f}, gm {1e9 * gm:.4f} nS, "
          f"outputs' own {1e12 * own:.3f} pF, gm / (2 pi C A0) {bare:.4f} Hz, with it {predicted:.4f} Hz")
    assert 0 < own < 0.15 * capacitance
    assert corner_hz == pytest.approx(predicted, rel=CORNER_AGREEMENT)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_drift_against_the_gm_bench(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    sizes = design.load(kit.name, ROOT)
    print(f"running the drift bench of {kit.name} at tt, code 63, and the gm bench at -40 and 85 C")
    header = loop.write_header(kit, "tt", 27, tmp_path, root=ROOT)
    found = drift.measure(kit, halves.read_cells(cells_text(kit)), header, tmp_path / "drift", 63,
                          sizes["dac"]["reference_current_na"])
    for temp in (-40.0, 85.0):
        reference = gm_bench(kit, temp, [63], tmp_path / f"gm_{temp:g}")[63]
        print(f"{temp:g} C: drift bench {1e9 * found[temp]:.5f} nS, gm bench {1e9 * reference:.5f} nS, "
              f"27 C {1e9 * found[27.0]:.5f} nS")
        assert found[temp] == pytest.approx(reference, rel=GM_AGREEMENT)
        assert abs(found[temp] / found[27.0] - 1) > 10 * GM_AGREEMENT
