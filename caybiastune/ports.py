"""Port conductances of one core"""

import argparse
import dataclasses
import sys
import tempfile
from pathlib import Path

from . import design as designs
from . import halves, kits, loop, ngspice
from .devices import NetlistError

STEP_V = 0.01
CELLS = ("cbt_dac", "cbt_mirror", "cbt_bias", "cbt_gm", "cbt_core")


@dataclasses.dataclass(frozen=True)
class Ports:
    """gm and the conductances of one core in nS, each a differential current per volt of differential voltage."""
    code: int
    gm_ns: float
    output_ns: float
    input_ns: float

    @property
    def loss_ns(self):
        """G of a section: both cores' outputs and the second core's inputs."""
        return 2 * self.output_ns + self.input_ns

    @property
    def section_gain(self):
        return self.gm_ns / (self.gm_ns + self.loss_ns)


def deck(header, circuit):
    """One core's three sweeps: gm with the outputs joined, the inputs' current, and the outputs' current."""
    lines = ["* port study", f".include {header}", *(element.card() for element in circuit)]
    lines += [".control", "set wr_singlescale",
              f"dc vid {-STEP_V:g} {STEP_V:g} {STEP_V:g}", "wrdata input.dat i(vjoin) i(vid) i(einn)",
              "alter vid dc = 0",
              f"dc vjoin {-STEP_V:g} {STEP_V:g} {STEP_V:g}", "wrdata output.dat i(vjoin)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def circuit(cells, kit, code, reference_na):
    """One core with its input driven about VCM by vid and its outputs joined through vjoin."""
    found = loop.supplies(kit, code, reference_na)
    found += [halves.Element("id", "v", ("inp", "vcm"), value="dc 0"), halves.Element("inn", "e", ("inn", "vcm", "inp", "vcm"), value="-1"),
              halves.Element("join", "v", ("outp", "outn"), value="dc 0")]
    return found + loop.core(cells, kit, "x1.", ["iref1", *loop.BITS, "inp", "inn", "vcm", "outp", "outn", "vdd", halves.GROUND])


def rows(text, count, where):
    """Rows of count numbers after the sweep's own value, from a wrdata file of a three-point sweep."""
    found = [[float(word) for word in line.split()] for line in text.splitlines() if line.strip()]
    if len(found) != 3 or any(len(row) != count + 1 for row in found):
        raise loop.LoopError(f"{where}: expected three rows of {count + 1} numbers")
    return found


def measure(kit, cells, header, folder, code, reference_na):
    """The ports of one core at one code.

    The input vid is the voltage of the source from INP to VCM, and INN follows at VCM - vid, so the differential
    input is 2 vid. The joined outputs' current i(vjoin) is the differential output current, as in the gm bench.
    """
    texts = loop.simulate(deck(header, circuit(cells, kit, code, reference_na)), folder, ["input.dat", "output.dat"], kit)
    low, _, high = rows(texts["input.dat"], 3, folder / "input.dat")
    gm = (high[1] - low[1]) / (4 * STEP_V)

    # Take the gate currents into INP and INN, the sources' currents turned round
    into_inp = lambda row: -row[2]
    into_inn = lambda row: -row[3]
    conductance_in = ((into_inp(high) - into_inn(high)) - (into_inp(low) - into_inn(low))) / 2 / (4 * STEP_V)
    low, _, high = rows(texts["output.dat"], 1, folder / "output.dat")
    conductance_out = -(high[1] - low[1]) / (2 * STEP_V)
    return Ports(code, 1e9 * gm, 1e9 * conductance_out, 1e9 * conductance_in)


def committed_cells(kit, root="."):
    """{subcircuit: (ports, lines)} of the committed netlists of every cell of the core."""
    return halves.read_cells("\n".join(Path(root, "cells", kit.name, f"{cell}.spice").read_text() for cell in CELLS))


def study(kit_name, corner, temp, codes=None, root="."):
    """The ports at each code, by default 0 and the trimmed code, on the committed netlists."""
    kit = kits.kit(kit_name)
    sizes = designs.load(kit.name, root)
    codes = codes or [0, sizes["trim"]["code"] if corner == "tt" else sizes["trim"][f"code_{corner}"]]
    cells = committed_cells(kit, root)
    found = []
    with tempfile.TemporaryDirectory(prefix="caybiastune-ports-") as scratch:
        header = loop.write_header(kit, corner, temp, scratch, root)
        for code in codes:
            found.append(measure(kit, cells, header, Path(scratch, f"code{code}"), code, sizes["dac"]["reference_current_na"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="caybiastune ports", description="Split a section's loss into the ports of one core.")
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    arguments = parser.parse_args(argv)
    try:
        found = study(arguments.kit, arguments.corner, arguments.temp)
    except (loop.LoopError, NetlistError, designs.DesignError, kits.KitError, ngspice.NgspiceError, OSError, KeyError) as error:
        print(f"caybiastune ports: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.kit} at {arguments.corner}, {arguments.temp:g} C")
    print("code  gm (nS)  output G (nS)  input G (nS)  section G (nS)  gm / (gm + G)")
    for ports in found:
        print(f"{ports.code:4d}  {ports.gm_ns:7.4f}  {ports.output_ns:13.5f}  {ports.input_ns:12.5f}  {ports.loss_ns:14.5f}  "
              f"{ports.section_gain:13.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
