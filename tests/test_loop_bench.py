"""Loop bench on the committed cores"""

from pathlib import Path

import pytest

from caybiastune import design, figures, halves, kits, loop, matching, ngspice, ports

ROOT = Path(__file__).resolve().parents[1]

# Largest distance of a half's margin from the full circuit's at tt and 27 C
AGREEMENT_DEG = 3.0


def cells_text(kit):
    return "\n".join((ROOT / "cells" / kit.name / f"{cell}.spice").read_text() for cell in ports.CELLS)


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def margins(request, tmp_path_factory):
    """Every loop's margin in the halves and in the full circuit at tt, 27 C and the trimmed code."""
    kit = kits.kit(request.param)
    folder = tmp_path_factory.mktemp(f"loop_{kit.name}")
    header = loop.write_header(kit, "tt", 27, folder, root=ROOT)
    sizes = design.load(kit.name, ROOT)
    code = sizes["trim"]["code"]
    print(f"running the loop bench's halves and the full circuit of {kit.name} at tt, 27 C, code {code}")
    found = loop.point_margins(kit, halves.read_cells(cells_text(kit)), header, folder, [code],
                               sizes["dac"]["reference_current_na"], modes=("cm", "dm", "full-cm", "full-dm"), log=print)
    return kit.name, found


def test_halves_agree_with_the_full_circuit(margins):
    kit, found = margins
    full = {(entry.loop, entry.load, entry.mode): entry for entry in found if entry.mode.startswith("full-")}
    halves_found = [entry for entry in found if not entry.mode.startswith("full-")]
    assert halves_found and len(full) == len(halves_found)
    worst = 0.0
    for entry in halves_found:
        other = full[(entry.loop, entry.load, f"full-{entry.mode}")]
        distance = abs(entry.margin_deg - other.margin_deg)
        worst = max(worst, distance)
        print(f"{kit} {entry.mode} {entry.load} {entry.loop}: half {entry.margin_deg:.2f} deg, full {other.margin_deg:.2f} deg")
        assert distance <= AGREEMENT_DEG, f"{entry.loop} at {entry.load} differs by {distance:.2f} deg"
    print(f"{kit}: largest distance {worst:.3f} deg over {len(halves_found)} loops")


def test_section_has_an_unstable_common_mode_plant(margins):
    kit, found = margins
    entry = next(entry for entry in found if entry.load == "section" and entry.loop == "cmfb" and entry.mode == "cm")
    print(f"{kit}: section's common-mode loop T(0) {entry.dc_gain_db:.1f} dB at {entry.dc_phase_deg:.1f} deg")
    assert entry.dc_phase_deg == pytest.approx(-180, abs=1) and entry.dc_gain_db > 0


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_trim_key_against_the_trim_bench(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    key = design.load(kit.name, ROOT)["trim"]["code"]
    print(f"running the committed trim bench of {kit.name} at tt and 27 C against [trim] code = {key}")

    # Run without the sign-off's HSPICE mode, ten times faster on SKY130, since the code is a nominal figure
    # that agrees between the two modes (DR-15)
    header = loop.write_header(kit, "tt", 27, tmp_path, root=ROOT)
    body = matching.bench_body(ROOT / "benches" / kit.name / "trim.sp")
    deck = "\n".join(["* trim bench at tt, 27 C", f".include {header}", cells_text(kit), *body, ".end"]) + "\n"
    ngspice.run(deck, tmp_path / "run", ["trim.dat"], kit)
    found = dict(line.split(" = ") for line in figures.trim(tmp_path / "run") if " = " in line)
    print(f"trim bench: code {found['trim_code']}, {found['trim_gm_ns']} nS")
    assert int(found["trim_code"]) == key


@pytest.mark.parametrize("kit_name, corner", [(kit, corner) for kit in ("sky130", "sg13g2") for corner in ("ss", "ff")])
def test_corner_keys_nearest_among_their_neighbours(kit_name, corner, tmp_path):
    kit = kits.kit(kit_name)
    sizes = design.load(kit.name, ROOT)
    key = sizes["trim"][f"code_{corner}"]
    print(f"holding [trim] code_{corner} = {key} of {kit.name} against gm at the codes beside it, {corner} and 27 C")

    # Check the neighbours only, since the whole trim bench takes minutes a corner; gm rises with the code
    header = loop.write_header(kit, corner, 27, tmp_path, root=ROOT)
    cells = halves.read_cells(cells_text(kit))
    found = {code: ports.measure(kit, cells, header, tmp_path / f"code{code}", code, sizes["dac"]["reference_current_na"]).gm_ns
             for code in (key - 1, key, key + 1)}
    print(", ".join(f"code {code}: {value:.4f} nS" for code, value in found.items()))
    assert found[key - 1] < found[key] < found[key + 1]
    assert min(found, key=lambda code: abs(found[code] - 2.0)) == key
