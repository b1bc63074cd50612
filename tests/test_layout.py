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
    print("checking that every row ends in dummies and centres each device's centroid")
    mirror = design.load("sky130", ROOT)["mirror"]
    rows = layout.sequences(mirror)
    assert list(rows) == ["mirror", "cascode", "feed", "turn"]
    for row, names in rows.items():
        print(f"  row {row}: {' '.join(names)}")
        assert names[0] == names[-1] == "dummy", f"row {row}"
        centre = (len(names) - 1) / 2
        for name, place in centroids(names).items():
            assert place == pytest.approx(centre), f"{name} in row {row}: {' '.join(names)}"


def test_row_counts_follow_the_design():
    print("checking the unit counts in each row")
    mirror = design.load("sky130", ROOT)["mirror"]
    rows = layout.sequences(mirror)
    expected = {
        "mirror": {"M1": mirror["units"], "M2": mirror["units"], "M5": 1, "dummy": 2},
        "cascode": {"M3": mirror["cascode_units"], "M4": mirror["cascode_units"], "dummy": 2},
        "feed": {"M6": mirror["feed_units"], "dummy": 2},
        "turn": {"M7": mirror["turn_units"], "M8": mirror["turn_units"], "dummy": 2},
    }
    for row, counts in expected.items():
        print(f"  row {row}: {', '.join(f'{count} {name}' for name, count in counts.items())}")
        found = {name: rows[row].count(name) for name in set(rows[row])}
        assert found == counts, f"row {row}: {' '.join(rows[row])}"
    assert "M6" not in rows["mirror"]


@pytest.mark.parametrize("units, feed_units", [(4, 1), (6, 2), (8, 2)])
def test_rows_follow_other_sizes(units, feed_units):
    print(f"checking the rows for units = {units} and feed_units = {feed_units}")
    mirror = dict(design.load("sky130", ROOT)["mirror"], units=units, feed_units=feed_units)
    rows = layout.sequences(mirror)
    assert rows["mirror"].count("M1") == rows["mirror"].count("M2") == units
    assert rows["feed"] == ["dummy"] + ["M6"] * feed_units + ["dummy"]
    for row, names in rows.items():
        centre = (len(names) - 1) / 2
        for name, place in centroids(names).items():
            assert place == pytest.approx(centre), f"{name} in row {row}: {' '.join(names)}"


def test_rows_are_placed_apart():
    print("building the script for the committed design and checking where its rows sit")
    script, rows = layout.build(kits.kit("sky130"), design.load("sky130", ROOT))
    mirror, cascode, feed, turn = (rows[name] for name in ("mirror", "cascode", "feed", "turn"))
    centre = mirror.centre_of("M5")

    # Check the sides of M5 and the stacking under the mirror row
    assert cascode.right < centre < feed.left
    assert feed.x == turn.x
    assert cascode.well_top == feed.well_top == mirror.bottom
    assert turn.y + turn.gate_bus_high < feed.rail_y - layout.RAIL_HALF_HEIGHT
    assert "D6" not in mirror.bus_nets and feed.bus_nets == ["D6"]

    # Check that the feed row's gate bus gets an IIN link
    assert feed.gate_landings and feed.unit.cell == "cbt_mirror_feed"
    assert any(line.strip().startswith("place_unit cbt_mirror_feed") for line in script.lines)


@pytest.mark.parametrize("unit_w, railed", [(10.0, False), (20.0, True)])
def test_wide_mirror_unit_gets_a_second_rail(unit_w, railed):
    print(f"checking the mirror row's tap rails for a unit {unit_w:g} um wide")
    loaded = design.load("sky130", ROOT)
    loaded["mirror"] = dict(loaded["mirror"], unit_w=unit_w)
    _, rows = layout.build(kits.kit("sky130"), loaded)
    assert (rows["mirror"].reach > layout.LATCHUP_REACH) == railed
    assert (rows["mirror"].top_rail_offset is not None) == railed


def test_wide_turn_unit_is_refused():
    print("checking that an NMOS row out of reach of its tap rail is refused")
    loaded = design.load("sky130", ROOT)
    loaded["mirror"] = dict(loaded["mirror"], turn_w=20.0)
    with pytest.raises(layout.LayoutError, match="mirror.turn_w"):
        layout.build(kits.kit("sky130"), loaded)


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
