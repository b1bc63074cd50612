"""Layout placement"""

from pathlib import Path

import pytest

from caybiastune import design, kits, layout

ROOT = Path(__file__).resolve().parents[1]

# Rows that hold M1 and M2
MIRROR_ROWS = ("upper", "lower")


def centroids(names):
    """Mean position of each device's units in a row."""
    places = {}
    for index, name in enumerate(names):
        places.setdefault(name, []).append(index)
    return {name: sum(indices) / len(indices) for name, indices in places.items()}


def array_centroids(rows):
    """Mean column and mean row of each device's units over rows of equal length, the first row numbered 0."""
    places = {}
    for row, names in enumerate(rows):
        for column, name in enumerate(names):
            places.setdefault(name, []).append((column, row))
    return {name: (sum(column for column, _ in spots) / len(spots), sum(row for _, row in spots) / len(spots))
            for name, spots in places.items()}


def check_mirror_array(rows):
    """Assert that M1 and M2 share the centre of the two mirror rows, and that each column pairs them."""
    upper, lower = (rows[name] for name in MIRROR_ROWS)
    assert len(upper) == len(lower)
    centre = ((len(upper) - 1) / 2, 0.5)
    found = array_centroids([upper, lower])
    for name in ("M1", "M2"):
        print(f"  {name} at column {found[name][0]:g}, row {found[name][1]:g}; centre {centre[0]:g}, {centre[1]:g}")
        assert found[name] == pytest.approx(centre), f"{name}: {' '.join(upper)} / {' '.join(lower)}"
    assert upper[len(upper) // 2] == "M5" and lower[len(lower) // 2] == "dummy"
    for top, under in zip(upper, lower):
        if top in ("M1", "M2"):
            assert {top, under} == {"M1", "M2"}, f"{' '.join(upper)} / {' '.join(lower)}"


def test_every_row_ends_in_dummies():
    print("checking that every row of the committed design ends in a dummy at both ends")
    rows = layout.sequences(design.load("sky130", ROOT)["mirror"])
    assert list(rows) == ["upper", "lower", "cascode", "feed", "turn"]
    for row, names in rows.items():
        print(f"  row {row}: {' '.join(names)}")
        assert names[0] == names[-1] == "dummy", f"row {row}"


def test_mirror_rows_share_one_centroid():
    print("checking the two-dimensional centroid of M1 and M2 over both mirror rows")
    check_mirror_array(layout.sequences(design.load("sky130", ROOT)["mirror"]))


def test_other_rows_are_common_centroid():
    print("checking that the cascode, feed and turn rows centre each device's centroid")
    rows = layout.sequences(design.load("sky130", ROOT)["mirror"])
    for row in ("cascode", "feed", "turn"):
        names = rows[row]
        print(f"  row {row}: {' '.join(names)}")
        centre = (len(names) - 1) / 2
        for name, place in centroids(names).items():
            assert place == pytest.approx(centre), f"{name} in row {row}: {' '.join(names)}"


def test_row_counts_follow_the_design():
    print("checking the unit counts in each row")
    mirror = design.load("sky130", ROOT)["mirror"]
    rows = layout.sequences(mirror)
    half = mirror["units"] // 2
    expected = {
        "upper": {"M1": half, "M2": half, "M5": 1, "dummy": 2},
        "lower": {"M1": half, "M2": half, "dummy": 3},
        "cascode": {"M3": mirror["cascode_units"], "M4": mirror["cascode_units"], "dummy": 2},
        "feed": {"M6": mirror["feed_units"], "dummy": 2},
        "turn": {"M7": mirror["turn_units"], "M8": mirror["turn_units"], "dummy": 2},
    }
    for row, counts in expected.items():
        print(f"  row {row}: {', '.join(f'{count} {name}' for name, count in counts.items())}")
        found = {name: rows[row].count(name) for name in set(rows[row])}
        assert found == counts, f"row {row}: {' '.join(rows[row])}"
    assert not any("M6" in rows[row] for row in MIRROR_ROWS)


@pytest.mark.parametrize("units, feed_units", [(4, 1), (6, 2), (8, 2)])
def test_rows_follow_other_sizes(units, feed_units):
    print(f"checking the rows for units = {units} and feed_units = {feed_units}")
    mirror = dict(design.load("sky130", ROOT)["mirror"], units=units, feed_units=feed_units)
    rows = layout.sequences(mirror)
    for row, names in rows.items():
        print(f"  row {row}: {' '.join(names)}")
        assert names[0] == names[-1] == "dummy", f"row {row}"
    for name in ("M1", "M2"):
        assert sum(rows[row].count(name) for row in MIRROR_ROWS) == units
        assert rows["upper"].count(name) == rows["lower"].count(name) == units // 2
    assert rows["feed"] == ["dummy"] + ["M6"] * feed_units + ["dummy"]
    check_mirror_array(rows)


def test_rows_are_placed_beside_the_mirror():
    print("building the script for the committed design and checking where its rows sit")
    script, rows = layout.build(kits.kit("sky130"), design.load("sky130", ROOT))
    upper, lower, cascode, feed, turn = (rows[name] for name in ("upper", "lower", "cascode", "feed", "turn"))

    # Check the mirror rows, one above the other with one n-well
    assert upper.x == lower.x and upper.centres() == lower.centres()
    assert lower.y + lower.gate_bus_high < upper.rail_y - layout.RAIL_HALF_HEIGHT
    assert lower.well_top == upper.bottom

    # Check the column right of the mirror rows, with the cascode diffusion level with the upper mirror diffusion
    side = upper.right + 3 * layout.LINK_PITCH
    assert cascode.left == feed.left == turn.left == pytest.approx(side)
    assert cascode.diffusion[1] == pytest.approx(upper.diffusion[1])
    assert turn.y + turn.gate_bus_high < feed.rail_y - layout.RAIL_HALF_HEIGHT
    assert feed.well_top == cascode.bottom
    assert turn.y + turn.unit.w / 2 < feed.bottom

    # Check that the gate buses of both mirror rows join IIN, and their X1 and X2 buses join each other
    assert set(upper.gate_landings) & set(lower.gate_landings)
    for net in ("X1", "X2"):
        assert set(upper.landings[net]) & set(lower.landings[net]), net
    assert "D6" not in upper.bus_nets + lower.bus_nets and feed.bus_nets == ["D6"]

    # Check that the feed row's gate bus gets an IIN link
    assert feed.gate_landings and feed.unit.cell == "cbt_mirror_feed"
    assert any(line.strip().startswith("place_unit cbt_mirror_feed") for line in script.lines)

    # Print the cell's box
    left, bottom, right, top = script.bounds
    print(f"  cell {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")


@pytest.mark.parametrize("unit_w", [4.0, 10.0, 20.0])
def test_column_takes_no_room_of_its_own(unit_w):
    print(f"checking the cell's box against the mirror rows and the column for a mirror unit {unit_w:g} um wide")
    loaded = design.load("sky130", ROOT)
    loaded["mirror"] = dict(loaded["mirror"], unit_w=unit_w)
    script, rows = layout.build(kits.kit("sky130"), loaded)
    upper, lower, cascode, feed, turn = (rows[name] for name in ("upper", "lower", "cascode", "feed", "turn"))
    left, bottom, right, top = script.bounds

    # Measure the two stacks, each up to its well or to the via on its gate bus, whichever is higher
    mirror = (lower.bottom, max(upper.top, upper.gate_bus_y + layout.VIA2_PAD / 2))
    column = (turn.bottom, max(cascode.top, cascode.gate_bus_y + layout.VIA2_PAD / 2))
    print(f"  cell {right - left:.2f} x {top - bottom:.2f} um, mirror rows {mirror[1] - mirror[0]:.2f} um high, "
          f"column {column[1] - column[0]:.2f} um high")
    assert (bottom, top) == pytest.approx((min(mirror[0], column[0]), max(mirror[1], column[1])))

    # Measure the column to its widest well, or to the end of the NMOS row's tap rail, which has no well
    ends = [row.right if row.unit.kind == "pfet" else row.right - layout.RAIL_INSET for row in (cascode, feed, turn)]
    assert (left, right) == pytest.approx((upper.left, max(ends)))


@pytest.mark.parametrize("unit_w, railed", [(10.0, False), (20.0, True)])
def test_wide_mirror_unit_gets_a_second_rail(unit_w, railed):
    print(f"checking the mirror rows' tap rails for a unit {unit_w:g} um wide")
    loaded = design.load("sky130", ROOT)
    loaded["mirror"] = dict(loaded["mirror"], unit_w=unit_w)
    _, rows = layout.build(kits.kit("sky130"), loaded)
    assert (rows["upper"].reach > layout.LATCHUP_REACH) == railed
    assert (rows["upper"].top_rail_offset is not None) == railed
    assert rows["lower"].top_rail_offset is None


def test_wide_turn_unit_is_refused():
    print("checking that an NMOS row out of reach of its tap rail is refused")
    loaded = design.load("sky130", ROOT)
    loaded["mirror"] = dict(loaded["mirror"], turn_w=20.0)
    with pytest.raises(layout.LayoutError, match="mirror.turn_w"):
        layout.build(kits.kit("sky130"), loaded)


def test_centroid_finders_see_an_offset_array():
    print("checking that a row with M1 off centre, and two rows with M1 all on top, are seen as such")
    found = centroids(["dummy", "M1", "M1", "M2", "M2", "dummy"])
    assert found["M1"] != pytest.approx(2.5) and found["M2"] != pytest.approx(2.5)
    found = array_centroids([["dummy", "M1", "M1", "M5", "M1", "M1", "dummy"],
                             ["dummy", "M2", "M2", "dummy", "M2", "M2", "dummy"]])
    assert found["M1"] == pytest.approx((3, 0)) and found["M2"] == pytest.approx((3, 1))


@pytest.mark.parametrize("units", [5, 7])
def test_odd_unit_count_is_refused(units):
    print(f"checking that {units} mirror units, which two cross-coupled rows can't hold, are refused")
    loaded = design.load("sky130", ROOT)
    loaded["mirror"] = dict(loaded["mirror"], units=units)
    with pytest.raises(layout.LayoutError, match="mirror.units: .* use an even number"):
        layout.sequences(loaded["mirror"])
    with pytest.raises(layout.LayoutError, match="mirror.units"):
        layout.build(kits.kit("sky130"), loaded)


def test_kit_without_layout_writer(tmp_path):
    print("checking that SG13G2 has no layout writer in this release, and nokit is unknown")
    with pytest.raises(layout.LayoutError, match="no layout writer"):
        layout.write("sg13g2", ROOT, tmp_path)
    with pytest.raises(kits.KitError, match="unknown kit"):
        layout.write("nokit", ROOT, tmp_path)
