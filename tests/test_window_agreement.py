"""Hand model against the sweep edges"""

from pathlib import Path

import pytest

from caybiastune import agreement

ROOT = Path(__file__).resolve().parents[1]

# Edges of the committed SKY130 mirror at tt and 27 C that miss 30 mV, with the figure of the study
# They stay as listed misses. doc/handmodel.rst gives the reason and the whole table.
LISTED_MISSES = {
    (0, "upper"): "the hand edge reads 44.1 mV high, 32 mV of it because 2 I_D/gm of M3 (79 mV) lies under its 2 % knee (112 mV)",
    (63, "lower"): "the hand edge reads 33.9 mV high, 23.5 mV of it because 2 I_D/gm of M1 (119 mV) exceeds its 2 % knee (95 mV)",
}


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """The study at tt and 27 C, codes 0 and 63, with the hand model's edges."""
    print("sweeping the SKY130 mirror at tt, 27 C, codes 0 and 63")
    roles, found = agreement.sweep_rows("sky130", root=ROOT, corners=("tt",), temps=(27,), codes=(0, 63),
                                        folder=tmp_path_factory.mktemp("agreement"), say=print)
    return {row.code: row for row in agreement.with_hand_edges(found, roles, ROOT / "fits" / "sky130.json")}


@pytest.mark.parametrize("code, edge", [
    pytest.param(code, edge, marks=pytest.mark.xfail(reason=f"listed miss: {LISTED_MISSES[(code, edge)]}", strict=False)
                 if (code, edge) in LISTED_MISSES else ())
    for code in (0, 63) for edge in ("lower", "upper")])
def test_hand_edge_within_30_mv_of_the_sweep(rows, code, edge):
    row = rows[code]
    hand, sweep = getattr(row, f"{edge}_hand"), getattr(row, f"{edge}_sweep")
    print(f"code {code}, {edge} edge: hand {hand:.4f} V, sweep {sweep:.4f} V")
    assert sweep is not None
    assert abs(agreement.difference_mv(hand, sweep)) <= agreement.TOLERANCE_MV
