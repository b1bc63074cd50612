"""Hand model against the sweep edges"""

from pathlib import Path

import pytest

from caybiastune import agreement

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """The study at tt and 27 C, codes 0 and 63, with the hand model's edges."""
    print("sweeping the SKY130 mirror at tt, 27 C, codes 0 and 63")
    roles, found = agreement.sweep_rows("sky130", root=ROOT, corners=("tt",), temps=(27,), codes=(0, 63),
                                        folder=tmp_path_factory.mktemp("agreement"), say=print)
    return {row.code: row for row in agreement.with_hand_edges(found, roles, ROOT / "fits" / "sky130.json")}


@pytest.mark.parametrize("code, edge", [(code, edge) for code in (0, 63) for edge in ("lower", "upper")])
def test_hand_edge_within_30_mv_of_the_sweep(rows, code, edge):
    row = rows[code]
    hand, sweep = getattr(row, f"{edge}_hand"), getattr(row, f"{edge}_sweep")
    print(f"code {code}, {edge} edge: hand {hand:.4f} V, sweep {sweep:.4f} V")
    assert sweep is not None
    assert abs(agreement.difference_mv(hand, sweep)) <= agreement.TOLERANCE_MV
