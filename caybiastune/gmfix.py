"""gm spread bench"""

import concurrent.futures
import re
import sys
import tempfile
from pathlib import Path

from . import design as designs
from . import halves, kits, loop, ports, section

# Codes of the bench besides the trimmed one, and the Vid steps of the gm bench
LOWEST_CODE = 0
HIGHEST_CODE = 63
STEP_V = 0.05

# Largest distance of XA and XB from XR, over six times the largest sigma of one amplifier's offset in any draw, 3.06 mV
# A state that the amplifiers do not hold, such as a cold start of SG13G2 that put XA at 96 mV with I_T at 0.16 nA,
# voids the run.
DRAIN_BOUND_V = 0.02

# Drains whose VDS1 each sample prints, by net of the flat core
DRAINS = {"xa": "x1.xgm.xa", "xb": "x1.xgm.xb", "xr": "x1.xgm.xr"}

# The replica's cascode as the schematic names it, whose drain current is I_T
REPLICA_DEVICE = "x1.xgm.mcr"

# Folder of the nominal node voltages that each run starts from, which make writes
GUESS_FOLDER = Path("build", "guesses")


class GmfixError(loop.LoopError):
    """A gmfix run that can't give its figures: a missing or garbled sweep, a wrong operating point or a gm not above zero."""


def codes(trimmed):
    """The bench's codes in rising order: 0, the trimmed code and 63."""
    if not LOWEST_CODE < trimmed < HIGHEST_CODE:
        raise GmfixError(f"the trimmed code {trimmed} must lie between {LOWEST_CODE} and {HIGHEST_CODE}")
    return (LOWEST_CODE, trimmed, HIGHEST_CODE)


def elements(cells, kit, reference_na, code=LOWEST_CODE, vid=0.0):
    """One core at a code with its outputs joined through Vjoin and Vid about VCM."""
    found = loop.supplies(kit, code, reference_na)
    found += [halves.Element("id", "v", ("inp", "inn"), value=f"dc {vid:g}"),
              halves.Element("inn", "e", ("inn", "vcm", "inp", "vcm"), value="-1"),
              halves.Element("join", "v", ("outp", "outn"), value="dc 0")]
    return found + loop.core(cells, kit, "x1.", ["iref1", *loop.BITS, "inp", "inn", "vcm", "outp", "outn", "vdd", halves.GROUND])


def device_probe(kit, name, model, quantity=None):
    """The vector of one quantity of a flat device, its drain current unless another is named, such as vth."""
    text = kit.current_probe.replace("xdut.{device}", "x{device}").format(device=halves.spice_name(name), model=model)
    return text if quantity is None else re.sub(r"\[\w+\]$", f"[{quantity}]", text)


def replica_probe(kit, circuit):
    """The vector of the replica's drain current, or '' where the netlist under test has no device of the schematic's name.

    An extracted core renumbers its devices (DR-28), so only a run of the schematic reads a device current.
    """
    if not any(element.kind == "mos" and element.name == REPLICA_DEVICE for element in circuit):
        return ""
    model = next(element.model for element in circuit if element.name == REPLICA_DEVICE)
    return device_probe(kit, REPLICA_DEVICE, model)


def code_lines(kit, code):
    """The control lines that put a code on D0 to D5."""
    return [f"alter v{bit} dc = {kit.vdd if code >> index & 1 else 0:g}" for index, bit in enumerate(loop.BITS)]


def sweep_name(code):
    """The file of one code's sweep."""
    return f"gmfix_code{code}.dat"


