"""DAC bench reductions"""

import pytest

from caybiastune import figures

HEADER = "v-sweep output unit offset"
UNIT = 0.5e-9
OFFSET = 5


def write(tmp_path, special=None, leak=0.0, codes=range(64), header=HEADER, unit=UNIT, offset=OFFSET):
    """A dac.dat of one DC sweep, every code 0.1 % high unless given its own error, with a leak added at code 0."""
    special = special or {}
    lines = [header]
    for code in codes:
        current = UNIT * (OFFSET + code) * (1 + special.get(code, 0.001)) + (leak if code == 0 else 0)
        lines.append(f"{code:.8e} {current:.10e} {unit:.8e} {offset:.8e}")
    (tmp_path / "dac.dat").write_text("\n".join(lines) + "\n")
    return tmp_path


def values(folder):
    return dict(line.split(" = ") for line in figures.dac(folder) if " = " in line)


def test_plain_sweep(tmp_path):
    print("checking a DAC 0.1 % high at every code, whose line passes through zero")
    found = values(write(tmp_path))
    assert float(found["dac_error_pct"]) == pytest.approx(0.1, rel=1e-4)
    assert float(found["code0_na"]) == pytest.approx(2.5025, rel=1e-6)
    assert float(found["off_current_na"]) == pytest.approx(0, abs=1e-6)


def test_every_code_is_listed(tmp_path):
    print("checking that the post script lists all 64 codes against I_u (N0 + code)")
    lines = figures.dac(write(tmp_path))
    table = [line for line in lines if line.startswith("code ")]
    assert len(table) == 64
    assert table[32] == "code 32: 18.519 nA against 18.5 nA, +0.100 %"


@pytest.mark.parametrize("leak_na", [1.001, 0.999])
def test_off_current_either_side_of_the_budget(tmp_path, leak_na):
    print(f"checking a leak of {leak_na} nA at code 0 against the 1 nA budget")
    found = values(write(tmp_path, leak=leak_na * 1e-9))

    # A leak at code 0 alone also lowers the line's unit current, by leak / 63 for each offset unit.
    expected = leak_na * (1 + OFFSET / 63)
    assert float(found["off_current_na"]) == pytest.approx(expected, rel=1e-4)


def test_leak_out_of_the_output_reads_as_its_size(tmp_path):
    print("checking that a leak that takes 0.3 nA from code 0 reads as 0.3 nA, not as a negative figure")
    found = values(write(tmp_path, leak=-0.3e-9))
    assert float(found["off_current_na"]) == pytest.approx(0.3 * (1 + OFFSET / 63), rel=1e-4)


@pytest.mark.parametrize("first, second", [(3, 60), (60, 3)])
def test_worst_code_in_both_orders(tmp_path, first, second):
    print(f"checking an error of -2.5 % at code {first} against +2.4 % at code {second}")
    found = values(write(tmp_path, {first: -0.025, second: 0.024}))
    assert float(found["dac_error_pct"]) == pytest.approx(2.5, rel=1e-4)
    assert found["dac_error_code"] == str(first)


def test_missing_file_fails(tmp_path):
    print("checking a run folder with no dac.dat")
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.dac(tmp_path)


def test_missing_code_fails(tmp_path):
    print("checking a sweep without code 63")
    with pytest.raises(figures.FigureError, match="no point for code 63"):
        figures.dac(write(tmp_path, codes=range(63)))


def test_garbled_line_fails(tmp_path):
    print("checking a sweep with a line of text in it")
    folder = write(tmp_path)
    path = folder / "dac.dat"
    path.write_text(path.read_text() + "Error: no such vector\n")
    with pytest.raises(figures.FigureError, match="not a row of numbers"):
        figures.dac(folder)


def test_wrong_header_fails(tmp_path):
    print("checking a sweep written under another header")
    with pytest.raises(figures.FigureError, match="data before the header v-sweep output unit offset"):
        figures.dac(write(tmp_path, header="v-sweep iout iin"))


@pytest.mark.parametrize("unit, offset", [(0.0, 5), (UNIT, 0), (UNIT, 4.5)])
def test_impossible_dac_fails(tmp_path, unit, offset):
    print(f"checking a unit current of {unit} A with {offset} offset units")
    with pytest.raises(figures.FigureError, match="can't make a DAC"):
        figures.dac(write(tmp_path, unit=unit, offset=offset))


def test_negative_output_fails(tmp_path):
    print("checking a sweep whose code 63 reads a current out of the output")
    with pytest.raises(figures.FigureError, match="code 63 has an output current"):
        figures.dac(write(tmp_path, {63: -2.0}))
