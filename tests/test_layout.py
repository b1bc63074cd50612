"""Layout placement"""

from pathlib import Path

import pytest

from caybiastune import design, kits, layout

ROOT = Path(__file__).resolve().parents[1]


def centroids(names):
    """Mean position of each device's units in a row."""
    places = {}
    for index, name in enumerate(names):
        places.setdefault(name, []).append(index)
    return {name: sum(indices) / len(indices) for name, indices in places.items()}


def test_rows_are_common_centroid():
    print("checking that every device's centroid is the centre of its row")
    mirror = design.load("sky130", ROOT)["mirror"]
    for names in layout.sequences(mirror):
        assert names[0] == names[-1] == "dummy"
        centre = (len(names) - 1) / 2
        for name, place in centroids(names).items():
            assert place == pytest.approx(centre), f"{name} in {' '.join(names)}"


def test_row_counts_follow_the_design():
    print("checking the unit counts in each row")
    mirror = design.load("sky130", ROOT)["mirror"]
    top, cascode, turn = layout.sequences(mirror)
    assert [top.count(name) for name in ("M1", "M2", "M6", "M5")] == [mirror["units"]] * 3 + [1]
    assert [cascode.count(name) for name in ("M3", "M4")] == [mirror["cascode_units"]] * 2
    assert [turn.count(name) for name in ("M7", "M8")] == [mirror["turn_units"]] * 2


def test_centroid_finder_sees_an_offset_row():
    print("checking that a row with M1 off centre is seen as such")
    found = centroids(["dummy", "M1", "M1", "M2", "M2", "dummy"])
    assert found["M1"] != pytest.approx(2.5) and found["M2"] != pytest.approx(2.5)


def test_odd_unit_count_is_refused():
    print("checking that an odd number of mirror units is refused")
    mirror = dict(design.load("sky130", ROOT)["mirror"], units=7)
    with pytest.raises(layout.LayoutError, match="mirror.units"):
        layout.sequences(mirror)


def test_kit_without_layout_writer(tmp_path):
    print("checking that SG13G2 has no layout writer in this release, and nokit is unknown")
    with pytest.raises(layout.LayoutError, match="no layout writer"):
        layout.write("sg13g2", ROOT, tmp_path)
    with pytest.raises(kits.KitError, match="unknown kit"):
        layout.write("nokit", ROOT, tmp_path)
