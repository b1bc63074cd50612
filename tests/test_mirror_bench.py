"""Mirror bench against hand calculation"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from caybiastune import design, figures, kits, matching
from conftest import with_extra_output_unit

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")


def run_deck(folder, netlist, body):
    """Run a deck at tt and 27 C in its own folder, one thread, and return the log."""
    assert NGSPICE, "ngspice is not on PATH"
    kit = kits.kit("sky130")
    deck = folder / "deck.sp"
    deck.write_text("\n".join(["* mirror test", kit.library_line("tt"), ".temp 27", ".option abstol=1e-16 reltol=1e-5",
                               netlist, body, ".end"]) + "\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    done = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300, env=environment)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def bench_body():
    """The committed mirror bench less its title and .end."""
    return "\n".join(matching.bench_body(ROOT / "benches" / "sky130" / "mirror.sp"))


def test_copy_error_of_unequal_output(tmp_path):
    print("simulating the mirror with one M2 unit more than M1")
    netlist, units = with_extra_output_unit((ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text())
    run_deck(tmp_path, netlist, bench_body())
    found = dict(line.split(" = ") for line in figures.mirror(tmp_path))

    # Expect (n + 1) / n - 1, with the plain mirror's error well under the tolerance
    expected = 100 / units
    print(f"copy error {found['copy_error_pct']} % against {expected:.3f} % from (n + 1) / n - 1")
    assert float(found["copy_error_pct"]) == pytest.approx(expected, abs=0.3)


@pytest.fixture(scope="module")
def plain_run(tmp_path_factory):
    """A run folder of the committed bench on the plain mirror."""
    print("simulating the plain mirror with the committed bench")
    folder = tmp_path_factory.mktemp("plain")
    run_deck(folder, (ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text(), bench_body())
    return folder


def test_fine_points_reach_the_compliance_limit(plain_run):
    print("checking the headroom points of every code against the specification's compliance limit")
    table = tomllib.loads((ROOT / "signoff" / "cbt_sky130.limits.toml").read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == "compliance"]
    assert len(rows) == 1 and "max" in rows[0], "the limits file has no single compliance row with a max"
    limit = rows[0]["max"]

    # Expect steps of 5 mV at most from 0 up to the limit, and the sweep's end beyond VDD/2
    for code, (_, points) in figures.mirror_sweeps(plain_run / "mirror.dat").items():
        fine = [headroom for headroom, _ in points if headroom <= limit + 1e-9]
        assert fine[0] == 0 and fine[-1] == pytest.approx(limit, abs=1e-9), f"code {code}"
        assert max(later - earlier for earlier, later in zip(fine, fine[1:])) <= 0.005 + 1e-9, f"code {code}"
        assert kits.kit("sky130").vdd / 2 < points[-1][0] < kits.kit("sky130").vdd, f"code {code}"


def test_operating_headroom_against_the_core(plain_run, tmp_path):
    print("simulating cbt_core at codes 0 and 63 and reading the voltage at IT, where the mirror's output feeds the replica")
    cells = "\n".join((ROOT / "cells" / "sky130" / f"{name}.spice").read_text()
                      for name in ("cbt_dac", "cbt_mirror", "cbt_bias", "cbt_gm", "cbt_core"))
    body = "\n".join([
        ".param vdd=1.8", "Vsupply vdd 0 {vdd}", "Iref vdd iref 10n", "Vcm vcm 0 {vdd/2}", "Vcode d0 0 0",
        "Xdut iref d0 d0 d0 d0 d0 d0 vcm vcm vcm outp outn vdd 0 cbt_core", ".control", "op", "print v(xdut.it)",
        "alter vcode dc = 1.8", "op", "print v(xdut.it)", ".endc",
    ])
    log = run_deck(tmp_path, cells, body)
    voltages = [float(value) for value in re.findall(r"v\(xdut.it\)\s*=\s*(\S+)", log)]
    assert len(voltages) == 2, log[-2000:]

    # Expect the bench's operating headroom within 5 mV of VDD less the core's IT
    # The core's DAC gives about 2 % more than I_u (N0 + code), which lifts IT by about 3 mV at code 63.
    sweeps = figures.mirror_sweeps(plain_run / "mirror.dat")
    for code, voltage in zip((0, 63), voltages):
        headroom = sweeps[code][1][-1][0]
        print(f"code {code}: bench headroom {headroom:.4f} V, core {1.8 - voltage:.4f} V")
        assert headroom == pytest.approx(1.8 - voltage, abs=5e-3)


def test_compliance_against_ngspice_measure(plain_run, tmp_path):
    print("reading code 63 of the plain mirror, then simulating it alone on a finer sweep with ngspice's own measure")
    netlist = (ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text()
    sweeps = figures.mirror_sweeps(plain_run / "mirror.dat")
    current, points = sweeps[63]
    from_post = figures.compliance_v(current, points)

    # Measure the 98 % point directly on a 0.5 mV grid
    loaded = design.load("sky130", ROOT)
    top = loaded["dac"]["unit_current_na"] * 1e-9 * (loaded["dac"]["offset_units"] + 63)
    body = "\n".join([
        ".param vdd=1.8", "Vsupply vdd 0 {vdd}", f"Iin iin 0 {top:g}", "Vhead vdd iout 0.9",
        "Xdut iin iout vb vdd 0 cbt_mirror", ".control", "dc vhead 0 0.9 0.5m", f"let ratio = -i(vhead) / {top:g}",
        "meas dc knee when ratio=0.98 rise=1", ".endc",
    ])
    log = run_deck(tmp_path, netlist, body)
    measured = float(re.search(r"knee\s*=\s*(\S+)", log)[1])
    print(f"compliance {from_post:.4f} V from the post script, {measured:.4f} V from ngspice")
    assert from_post == pytest.approx(measured, abs=0.002)
