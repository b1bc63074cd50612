"""Mismatch hand model"""

import argparse
import math
import statistics
import sys
import tempfile
from pathlib import Path

from . import design as designs
from . import devices, figures, handmodel, kits, ngspice

# Pairs in one fit run, and the fixed seed of its draw
FIT_PAIRS = 200
FIT_SEED = 11

# Bias of the fit, per square of the device, in A
WEAK_CURRENT_PER_SQUARE = 1e-9
STRONG_CURRENT_PER_SQUARE = 10e-6

# Mismatch samples of the match bench, seeds 1 to 40 as the sign-off draws them
SAMPLES = 40

# Relative current step that gives ID/gm
STEP = 1.01

# Temperatures and corners of the specification
TEMPERATURES = (-40, 27, 85)
CORNERS = ("tt", "ss", "ff")

# Copy error limit of the rows, and the sigmas of reserve that the sizing rule keeps
LIMIT_PCT = 2.0
RESERVE_SIGMAS = 3.5

# Output range that cbt_gm may give the mirror until it is built, as headroom to VDD in V
# The low end is the compliance limit, the high end leaves 0.1 V for the stack below the output.
LOWEST_HEADROOM = 0.35
HIGHEST_HEADROOM_BELOW_VDD = 0.1
HEADROOM_STEP = 0.05

# Points of the prediction, and the options of the sign-off's [spice] table
CODES = (0, 32, 63)
SPICE_OPTIONS = "abstol=1e-16 reltol=1e-5"


class MatchingError(ValueError):
    """A fit or prediction that can't be made: a missing tool, a failed run or an output that can't be read."""


def solve_pair(weak_difference, strong_difference, weak_slope, strong_slope):
    """(dVt, dbeta/beta) of one pair from its VGS differences at two biases.

    A pair differs in VGS by dVt - (ID/gm) dbeta/beta at a fixed current, so two biases of different ID/gm
    separate the two terms. The slopes are the ID/gm of each bias, in V.
    """
    if not strong_slope > weak_slope > 0:
        raise MatchingError(f"the strong bias must have the larger ID/gm: {strong_slope:g} V against {weak_slope:g} V")
    beta = (weak_difference - strong_difference) / (strong_slope - weak_slope)
    return weak_difference + weak_slope * beta, beta


def spread(values, what):
    """Sample standard deviation of at least two values."""
    values = list(values)
    if len(values) < 2:
        raise MatchingError(f"{what}: {len(values)} values, at least two are needed for a spread")
    return statistics.stdev(values)


