"""ngspice batch runs"""

import pytest

from caybiastune import kits, ngspice


def test_value_rows_skip_headers_and_read_points():
    print("reading two operating points with their headers")
    text = "vdd v(a) v(b)\n 0 1.0 2.0\nvdd v(a) v(b)\n 0 1.5 2.5\n"
    assert ngspice.value_rows(text, 2, "fit.dat") == [[1.0, 2.0], [1.5, 2.5]]


@pytest.mark.parametrize("text, message", [("vdd v(a) v(b)\n 0 1.0 x\n", "not a row of numbers"),
                                           ("vdd v(a) v(b)\n 0 1.0\n", "expected 2 finite values"),
                                           ("vdd v(a) v(b)\n 0 1.0 nan\n", "expected 2 finite values")])
def test_value_rows_refuse_garbled_lines(text, message):
    print(f"checking a garbled row: {message}")
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.value_rows(text, 2, "fit.dat")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("checking a run without ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on the PATH"):
        ngspice.run("* empty\n.end\n", tmp_path, ["out.dat"])


def test_failed_run_fails(tmp_path):
    print("checking a deck that ngspice can't run")
    with pytest.raises(ngspice.NgspiceError, match="ngspice"):
        ngspice.run("* broken\nXbad a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path, ["out.dat"])


def test_run_without_its_output_fails(tmp_path):
    print("checking a run that writes no output file")
    with pytest.raises(ngspice.NgspiceError, match="wrote no"):
        ngspice.run("* nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path, ["out.dat"])


def test_kit_start_up_lines_reach_the_run_folder(tmp_path):
    print("checking that an SG13G2 run folder gets the OSDI line")
    ngspice.run("* nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path, [], kits.kit("sg13g2"))
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert "osdi" in init and "$PDK_ROOT" not in init
