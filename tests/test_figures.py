"""Mirror bench reductions"""

import pytest

from caybiastune import figures

HEADER = "v-sweep iout iin code operating"
OPERATING = 0.9

# Lay out the bench's two pieces: 5 mV steps up to 0.35 V, then 50 mV steps from 0.4 V to VDD/2
FINE = [0.005 * step for step in range(71)]
COARSE = [0.4 + 0.05 * step for step in range(11)]


def piece_lines(code, current, headrooms, top_error=0.001, knee=0.1, operating=OPERATING):
    """One piece of a code's sweep: the output current falls below a knee and stands top_error above the input above it.

    A knee of 0 gives a sweep with no shortfall at all."""
    lines = [HEADER]
    for headroom in headrooms:
        shortfall = max(0.0, (knee - headroom) / knee) if knee else 0.0
        output = current * (1 + top_error) * (1 - shortfall)
        lines.append(f"{headroom:.8e} {output:.8e} {current:.8e} {code:.8e} {operating:.8e}")
    return lines


def knee_headroom(knee, top_error):
    """Headroom where (1 + top_error)(headroom / knee) falls to 0.98, the 2 % point of piece_lines."""
    return knee * 0.98 / (1 + top_error)


def current_of(code):
    """The tuning current of a code, I_u (N0 + code)."""
    return 0.5e-9 * (5 + code)


def write(tmp_path, special=None, codes=range(64), pieces=(FINE, COARSE)):
    """A mirror.dat of all codes in the bench's pieces, with some codes given their own top error or knee."""
    special = special or {}
    lines = []
    for code in codes:
        top_error, knee = special.get(code, (0.001, 0.1))
        for headrooms in pieces:
            lines += piece_lines(code, current_of(code), headrooms, top_error, knee)
    path = tmp_path / "mirror.dat"
    path.write_text("\n".join(lines) + "\n")
    return tmp_path


def write_lines(tmp_path, lines):
    """A mirror.dat of these lines."""
    (tmp_path / "mirror.dat").write_text("\n".join(lines) + "\n")
    return tmp_path


def plain_codes(codes):
    """The lines of these codes in the bench's pieces with the plain knee."""
    lines = []
    for code in codes:
        lines += piece_lines(code, current_of(code), FINE) + piece_lines(code, current_of(code), COARSE)
    return lines


def values(folder):
    return dict(line.split(" = ") for line in figures.mirror(folder))


def test_plain_sweep_gives_small_error(tmp_path):
    print("checking a sweep with 0.1 % error everywhere")
    found = values(write(tmp_path))
    assert float(found["copy_error_pct"]) == pytest.approx(0.1, rel=1e-3)
    assert float(found["compliance_v"]) == pytest.approx(knee_headroom(0.1, 0.001), abs=1e-6)


@pytest.mark.parametrize("first, second", [(3, 60), (60, 3)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    print(f"checking the worst copy error at code {first} against code {second}")
    found = values(write(tmp_path, {first: (0.015, 0.1), second: (-0.012, 0.1)}))
    assert float(found["copy_error_pct"]) == pytest.approx(1.5, rel=1e-3)
    assert found["copy_error_code"] == str(first)


@pytest.mark.parametrize("first, second", [(5, 50), (50, 5)])
def test_worst_compliance_in_both_orders(tmp_path, first, second):
    print(f"checking the worst compliance at code {first} against code {second}")
    found = values(write(tmp_path, {first: (0.001, 0.3), second: (0.001, 0.2)}))
    assert float(found["compliance_v"]) == pytest.approx(knee_headroom(0.3, 0.001), abs=1e-6)
    assert found["compliance_code"] == str(first)


def test_error_just_under_two_percent_keeps_the_knee(tmp_path):
    print("checking a top error of 1.99 %")
    found = values(write(tmp_path, {7: (0.0199, 0.1)}))
    assert float(found["compliance_v"]) < 0.1


def test_error_just_past_two_percent_takes_the_whole_range(tmp_path):
    print("checking a top error of 2.01 %")
    found = values(write(tmp_path, {7: (0.0201, 0.1)}))
    assert float(found["compliance_v"]) == pytest.approx(OPERATING)
    assert found["compliance_code"] == "7"


def test_pieces_join_into_one_sweep(tmp_path):
    print("checking that the fine and coarse pieces of each code join into one rising sweep")
    sweeps = figures.mirror_sweeps(write(tmp_path) / "mirror.dat")
    for code, (current, points) in sweeps.items():
        assert current == pytest.approx(current_of(code))
        assert [headroom for headroom, _ in points] == pytest.approx(FINE + COARSE)


def test_copy_error_is_read_at_the_operating_headroom(tmp_path):
    print("checking that the copy error comes from the last point of the coarse piece")
    found = values(write(tmp_path, {9: (0.0123, 0.1)}))
    assert float(found["copy_error_pct"]) == pytest.approx(1.23, rel=1e-3)
    assert found["copy_error_code"] == "9"


def test_two_percent_point_just_inside_the_fine_piece(tmp_path):
    print("checking a 2 % point at 0.349 V, just inside the compliance limit and the fine piece")
    knee = 0.349 * 1.001 / 0.98
    found = values(write(tmp_path, {21: (0.001, knee)}))
    assert float(found["compliance_v"]) == pytest.approx(0.349, abs=1e-6)
    assert found["compliance_code"] == "21"


def test_two_percent_point_just_past_the_limit_reads_past_it(tmp_path):
    print("checking a 2 % point at 0.351 V, between the fine and the coarse piece")
    knee = 0.351 * 1.001 / 0.98
    found = values(write(tmp_path, {21: (0.001, knee)}))

    # Expect the interpolation between 0.35 V and 0.4 V, which spans the knee and so reads high
    ratio = 1.001 * 0.35 / knee
    expected = 0.35 + 0.05 * (0.98 - ratio) / (1.001 - ratio)
    assert float(found["compliance_v"]) == pytest.approx(expected, abs=1e-6)
    assert 0.35 < expected < 0.4
    assert found["compliance_code"] == "21"


@pytest.mark.parametrize("first, second", [(2, 61), (61, 2)])
def test_worst_compliance_across_the_join_in_both_orders(tmp_path, first, second):
    print(f"checking a 2 % point in the coarse piece at code {first} against one in the fine piece at code {second}")
    found = values(write(tmp_path, {first: (0.001, 0.45), second: (0.001, 0.34)}))
    assert float(found["compliance_v"]) == pytest.approx(knee_headroom(0.45, 0.001), abs=1e-6)
    assert found["compliance_code"] == str(first)


def test_missing_file_fails(tmp_path):
    print("checking a run folder with no mirror.dat")
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.mirror(tmp_path)


def test_missing_code_fails(tmp_path):
    print("checking a file without code 63")
    with pytest.raises(figures.FigureError, match="no sweep for code 63"):
        figures.mirror(write(tmp_path, codes=range(63)))


def test_repeated_code_fails(tmp_path):
    print("checking a file with code 4 twice")
    with pytest.raises(figures.FigureError, match="repeated"):
        figures.mirror(write(tmp_path, codes=[*range(64), 4]))


def test_garbled_line_fails(tmp_path):
    print("checking a file with a garbled line")
    folder = write(tmp_path)
    text = (folder / "mirror.dat").read_text().replace("\n", "\n 1.0e-3 nan? 2.5e-9 0\n", 1)
    (folder / "mirror.dat").write_text(text)
    with pytest.raises(figures.FigureError, match="not a row of numbers"):
        figures.mirror(folder)


def test_short_row_fails(tmp_path):
    print("checking a row with a column missing")
    folder = write(tmp_path)
    lines = (folder / "mirror.dat").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:4])
    (folder / "mirror.dat").write_text("\n".join(lines))
    with pytest.raises(figures.FigureError, match="expected 5"):
        figures.mirror(folder)