def deck(header, circuit, code, probe, nodesets=None):
    """gm and the drains at one code, the replica's current too where probe names it, started from the nodesets."""
    columns = ["i(vjoin)", *(f"v({halves.spice_name(net)})" for net in DRAINS.values())]
    if probe:
        columns.append(probe)
    lines = loop.opening(f"gmfix bench at code {code}", header, circuit, nodesets)
    lines += [".control", "set wr_singlescale"]
    if probe:
        lines.append(f"save all {probe}")
    lines += [f"dc vid {-STEP_V:g} {STEP_V:g} {2 * STEP_V:g}", f"wrdata {sweep_name(code)} {' '.join(columns)}",
              f"echo gmfix bench: stepped code {code}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_code(text, where, with_current):
    """{gm_s, xa_v, xb_v, xr_v[, replica_a]} of one code's sweep, the drains and the current averaged over both steps."""
    columns = 4 + with_current
    rows = loop.read_rows(text, columns, where, error=GmfixError)
    steps = [round(row[0], 9) for row in rows]
    if steps != [round(-STEP_V, 9), round(STEP_V, 9)]:
        raise GmfixError(f"{where}: the sweep holds vid = {', '.join(f'{step:g}' for step in steps)} V, "
                         f"not {-STEP_V:g} and {STEP_V:g} V")
    for row in rows:
        for name, drain in (("XA", row[2]), ("XB", row[3])):
            if abs(drain - row[4]) > DRAIN_BOUND_V:
                raise GmfixError(f"{where}: {name} rests {1e3 * (drain - row[4]):+.2f} mV from XR at vid = {row[0]:g} V, "
                                 f"a wrong operating point")
    gm = (rows[1][1] - rows[0][1]) / (2 * STEP_V)
    if not gm > 0:
        raise GmfixError(f"{where}: gm of {gm:g} S must be above zero")
    names = ["xa_v", "xb_v", "xr_v"] + ["replica_a"] * with_current
    found = {"gm_s": gm}
    for index, name in enumerate(names, 2):
        found[name] = (rows[0][index] + rows[1][index]) / 2
    if with_current:
        found["replica_a"] = abs(found["replica_a"])
    return found


def figure_lines(values, trimmed):
    """The bench's figures: gm at the trimmed code, the tuning ratio, and per code gm, the three VDS1 and I_T."""
    if LOWEST_CODE not in values or HIGHEST_CODE not in values or trimmed not in values:
        raise GmfixError(f"the run lacks code {LOWEST_CODE}, {trimmed} or {HIGHEST_CODE}")
    lines = [f"gm_ns = {1e9 * values[trimmed]['gm_s']:.6g}",
             f"gm_ratio = {values[HIGHEST_CODE]['gm_s'] / values[LOWEST_CODE]['gm_s']:.6g}"]
    for code, found in sorted(values.items()):
        lines += [f"gm_code{code}_ns = {1e9 * found['gm_s']:.6g}",
                  *(f"vds1_{name}_code{code}_mv = {1e3 * found[f'{name}_v']:.6g}" for name in DRAINS)]
        if "replica_a" in found:
            lines.append(f"replica_current_code{code}_na = {1e9 * found['replica_a']:.6g}")
    return lines + [f"code = {trimmed}"]


def measure(kit, cells, header, folder, trimmed, reference_na, guesses=None, log=print):
    """{code: figures of that code} at codes 0, trimmed and 63, one run a code.

    guesses maps a code to the node voltages of the nominal core there. ngspice takes about 950 Newton iterations
    for a cold operating point of the SG13G2 core and about 20 from such a guess, and its cold point costs the
    same again after every alter, so each code runs as a deck of its own with its own nodesets.
    """
    values = {}
    for code in codes(trimmed):
        circuit = elements(cells, kit, reference_na, code)
        probe = replica_probe(kit, circuit)
        if not probe and code == LOWEST_CODE:
            log(f"gmfix bench: the netlist under test has no device {REPLICA_DEVICE}, so I_T is not read")
        point = (guesses or {}).get(code)
        nodesets = loop.nodesets_for(point, circuit) if point else None
        where = Path(folder) / "gmfix" / f"code{code}"
        text = loop.simulate(deck(header, circuit, code, probe, nodesets), where, [sweep_name(code)], kit)[sweep_name(code)]
        values[code] = read_code(text, where / sweep_name(code), bool(probe))
        log(f"gmfix bench: code {code}, gm {1e9 * values[code]['gm_s']:.4f} nS, VDS1 {1e3 * values[code]['xr_v']:.3f} mV "
            f"at XR, {'from guesses' if nodesets else 'cold'}")
    return values


def guess_path(root, kit, temp, code):
    """The file of the nominal node voltages of one code and temperature, under build/."""
    return Path(root, GUESS_FOLDER, kit.name, f"gmfix_{temp:g}c_code{code}.txt".replace("-", "minus"))


def nominal_points(kit, cells, header, folder, trimmed, reference_na):
    """{code: node voltages} of the core without mismatch at Vid = -50 mV, the first point of each sweep."""
    return {code: loop.operating_point(elements(cells, kit, reference_na, code, -STEP_V), kit, header,
                                       Path(folder) / f"guess_code{code}", f"gmfix guess at code {code}")
            for code in codes(trimmed)}


def write_guesses(kit_name, root=".", temps=(-40, 27, 85), log=print):
    """Write the nominal node voltages of the committed core at tt, each temperature and code, under build/guesses."""
    kit, cells, trimmed, reference_na = sample_inputs(kit_name, root)
    written = []
    with tempfile.TemporaryDirectory(prefix="caybiastune-guesses-") as scratch:
        for temp in temps:
            header = loop.write_header(kit, "tt", temp, Path(scratch, f"{temp:g}"), root=root)
            points = nominal_points(kit, cells, header, Path(scratch, f"{temp:g}"), trimmed, reference_na)
            for code, point in points.items():
                path = guess_path(root, kit, temp, code)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in sorted(point.items())))
                written.append(path)
            log(f"gmfix guesses: {kit.name} at {temp:g} C, codes {', '.join(map(str, points))}")
    return written