def fit_deck(kit, model, w, l, segments, pairs, seed, temp):
    """A deck of diode-connected pairs, each device fed its own current from one control voltage."""
    kind = "pfet" if kit.is_pmos(model) else "nfet"
    lines = [f"* mismatch fit of {model}, {pairs} pairs", *kit.model_lines("tt", mismatch=True, thin_oxide=True),
             f".option seed={seed} {SPICE_OPTIONS}", f".temp {temp}", f"Vdd vdd 0 {kit.vdd}", "Vctrl ctrl 0 0"]
    nodes = []
    for pair in range(pairs):
        for side in "ab":
            node = f"g{pair}{side}"
            nodes.append(node)

            # Sink from a PMOS diode, or source into an NMOS diode
            rail = "vdd" if kind == "pfet" else "0"
            lines.append(f"G{node} {node} 0 ctrl 0 1" if kind == "pfet" else f"G{node} vdd {node} ctrl 0 1")
            for segment in range(segments):
                drain = node if segment == 0 else f"{node}_{segment}"
                source = rail if segment == segments - 1 else f"{node}_{segment + 1}"
                lines.append(f"X{node}_{segment} {drain} {node} {source} {rail} {model} W={kit.size(w)} L={kit.size(l)}")

    # Step the four bias currents
    squares = w / (l * segments)
    currents = [WEAK_CURRENT_PER_SQUARE * squares, WEAK_CURRENT_PER_SQUARE * squares * STEP,
                STRONG_CURRENT_PER_SQUARE * squares, STRONG_CURRENT_PER_SQUARE * squares * STEP]
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for current in currents:
        lines += [f"alter vctrl dc = {current:.6e}", "op", f"wrdata fit.dat {' '.join(f'v({node})' for node in nodes)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(nodes)


def fit(kit_name, model, w, l, segments=1, pairs=FIT_PAIRS, seed=FIT_SEED, temp=27, folder=None):
    """{a_vt_mv_um, a_beta_pct_um, pairs} of a kit device, pair constants of the tt mismatch models."""
    kit = kits.kit(kit_name)
    if model not in (kit.pfet, kit.nfet, kit.switch_pfet, kit.switch_nfet):
        raise MatchingError(f"kit {kit.name} has no device {model!r}")
    deck, count = fit_deck(kit, model, w, l, segments, pairs, seed, temp)
    with tempfile.TemporaryDirectory(prefix="caybiastune-fit-") as scratch:
        text = ngspice.run(deck, folder or scratch, ["fit.dat"], kit)["fit.dat"]

    # Read the four operating points, one block each
    blocks = ngspice.value_rows(text, count, "fit.dat")
    if len(blocks) != 4:
        raise MatchingError(f"fit.dat: {len(blocks)} operating points, where the fit writes four")
    sign = -1 if kit.is_pmos(model) else 1
    gates = [[sign * value for value in block] for block in blocks]

    # Take ID/gm of each bias from the mean step of VGS
    slopes = [statistics.fmean(high - low for low, high in zip(gates[first], gates[first + 1])) / math.log(STEP)
              for first in (0, 2)]
    thresholds, betas = [], []
    for pair in range(count // 2):
        weak = gates[0][2 * pair] - gates[0][2 * pair + 1]
        strong = gates[2][2 * pair] - gates[2][2 * pair + 1]
        threshold, beta = solve_pair(weak, strong, *slopes)
        thresholds.append(threshold)
        betas.append(beta)
    root_area = math.sqrt(w * l * segments)
    return {"a_vt_mv_um": 1e3 * spread(thresholds, "dVt") * root_area,
            "a_beta_pct_um": 100 * spread(betas, "dbeta/beta") * root_area, "pairs": count // 2}


def mirror_inputs(kit_name, root):
    """(kit, cell netlist, unit current in A, offset units) for a deck of the committed mirror."""
    kit = kits.kit(kit_name)
    design = designs.load(kit.name, root)
    cell = Path(root, "cells", kit.name, "cbt_mirror.spice")
    if not cell.is_file():
        raise MatchingError(f"{cell}: no cell netlist; run caybiastune netlist {kit.name}")
    return kit, cell, design["dac"]["unit_current_na"] * 1e-9, design["dac"]["offset_units"]


def mirror_slopes(kit_name, root=".", temps=TEMPERATURES, codes=CODES, folder=None):
    """{(temp, code): gm/ID of M1 in 1/V} from the committed cell netlist at tt, output at VDD/2."""
    kit, cell, unit, offset = mirror_inputs(kit_name, root)
    lines = ["* gm/ID of M1", *kit.model_lines("tt"), f".option {SPICE_OPTIONS}", cell.read_text(),
             f"Vsupply vdd 0 {kit.vdd}", "Iin iin 0 0", f"Vhead vdd iout {kit.vdd / 2}", "Xdut iin iout vb vdd 0 cbt_mirror",
             ".control", "set wr_vecnames", "set appendwrite"]
    for temp in temps:
        for code in codes:
            for scale in (1, STEP):
                lines += [f"set temp = {temp}", f"alter iin dc = {unit * (offset + code) * scale:.6e}", "op",
                          "wrdata slopes.dat v(iin)"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="caybiastune-slopes-") as scratch:
        text = ngspice.run("\n".join(lines) + "\n", folder or scratch, ["slopes.dat"], kit)["slopes.dat"]
    gates = [row[0] for row in ngspice.value_rows(text, 1, "slopes.dat")]
    if len(gates) != 2 * len(temps) * len(codes):
        raise MatchingError(f"slopes.dat: {len(gates)} operating points, expected {2 * len(temps) * len(codes)}")
    found, index = {}, 0
    for temp in temps:
        for code in codes:
            # The gate voltage falls as the current rises, because M1 is a PMOS diode
            found[(temp, code)] = math.log(STEP) / (gates[index] - gates[index + 1])
            index += 2
    return found


def bench_body(path):
    """The lines of a committed bench deck between its title and .end, to follow other cards."""
    return [line for line in Path(path).read_text().splitlines()[1:] if line.strip().lower() != ".end"]


def bench_errors(kit_name, root=".", temp=27, seeds=range(1, SAMPLES + 1), folder=None):
    """{seed: (signed error at code 0, at code 63) in %} from the committed match bench at tt with mismatch."""
    kit = kits.kit(kit_name)
    cell = Path(root, "cells", kit.name, "cbt_mirror.spice")
    bench = Path(root, "benches", kit.name, "match.sp")
    for path in (cell, bench):
        if not path.is_file():
            raise MatchingError(f"{path}: missing; run caybiastune netlist {kit.name}")

    body = bench_body(bench)
    models = kit.model_lines("tt", mismatch=True, thin_oxide=True)
    found = {}
    with tempfile.TemporaryDirectory(prefix="caybiastune-match-") as scratch:
        for seed in seeds:
            run = Path(folder or scratch, f"seed_{seed}")
            deck = "\n".join([f"* match bench, seed {seed}", *models, f".option seed={seed} {SPICE_OPTIONS}",
                              f".temp {temp}", cell.read_text(), *body, ".end"]) + "\n"
            ngspice.run(deck, run, ["match.dat"], kit)
            try:
                lines = dict(line.split(" = ") for line in figures.match(run))
            except figures.FigureError as error:
                raise MatchingError(f"seed {seed}: {error}") from None
            found[seed] = (float(lines["signed_error_code0_pct"]), float(lines["signed_error_code63_pct"]))
    return found


def nominal_errors(kit_name, root=".", corners=CORNERS, temps=TEMPERATURES, codes=(0, 63), folder=None):
    """{(corner, temp, code): largest nominal copy error in %} over the output range, without mismatch."""
    kit, cell, unit, offset = mirror_inputs(kit_name, root)
    highest = kit.vdd - HIGHEST_HEADROOM_BELOW_VDD
    found = {}
    with tempfile.TemporaryDirectory(prefix="caybiastune-nominal-") as scratch:
        for corner in corners:
            lines = [f"* nominal copy error at {corner}", *kit.model_lines(corner), f".option {SPICE_OPTIONS}",
                     cell.read_text(), f"Vsupply vdd 0 {kit.vdd}", "Iin iin 0 0", f"Vhead vdd iout {kit.vdd / 2}",
                     "Xdut iin iout vb vdd 0 cbt_mirror", ".control", "set wr_vecnames", "set wr_singlescale", "set appendwrite"]
            for temp in temps:
                for code in codes:
                    current = unit * (offset + code)
                    lines += [f"set temp = {temp}", f"alter iin dc = {current:.6e}",
                              f"dc vhead {LOWEST_HEADROOM} {highest:.4f} {HEADROOM_STEP}",
                              f"let error = 100 * abs(-i(vhead) / {current:.6e} - 1)", "wrdata nominal.dat error"]
            lines += [".endc", ".end"]
            text = ngspice.run("\n".join(lines) + "\n", Path(folder or scratch, corner), ["nominal.dat"], kit)["nominal.dat"]

            # Split the file into one sweep a temperature and code
            sweeps = [[]]
            for line in text.splitlines():
                words = line.split()
                if words and words[0] == "v-sweep":
                    if sweeps[-1]:
                        sweeps.append([])
                    continue
                sweeps[-1] += ngspice.value_rows(line, 1, "nominal.dat")
            points = [(temp, code) for temp in temps for code in codes]
            if len(sweeps) != len(points) or any(len(sweep) < 2 for sweep in sweeps):
                raise MatchingError(f"nominal.dat at {corner}: {len(sweeps)} sweeps, expected {len(points)}")
            for (temp, code), sweep in zip(points, sweeps):
                found[(corner, temp, code)] = max(row[0] for row in sweep)
    return found


def reserve_sigmas(nominal_pct, sigma_pct, limit_pct=LIMIT_PCT):
    """Sigmas between the worst nominal copy error and the limit."""
    if not sigma_pct > 0:
        raise MatchingError(f"a sigma of {sigma_pct:g} % leaves no reserve to count")
    return (limit_pct - nominal_pct) / sigma_pct


def predicted_sigma_pct(slope, a_vt_mv_um, a_beta_pct_um, area_um2):
    """Sigma of the copy error in %, from gm/ID in 1/V, the pair constants and the gate area of M1."""
    if area_um2 <= 0 or slope <= 0:
        raise MatchingError(f"gm/ID {slope:g} /V and area {area_um2:g} um2 must be above zero")
    threshold = a_vt_mv_um * 1e-3 / math.sqrt(area_um2)
    beta = a_beta_pct_um / 100 / math.sqrt(area_um2)
    return 100 * math.hypot(slope * threshold, beta)


def agrees(predicted, measured, tolerance=0.25):
    """Whether a predicted sigma lies within the tolerance of the measured one, as a share of the measured."""
    if not measured > 0:
        raise MatchingError(f"a measured sigma of {measured:g} can't be compared")
    return abs(predicted - measured) <= tolerance * measured


def largest(values):
    """(key, value) of the largest value, the first key in sorted order on a tie."""
    if not values:
        raise MatchingError("no values to reduce")
    return max(sorted(values.items()), key=lambda item: item[1])


def fitted_mismatch(fits, model):
    """The pair constants of a model, from the mismatch entries of the device fits."""
    entries = [entry for entry in fits.mismatch if isinstance(entry, dict) and entry.get("model") == model]
    if not entries:
        raise MatchingError(f"{fits.where}: no mismatch fit of {model}; run caybiastune fit {fits.kit}")
    try:
        return {name: float(entries[0][name]) for name in ("a_vt_mv_um", "a_beta_pct_um", "pairs")}
    except (KeyError, TypeError, ValueError) as error:
        raise MatchingError(f"{fits.where}: the mismatch fit of {model} is garbled: {error!r}") from None


def fits_slopes(fits, role, unit, offset, corners=CORNERS, temps=TEMPERATURES, codes=CODES):
    """{(corner, temp, code): gm/ID of a mirror device in 1/V}, 2 over the fits' 2 I_D / gm at its density."""
    found = {}
    try:
        length, width = handmodel.one_length(role), role.stacks[0][0].w
        for corner in corners:
            for temp in temps:
                for code in codes:
                    density = unit * (offset + code) / role.squares
                    overdrive, = fits.values(role.model, length, width, corner, temp, density, 0.0, ("two_id_over_gm_v",))
                    found[(corner, temp, code)] = 2 / overdrive
    except handmodel.HandModelError as error:
        raise MatchingError(str(error)) from None
    return found


def predict(kit_name, root=".", corners=CORNERS, temps=TEMPERATURES, codes=CODES):
    """Pair constants of M1, and {(corner, temp, code): gm/ID} and {(corner, temp, code): predicted sigma in %}.

    The sizes of M1 come from the committed cell netlist, and gm/ID and the pair constants from the device fits.
    """
    kit, cell, unit, offset = mirror_inputs(kit_name, root)
    try:
        first = devices.read_mirror(cell, kit)["M1"]
        fits = handmodel.load_fits(Path(root, "fits", f"{kit.name}.json"))
    except (devices.NetlistError, handmodel.HandModelError) as error:
        raise MatchingError(str(error)) from None
    constants = fitted_mismatch(fits, first.model)
    slopes = fits_slopes(fits, first, unit, offset, corners, temps, codes)
    sigmas = {point: predicted_sigma_pct(slope, constants["a_vt_mv_um"], constants["a_beta_pct_um"], first.gate_area)
              for point, slope in slopes.items()}
    return constants, slopes, sigmas


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caybiastune.matching",
                                     description="Predicts the mirror's copy error spread from the device fits "
                                                 "and holds it against the match bench.")
    parser.add_argument("kit")
    parser.add_argument("--part", choices=("mirror", "gm", "both"), default="both",
                        help="the mirror's copy error, the spread of gm, or both (default)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="gmfix samples of the spread of gm (default 40)")
    parser.add_argument("--first-seed", type=int, default=1, help="seed of the first gmfix sample (default 1)")
    parser.add_argument("--workers", type=int, default=4, help="gmfix runs side by side (default 4)")
    arguments = parser.parse_args(argv)
    failed = 0
    if arguments.part in ("mirror", "both"):
        failed = mirror_main(arguments)
    if arguments.part in ("gm", "both"):
        failed = gm_main(arguments) or failed
    return failed


def gm_main(arguments):
    """Print the spread of gm term by term and hold it against the gmfix samples; 1 where a figure leaves its band."""

    # Import here, since the spread of gm imports this module
    from . import gmfix, spread

    print(f"matching: predicting the spread of gm of {arguments.kit} term by term", flush=True)
    try:
        outside = spread.report(arguments.kit, arguments.samples, arguments.first_seed, arguments.workers,
                                log=lambda line: print(line, flush=True))
    except (kits.KitError, designs.DesignError, spread.SpreadError, gmfix.GmfixError, devices.NetlistError,
            MatchingError, ngspice.NgspiceError) as error:
        print(f"matching: error: {error}", file=sys.stderr)
        return 1
    return 1 if outside else 0


def mirror_main(arguments):
    """Print the mirror's predicted copy error against the match bench and the sizing rule's reserve."""
    try:
        # Predict from the device fits
        print(f"matching: predicting the spread from fits/{arguments.kit}.json", flush=True)
        constants, slopes, sigmas = predict(arguments.kit)
        print(f"matching: A_VT = {constants['a_vt_mv_um']:.3f} mV um, A_beta = {constants['a_beta_pct_um']:.4f} % um "
              f"for a pair of M1's device, from {constants['pairs']:.0f} pairs", flush=True)

        # Run the match bench over the samples
        measured = {}
        for temp in TEMPERATURES:
            print(f"matching: running the match bench at {temp} C, seeds 1 to {SAMPLES}", flush=True)
            errors = bench_errors(arguments.kit, temp=temp)
            for index, code in ((0, 0), (1, CODES[-1])):
                measured[(temp, code)] = spread((pair[index] for pair in errors.values()), f"code {code} at {temp} C")
        # Find the worst nominal error over the output range
        print(f"matching: sweeping the nominal copy error over headroom {LOWEST_HEADROOM} V to VDD - "
              f"{HIGHEST_HEADROOM_BELOW_VDD} V at {', '.join(CORNERS)}", flush=True)
        nominal = nominal_errors(arguments.kit)
    except (kits.KitError, designs.DesignError, MatchingError, ngspice.NgspiceError) as error:
        print(f"matching: error: {error}", file=sys.stderr)
        return 1

    # Print the comparison
    print("corner temp_c code gm_id_per_v predicted_sigma_pct bench_sigma_pct")
    for (corner, temp, code), sigma in sigmas.items():
        bench = f"{measured[(temp, code)]:.3f}" if corner == "tt" and (temp, code) in measured else "-"
        print(f"{corner} {temp} {code} {slopes[(corner, temp, code)]:.2f} {sigma:.3f} {bench}")
    point, sigma = largest(sigmas)
    print(f"matching: largest predicted sigma {sigma:.3f} % at {point[0]}, {point[1]} C, code {point[2]}")
    outside = [point for point, value in measured.items() if not agrees(sigmas[("tt", *point)], value)]
    print(f"matching: {len(measured) - len(outside)} of {len(measured)} bench spreads within 25 % of the prediction")

    # Print the sizing rule
    where, worst_nominal = largest(nominal)
    reserve = reserve_sigmas(worst_nominal, sigma)
    print(f"matching: worst nominal copy error {worst_nominal:.3f} % at {where[0]}, {where[1]} C, code {where[2]}")
    print(f"matching: reserve {reserve:.2f} sigma against the {RESERVE_SIGMAS} that the sizing rule keeps")
    return 1 if outside or reserve < RESERVE_SIGMAS else 0


if __name__ == "__main__":
    sys.exit(main())
