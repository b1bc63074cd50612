"""Match bench reductions"""

import pytest

from caybiastune import figures

HEADER = "v-sweep iout iin"


def write(tmp_path, special=None, codes=range(64), header=HEADER):
    """A match.dat of one DC sweep, every code 0.1 % high unless given its own error."""
    special = special or {}
    lines = [header]
    for code in codes:
        current = 0.5e-9 * (5 + code)
        lines.append(f"{code:.8e} {current * (1 + special.get(code, 0.001)):.8e} {current:.8e}")
    (tmp_path / "match.dat").write_text("\n".join(lines) + "\n")
    return tmp_path


def values(folder):
    return dict(line.split(" = ") for line in figures.match(folder))


def test_plain_sweep(tmp_path):
    print("checking a sweep with 0.1 % error at every code")
    found = values(write(tmp_path))
    assert float(found["copy_error_pct"]) == pytest.approx(0.1, rel=1e-4)
    assert float(found["signed_error_code0_pct"]) == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("first, second", [(2, 61), (61, 2)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    print(f"checking a low error of 1.9 % at code {first} against a high one of 1.8 % at code {second}")
    found = values(write(tmp_path, {first: -0.019, second: 0.018}))
    assert float(found["copy_error_pct"]) == pytest.approx(1.9, rel=1e-4)
    assert found["copy_error_code"] == str(first)


def test_error_just_past_the_limit_is_printed_as_it_is(tmp_path):
    print("checking that an error of 2.01 % at code 0 is printed, with its sign kept at code 0")
    found = values(write(tmp_path, {0: -0.0201}))
    assert float(found["copy_error_pct"]) == pytest.approx(2.01, rel=1e-4)
    assert float(found["signed_error_code0_pct"]) == pytest.approx(-2.01, rel=1e-4)


def test_missing_file_fails(tmp_path):
    print("checking a run folder with no match.dat")
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.match(tmp_path)


def test_missing_code_fails(tmp_path):
    print("checking a sweep without code 63")
    with pytest.raises(figures.FigureError, match="no point for code 63"):
        figures.match(write(tmp_path, codes=range(63)))


def test_repeated_code_fails(tmp_path):
    print("checking a sweep with code 9 twice")
    with pytest.raises(figures.FigureError, match="repeated"):
        figures.match(write(tmp_path, codes=[*range(64), 9]))


def test_fractional_code_fails(tmp_path):
    print("checking a sweep with a code of 4.5")
    with pytest.raises(figures.FigureError, match="out of range"):
        figures.match(write(tmp_path, codes=[*range(63), 4.5]))


def test_second_sweep_fails(tmp_path):
    print("checking a file with two sweeps")
    folder = write(tmp_path)
    text = (folder / "match.dat").read_text()
    (folder / "match.dat").write_text(text + text)
    with pytest.raises(figures.FigureError, match="2 sweeps"):
        figures.match(folder)


def test_wrong_header_fails(tmp_path):
    print("checking a file whose header is that of the mirror bench")
    with pytest.raises(figures.FigureError, match="data before the header"):
        figures.match(write(tmp_path, header="v-sweep iout iin code"))


def test_garbled_line_fails(tmp_path):
    print("checking a file with a garbled line")
    folder = write(tmp_path)
    text = (folder / "match.dat").read_text().replace("\n", "\n 3.0e+00 oops 4.0e-09\n", 1)
    (folder / "match.dat").write_text(text)
    with pytest.raises(figures.FigureError, match="not a row of numbers"):
        figures.match(folder)


def test_main_prints_nothing_on_failure(tmp_path, monkeypatch, capsys):
    print("checking that the post script exits non-zero on a missing file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["match"]) == 1
    assert "copy_error_pct" not in capsys.readouterr().out