def test_sweep_that_never_reaches_two_percent_fails(tmp_path):
    print("checking a sweep whose error stays under 2 % at zero headroom")
    lines = []
    for code in range(64):
        lines += piece_lines(code, current_of(code), FINE, knee=0) + piece_lines(code, current_of(code), COARSE, knee=0)
    with pytest.raises(figures.FigureError, match="never reaches 2 %"):
        figures.mirror(write_lines(tmp_path, lines))


def test_overlapping_pieces_fail(tmp_path):
    print("checking a coarse piece that starts at the last point of the fine piece")
    with pytest.raises(figures.FigureError, match="code 0: a piece from 0.35 V overlaps the sweep up to 0.35 V"):
        figures.mirror(write(tmp_path, pieces=(FINE, [0.35, *COARSE])))


def test_sweep_that_misses_zero_headroom_fails(tmp_path):
    print("checking a fine piece that starts at 5 mV")
    with pytest.raises(figures.FigureError, match="code 0: the sweep starts at 0.005 V, not at 0"):
        figures.mirror(write(tmp_path, pieces=(FINE[1:], COARSE)))


def test_missing_coarse_piece_fails(tmp_path):
    print("checking code 30 without its coarse piece")
    lines = plain_codes(range(30)) + piece_lines(30, current_of(30), FINE) + plain_codes(range(31, 64))
    with pytest.raises(figures.FigureError, match="code 30: the sweep ends at 0.35 V, not at the operating headroom of 0.9 V"):
        figures.mirror(write_lines(tmp_path, lines))


def test_pieces_in_the_wrong_order_fail(tmp_path):
    print("checking the coarse piece of code 0 written before its fine piece")
    with pytest.raises(figures.FigureError, match="code 0: the sweep starts at 0.4 V, not at 0"):
        figures.mirror(write(tmp_path, pieces=(COARSE, FINE)))


def test_code_repeated_in_a_row_fails(tmp_path):
    print("checking code 12 written twice in a row")
    lines = plain_codes([*range(13), 12, *range(13, 64)])
    with pytest.raises(figures.FigureError, match="code 12 is repeated"):
        figures.mirror(write_lines(tmp_path, lines))


def test_pieces_of_two_currents_fail(tmp_path):
    print("checking code 40 whose coarse piece has another input current")
    lines = plain_codes(range(40)) + piece_lines(40, current_of(40), FINE) + piece_lines(40, current_of(41), COARSE)
    lines += plain_codes(range(41, 64))
    with pytest.raises(figures.FigureError, match="code 40: the pieces differ in input current"):
        figures.mirror(write_lines(tmp_path, lines))


def test_piece_without_points_fails(tmp_path):
    print("checking a header with no points under it")
    with pytest.raises(figures.FigureError, match="a piece has a header and no points"):
        figures.mirror(write_lines(tmp_path, [HEADER] + plain_codes(range(64))))


def test_file_without_operating_column_fails(tmp_path):
    print("checking a mirror.dat of the four-column layout, which has no operating headroom")
    lines = [" ".join(line.split()[:4]) for line in plain_codes(range(64))]
    with pytest.raises(figures.FigureError, match="data before the header v-sweep iout iin code operating"):
        figures.mirror(write_lines(tmp_path, lines))


def test_main_fails_without_output(tmp_path, monkeypatch, capsys):
    print("checking that the post script exits non-zero on a missing file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["mirror"]) == 1
    assert "copy_error_pct" not in capsys.readouterr().out


def test_main_fails_without_run_folder(monkeypatch):
    print("checking that the post script needs SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["mirror"]) == 2
