"""Mirror bench reductions"""

import pytest

from caybiastune import figures

HEADER = "v-sweep iout iin code"


def sweep_lines(code, current, top_error, knee=0.1, top=0.9, points=37):
    """One code's sweep: the output current falls below a knee and ends with top_error at the top."""
    lines = [HEADER]
    for step in range(points):
        headroom = top * step / (points - 1)
        shortfall = max(0.0, (knee - headroom) / knee)
        output = current * (1 + top_error) * (1 - shortfall)
        lines.append(f"{headroom:.8e} {output:.8e} {current:.8e} {code:.8e}")
    return lines


def knee_headroom(knee, top_error):
    """Headroom where (1 + top_error)(headroom / knee) falls to 0.98, the 2 % point of sweep_lines."""
    return knee * 0.98 / (1 + top_error)


def write(tmp_path, special=None, codes=range(64)):
    """A mirror.dat of all codes, with some codes given their own top error or knee."""
    special = special or {}
    lines = []
    for code in codes:
        top_error, knee = special.get(code, (0.001, 0.1))
        lines += sweep_lines(code, 0.5e-9 * (5 + code), top_error, knee)
    path = tmp_path / "mirror.dat"
    path.write_text("\n".join(lines) + "\n")
    return tmp_path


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
    assert float(found["compliance_v"]) == pytest.approx(0.9)
    assert found["compliance_code"] == "7"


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
    lines[5] = " ".join(lines[5].split()[:3])
    (folder / "mirror.dat").write_text("\n".join(lines))
    with pytest.raises(figures.FigureError, match="expected 4"):
        figures.mirror(folder)


def test_sweep_that_never_reaches_two_percent_fails(tmp_path):
    print("checking a sweep whose error stays under 2 % at zero headroom")
    folder = tmp_path
    lines = []
    for code in range(64):
        current = 0.5e-9 * (5 + code)
        lines.append(HEADER)
        lines += [f"{0.9 * step / 36:.8e} {current:.8e} {current:.8e} {code:.8e}" for step in range(37)]
    (folder / "mirror.dat").write_text("\n".join(lines))
    with pytest.raises(figures.FigureError, match="never reaches 2 %"):
        figures.mirror(folder)


def test_main_fails_without_output(tmp_path, monkeypatch, capsys):
    print("checking that the post script exits non-zero on a missing file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["mirror"]) == 1
    assert "copy_error_pct" not in capsys.readouterr().out


def test_main_fails_without_run_folder(monkeypatch):
    print("checking that the post script needs SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["mirror"]) == 2