def read_guesses(root, kit, temp, trimmed, log=print):
    """{code: node voltages} from build/guesses, or None where a file is missing, so that the runs start cold."""
    found = {}
    for code in codes(trimmed):
        path = guess_path(root, kit, temp, code)
        if not path.is_file():
            log(f"gmfix bench: no {path}; the runs start cold (make writes the guesses)")
            return None
        found[code] = loop.read_printed(path.read_text(), path)
    return found


def run(kit_name, environment):
    """Run the gmfix bench under signoff at its corner point and sample, and return its figure lines."""
    kit, trimmed, reference_na, cells = section.corner_inputs(kit_name, environment, "gmfix", error=GmfixError)
    log = lambda line: print(line, file=sys.stderr, flush=True)
    guesses = read_guesses(".", kit, float(environment.get("SIGNOFF_TEMP", 27)), trimmed, log=log)
    values = measure(kit, cells, environment["SIGNOFF_HEADER"], environment["SIGNOFF_DIR"], trimmed, reference_na,
                     guesses, log=log)
    return figure_lines(values, trimmed)


def sample_inputs(kit_name, root="."):
    """(kit, cells, trimmed code, IREF in nA) from the committed netlists and design file."""
    kit = kits.kit(kit_name)
    sizes = designs.load(kit.name, root)
    try:
        cells = ports.committed_cells(kit, root)
    except OSError as error:
        raise GmfixError(f"{kit.name}: the committed netlists can't be read: {error!r}") from None
    return kit, cells, section.corner_code(sizes.get("trim", {}), "tt"), sizes["dac"]["reference_current_na"]


def samples(kit_name, seeds, folder, temp=27, root=".", workers=4, log=print):
    """{seed: {code: figures}} of the committed core at tt, one mismatch sample a seed, workers runs side by side."""
    kit, cells, trimmed, reference_na = sample_inputs(kit_name, root)

    # Start every seed from the nominal core
    header = loop.write_header(kit, "tt", temp, Path(folder, "nominal"), root=root)
    guesses = nominal_points(kit, cells, header, Path(folder, "nominal"), trimmed, reference_na)

    # Run one seed in its own folder
    def one(seed):
        where = Path(folder, f"seed_{seed}")
        header = loop.write_header(kit, "tt", temp, where, root=root, seed=seed)
        return measure(kit, cells, header, where, trimmed, reference_na, guesses, log=lambda line: None)

    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for seed, values in zip(seeds, pool.map(one, seeds)):
            found[seed] = values
            log(f"gmfix samples: seed {seed}, gm {1e9 * values[trimmed]['gm_s']:.4f} nS at code {trimmed}")
    return found, trimmed


def main(argv=None):
    return loop.command_main("gmfix", "gm of cbt_core at codes 0, trimmed and 63 in one mismatch sample.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
