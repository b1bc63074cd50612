"""Drift bench"""

import sys
from pathlib import Path

from . import halves, loop, section

# Temperatures of the row, the reference among them, and Vid steps of the gm bench
TEMPERATURES = (-40.0, 27.0, 85.0)
REFERENCE_TEMP = 27.0
STEP_V = 0.05

# Read-back: the temperature that a run reports must equal the one that was set
TEMPERATURE_TOLERANCE = 1e-6


class DriftError(loop.LoopError):
    """A drift bench run that can't give its figure: a missing or garbled sweep, or a temperature that was not set."""


def elements(cells, kit, code, reference_na):
    """One core at one code with its outputs joined through Vjoin, Vid about VCM, and a source that reads back temper.

    Btemperature is a bench element that puts the simulator's temperature on a net, so that every sweep shows the
    temperature it ran at.
    """
    found = loop.supplies(kit, code, reference_na)
    found += [halves.Element("id", "v", ("inp", "inn"), value="dc 0"),
              halves.Element("inn", "e", ("inn", "vcm", "inp", "vcm"), value="-1"),
              halves.Element("join", "v", ("outp", "outn"), value="dc 0"),
              halves.Element("temperature", "b", ("temperature", halves.GROUND), value="v=temper")]
    return found + loop.core(cells, kit, "x1.", ["iref1", *loop.BITS, "inp", "inn", "vcm", "outp", "outn", "vdd", halves.GROUND])


def deck(header, circuit, temperatures=TEMPERATURES):
    """gm at each temperature in one session, set by option temp with no reset between (DR-23)."""
    lines = loop.opening("drift bench", header, circuit)
    lines += [".control", "set wr_singlescale"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"dc vid {-STEP_V:g} {STEP_V:g} {STEP_V:g}",
                  f"wrdata {sweep_name(temperature)} i(vjoin) v(temperature)",
                  f"echo drift bench: stepped at {temperature:g} C", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_name(temperature):
    """The file of one temperature's sweep."""
    return f"gm_{temperature:g}c.dat".replace("-", "minus")


def read_gm(text, temperature, where):
    """gm in S from one sweep: the slope of i(vjoin) between the outer steps, at the temperature that was set."""
    rows = {}
    for found in loop.read_rows(text, 2, where, error=DriftError):
        if abs(found[2] - temperature) > TEMPERATURE_TOLERANCE:
            raise DriftError(f"{where}: ran at {found[2]:g} C where {temperature:g} C was set")
        rows[round(found[0], 9)] = found[1]
    missing = [step for step in (-STEP_V, STEP_V) if round(step, 9) not in rows]
    if missing:
        raise DriftError(f"{where}: the sweep lacks vid = {', '.join(f'{step:g}' for step in missing)} V")
    gm = (rows[round(STEP_V, 9)] - rows[round(-STEP_V, 9)]) / (2 * STEP_V)
    if gm <= 0:
        raise DriftError(f"{where}: gm of {gm:g} S must be above zero")
    return gm


def drift(values):
    """(largest deviation in %, its temperature) of gm from its value at the reference temperature."""
    if REFERENCE_TEMP not in values:
        raise DriftError(f"no gm at the reference temperature of {REFERENCE_TEMP:g} C")
    others = {temperature: 100 * abs(gm / values[REFERENCE_TEMP] - 1) for temperature, gm in values.items()
              if temperature != REFERENCE_TEMP}
    if not others:
        raise DriftError("no gm at a temperature other than the reference")
    worst = max(others, key=lambda temperature: others[temperature])
    return others[worst], worst


def measure(kit, cells, header, folder, code, reference_na, log=print):
    """{temperature: gm in S} at one code, from one session."""
    circuit = elements(cells, kit, code, reference_na)
    outputs = [sweep_name(temperature) for temperature in TEMPERATURES]
    texts = loop.simulate(deck(header, circuit), Path(folder) / "drift", outputs, kit)
    values = {temperature: read_gm(texts[name], temperature, Path(folder) / "drift" / name)
              for temperature, name in zip(TEMPERATURES, outputs)}
    log("drift bench: code " + str(code) + ", gm " + ", ".join(f"{1e9 * gm:.4f} nS at {temperature:g} C"
                                                              for temperature, gm in values.items()))
    return values


def figure_lines(values, code):
    """The bench's figures: the drift, the temperature where it is largest, gm at each temperature and the code."""
    largest, where = drift(values)
    lines = [f"gm_drift_pct = {largest:.6g}", f"gm_drift_temp = {where:g}"]
    for temperature, gm in sorted(values.items()):
        name = f"{temperature:g}".replace("-", "minus")
        lines += [f"gm_{name}c_ns = {1e9 * gm:.6g}", f"change_{name}c_pct = {100 * (gm / values[REFERENCE_TEMP] - 1):.6g}"]
    return lines + [f"code = {code}"]


def run(kit_name, environment):
    """Run the drift bench under signoff at its process corner, and return its figure lines."""
    kit, code, reference_na, cells = section.corner_inputs(kit_name, environment, "drift", error=DriftError)
    log = lambda line: print(line, file=sys.stderr, flush=True)
    values = measure(kit, cells, environment["SIGNOFF_HEADER"], environment["SIGNOFF_DIR"], code, reference_na, log=log)
    return figure_lines(values, code)


def main(argv=None):
    return loop.command_main("drift", "Drift of gm of cbt_core from -40 to 85 C at the code trimmed at 27 C.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
