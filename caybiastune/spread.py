"""Spread of gm"""

import dataclasses
import math
import re
import statistics
import tempfile
from pathlib import Path

from . import design as designs
from . import gmfix, handmodel, loop, matching, ngspice

# Stacks of one core whose mismatch the prediction counts, by flat name without the segment suffix
ROLES = {
    "dac": "x1.xbias.xdac.r_1",
    "mirror": "x1.xbias.xmirror.m1_1",
    "replica": "x1.xgm.m1r",
    "pair": "x1.xgm.m1a",
    "amp_input": "x1.xgm.ixa",
    "amp_load": "x1.xgm.loa",
    "division": "x1.xgm.d1a_1",
}

# Roles whose gm/ID the diode deck measures, all of them in saturation
SATURATED = ("dac", "mirror", "amp_input", "amp_load", "division")

# Relative current step that gives ID/gm
STEP = 1.01

# Band of a sigma from 40 samples against its prediction, the 0.05 % and 99.95 % points of the chi distribution
# with 39 degrees of freedom (DR-25)
BAND_SAMPLES = 40
BAND_LOW = 0.65
BAND_HIGH = 1.39

# Normal point of a two-sided 99.9 % band, for the correlation of the two offsets through Fisher's transform
CORRELATION_POINT = 3.2905

# Terms of the prediction in print order
TERMS = ("dac", "mirror", "replica", "pair", "offset_a", "offset_b", "common", "division")


class SpreadError(ValueError):
    """A prediction or comparison that can't be made: a missing fit, device or sample, or a garbled run."""


@dataclasses.dataclass(frozen=True)
class Stack:
    """Series segments of one device, with the flat names of its top and bottom segment."""
    model: str
    w: float
    l: float
    segments: int
    top: str
    bottom: str

    @property
    def area(self):
        """Gate area of the whole stack in um2."""
        return self.w * self.l * self.segments


def size(value, key):
    """A W or L in um from an element's value, such as 'w=0.6u l=20u' or 'w=0.5 l=20'."""
    found = re.search(rf"\b{key}=([0-9.eE+-]+)(u?)\b", value)
    if not found:
        raise SpreadError(f"no {key.upper()} in {value!r}")
    return float(found.group(1))


def stack(circuit, base):
    """The stack named base in a flat circuit: one element of that name, or segments base_s1 to base_sN."""
    found = {element.name: element for element in circuit if element.kind == "mos"}
    if base in found:
        names = [base]
    else:
        names = []
        while f"{base}_s{len(names) + 1}" in found:
            names.append(f"{base}_s{len(names) + 1}")
    if not names:
        raise SpreadError(f"the core has no device {base}")
    segments = [found[name] for name in names]
    shapes = {(element.model, size(element.value, "w"), size(element.value, "l")) for element in segments}
    if len(shapes) != 1:
        raise SpreadError(f"{base} mixes segment sizes {sorted(shapes)}")
    model, w, l = shapes.pop()
    return Stack(model, w, l, len(names), names[0], names[-1])


def stacks(circuit):
    """{role: Stack} of one core."""
    return {role: stack(circuit, base) for role, base in ROLES.items()}


def geometry_constants(table, device, kit_name):
    """{a_vt_mv_um, a_beta_pct_um} fitted at a stack's own width, length and segments (DR-22), from geometry_mismatch."""
    entries = table.get("entries", []) if isinstance(table, dict) else []
    for entry in entries:
        try:
            if (entry["model"], float(entry["w"]), float(entry["l"]), int(entry["segments"])) == \
                    (device.model, device.w, device.l, device.segments):
                return {"a_vt_mv_um": float(entry["a_vt_mv_um"]), "a_beta_pct_um": float(entry["a_beta_pct_um"])}
        except (KeyError, TypeError, ValueError) as error:
            raise SpreadError(f"fits of {kit_name}: a geometry mismatch entry is garbled: {error!r}") from None
    raise SpreadError(f"fits of {kit_name}: no mismatch fit of {device.model} W={device.w:g} L={device.l:g} "
                      f"x{device.segments}; run caybiastune fit {kit_name} --geometries")


def operating_deck(kit, header, circuit, devices, bench_codes):
    """Prints at each code VDS1 of the replica, its bottom segment's threshold and the current of every stack."""
    lines = loop.opening("spread operating points", header, circuit)
    lines += [".control"]
    replica = devices["replica"]
    for code in bench_codes:
        vectors = ["v(x1_xgm_xr)", gmfix.device_probe(kit, replica.bottom, replica.model, "vth"),
                   *(gmfix.device_probe(kit, devices[role].top, devices[role].model) for role in ROLES)]
        lines += [*gmfix.code_lines(kit, code), "alter vid dc = 0", "op", f"print {' '.join(vectors)} > op_code{code}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_operating(text, kit, devices, where):
    """(VDS1 of the replica in V, its threshold in V, {role: current in A}) from one code's print."""
    printed = loop.read_printed(text, where)
    replica = devices["replica"]
    names = {"xr": "v(x1_xgm_xr)", "vth": gmfix.device_probe(kit, replica.bottom, replica.model, "vth").lower(),
             **{role: gmfix.device_probe(kit, devices[role].top, devices[role].model).lower() for role in ROLES}}
    missing = [name for name in names.values() if name not in printed]
    if missing:
        raise SpreadError(f"{where}: the print lacks {', '.join(missing)}")
    currents = {role: abs(printed[names[role]]) for role in ROLES}
    if not all(value > 0 for value in currents.values()):
        raise SpreadError(f"{where}: a stack carries no current: {currents}")
    return printed[names["xr"]], printed[names["vth"]], currents


def diode_deck(kit, header, devices, currents):
    """Each saturated stack as a diode at its operating current, and again 1 % above it."""
    lines = [f"* gm over ID of the stacks", f".include {header}", f"Vdd vdd 0 {kit.vdd:g}", "Vscale scale 0 1"]
    nodes = []
    for role in SATURATED:
        device = devices[role]
        rail = "vdd" if kit.is_pmos(device.model) else "0"
        node = f"g_{role}"
        nodes.append(node)
        feed = f"G{role} {node} 0 scale 0 {currents[role]:.6e}" if rail == "vdd" else f"G{role} vdd {node} scale 0 {currents[role]:.6e}"
        lines.append(feed)
        for segment in range(device.segments):
            drain = node if segment == 0 else f"{node}_{segment}"
            source = rail if segment == device.segments - 1 else f"{node}_{segment + 1}"
            lines.append(f"X{role}_{segment} {drain} {node} {source} {rail} {device.model} "
                         f"W={kit.size(device.w)} L={kit.size(device.l)}")
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "set appendwrite"]
    for scale in (1, STEP):
        lines += [f"alter vscale dc = {scale}", "op", f"wrdata diodes.dat {' '.join(f'v({node})' for node in nodes)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def gm_over_id(kit, header, devices, currents, folder):
    """{role: gm/ID in 1/V} of the saturated stacks at their operating currents."""
    deck, nodes = diode_deck(kit, header, devices, currents)
    text = ngspice.run(deck, folder, ["diodes.dat"], kit, init=kit.signoff_spiceinit)["diodes.dat"]
    rows = ngspice.value_rows(text, len(nodes), "diodes.dat")
    if len(rows) != 2:
        raise SpreadError(f"{folder}/diodes.dat: {len(rows)} operating points, where the deck writes two")
    found = {}
    for index, role in enumerate(SATURATED):
        step = abs(rows[1][index] - rows[0][index])
        if not step > 0:
            raise SpreadError(f"{folder}/diodes.dat: the gate of {role} does not move with its current")
        found[role] = math.log(STEP) / step
    return found


def single(constant, area):
    """Sigma of one device from a pair constant and the device's area: the pair's sigma over root 2."""
    return constant / math.sqrt(2 * area)


def terms(point, constants, devices, sizes):
    """{term: relative sigma} and the offset of one amplifier in V, at one code's operating point.

    point holds xr (V), overdrive (V), code, and gm_id {role: 1/V}. The pair constants are those of a
    difference of two devices, so a single device's sigma is the constant over root 2 and root area.
    """
    xr, overdrive, gm_id = point["xr"], point["overdrive"], point["gm_id"]
    if not overdrive > xr > 0:
        raise SpreadError(f"VDS1 of {1e3 * xr:.3f} mV must lie between zero and the overdrive of {1e3 * overdrive:.1f} mV")
    units = sizes["dac"]["offset_units"] + point["code"]
    references = sizes["dac"]["reference_current_na"] / sizes["dac"]["unit_current_na"]
    vt = lambda role: constants[role]["a_vt_mv_um"] * 1e-3
    beta = lambda role: constants[role]["a_beta_pct_um"] / 100

    # DAC: the code's units against the reference units
    dac_unit = math.hypot(gm_id["dac"] * single(vt("dac"), devices["dac"].area), single(beta("dac"), devices["dac"].area))
    found = {"dac": dac_unit * math.sqrt(1 / units + 1 / references)}

    # Mirror: M1 against M2, each of its units
    mirror_area = devices["mirror"].area * sizes["mirror"]["units"]
    found["mirror"] = matching.predicted_sigma_pct(gm_id["mirror"], constants["mirror"]["a_vt_mv_um"],
                                                   constants["mirror"]["a_beta_pct_um"], mirror_area) / 100

    # Replica in triode: I_T and its own Vt and beta move VDS1 by the factor k
    gain = (overdrive - xr / 2) / (overdrive - xr)
    replica_area = devices["replica"].area
    found["replica"] = gain * math.hypot(single(vt("replica"), replica_area) / (overdrive - xr / 2),
                                         single(beta("replica"), replica_area))
    current = math.hypot(found["dac"], found["mirror"])
    found["it_gain"] = gain
    found["xr"] = math.hypot(gain * current, found["replica"])

    # Pair's triode slope, averaged over both sides
    found["pair"] = single(beta("pair"), devices["pair"].area) / math.sqrt(2)

    # Amplifier offset: inputs, loads through their gm ratio, and the beta terms through ID/gm of the inputs
    inputs, loads = devices["amp_input"].area, devices["amp_load"].area
    ratio = gm_id["amp_load"] / gm_id["amp_input"]
    offset = math.sqrt((vt("amp_input") / math.sqrt(inputs)) ** 2 + (ratio * vt("amp_load") / math.sqrt(loads)) ** 2
                       + (beta("amp_input") / math.sqrt(inputs) / gm_id["amp_input"]) ** 2
                       + (beta("amp_load") / math.sqrt(loads) / gm_id["amp_input"]) ** 2)
    found["offset_v"] = offset
    found["offset_a"] = found["offset_b"] = offset / xr / 2
    found["common"] = 0.0

    # Division mirrors: the output unit against the N input units, averaged over both sides
    division = math.hypot(gm_id["division"] * single(vt("division"), devices["division"].area),
                          single(beta("division"), devices["division"].area))
    found["division"] = division * math.sqrt(1 + 1 / sizes["gm"]["division"]) / math.sqrt(2)

    # Total: VDS1 of the replica is common to both sides
    found["gm"] = math.sqrt(found["xr"] ** 2 + found["pair"] ** 2 + found["offset_a"] ** 2 + found["offset_b"] ** 2
                            + found["common"] ** 2 + found["division"] ** 2)
    return found


def predict(kit_name, root=".", folder=None, log=print):
    """{code: terms} at codes 0, trimmed and 63, from the committed netlists, the design file and the fits."""
    kit, cells, trimmed, reference_na = gmfix.sample_inputs(kit_name, root)
    sizes = designs.load(kit.name, root)
    try:
        fits = handmodel.load_fits(Path(root, "fits", f"{kit.name}.json"))
    except handmodel.HandModelError as error:
        raise SpreadError(str(error)) from None
    circuit = gmfix.elements(cells, kit, reference_na)
    devices = stacks(circuit)
    constants = {role: geometry_constants(fits.geometry_mismatch, device, kit.name) for role, device in devices.items()}
    bench_codes = gmfix.codes(trimmed)

    with tempfile.TemporaryDirectory(prefix="caybiastune-spread-") as scratch:
        where = Path(folder or scratch)
        header = loop.write_header(kit, "tt", 27, where, root=root)
        outputs = [f"op_code{code}.txt" for code in bench_codes]
        log(f"spread: operating points of {kit.name} at codes {', '.join(map(str, bench_codes))}")
        texts = loop.simulate(operating_deck(kit, header, circuit, devices, bench_codes), where / "op", outputs, kit)
        found = {}
        for code, name in zip(bench_codes, outputs):
            xr, threshold, currents = read_operating(texts[name], kit, devices, where / "op" / name)
            gm_id = gm_over_id(kit, header, devices, currents, where / f"diodes_code{code}")
            point = {"xr": xr, "overdrive": kit.vcm - threshold, "code": code, "gm_id": gm_id}
            found[code] = terms(point, constants, devices, sizes) | {"vds1_v": xr, "overdrive_v": kit.vcm - threshold,
                                                                     "gm_id": gm_id}
    return found, trimmed, devices, constants


# Samples ------------------------------------------------------------------------------------------------------------

def measured(values, codes):
    """{code: {xa_mv, xb_mv, xr, gm, correlation, common_mv}} sigmas of the samples; xr and gm relative to their mean."""
    if len(values) < 3:
        raise SpreadError(f"{len(values)} samples, at least three are needed")
    found = {}
    for code in codes:
        try:
            rows = [sample[code] for sample in values.values()]
            offsets_a = [1e3 * (row["xa_v"] - row["xr_v"]) for row in rows]
            offsets_b = [1e3 * (row["xb_v"] - row["xr_v"]) for row in rows]
            drains = [row["xr_v"] for row in rows]
            gms = [row["gm_s"] for row in rows]
        except KeyError as error:
            raise SpreadError(f"a sample lacks {error} at code {code}") from None
        covariance = statistics.covariance(offsets_a, offsets_b)
        found[code] = {"xa_mv": statistics.stdev(offsets_a), "xb_mv": statistics.stdev(offsets_b),
                       "xr": statistics.stdev(drains) / statistics.fmean(drains),
                       "gm": statistics.stdev(gms) / statistics.fmean(gms),
                       "correlation": statistics.correlation(offsets_a, offsets_b),
                       "common_mv": math.copysign(math.sqrt(abs(covariance)), covariance)}
    return found


def correlation_bound(samples):
    """The largest correlation of two independent offsets that samples reach in 99.9 % of draws."""
    if samples < 4:
        raise SpreadError(f"{samples} samples can't bound a correlation")
    return math.tanh(CORRELATION_POINT / math.sqrt(samples - 3))


def inside(measured_sigma, predicted_sigma, low=BAND_LOW, high=BAND_HIGH):
    """Whether a measured sigma lies in the band of its prediction."""
    if not predicted_sigma > 0:
        raise SpreadError(f"a predicted sigma of {predicted_sigma:g} can't hold a band")
    return low <= measured_sigma / predicted_sigma <= high


def comparisons(predicted, sampled, samples):
    """Rows (code, quantity, predicted, measured, inside) of the prediction against the samples (DR-25).

    The sigmas of XA - XR and XB - XR are in mV, those of XR and gm relative to their mean, and the
    correlation of the two offsets stands in for the common term, whose prediction is zero.
    """
    rows = []
    bound = correlation_bound(samples)
    for code, terms_at in predicted.items():
        if code not in sampled:
            raise SpreadError(f"the samples lack code {code}")
        got = sampled[code]
        for quantity, value in (("xa_mv", 1e3 * terms_at["offset_v"]), ("xb_mv", 1e3 * terms_at["offset_v"]),
                                ("xr", terms_at["xr"]), ("gm", terms_at["gm"])):
            rows.append((code, quantity, value, got[quantity], inside(got[quantity], value)))
        rows.append((code, "correlation", 0.0, got["correlation"], abs(got["correlation"]) <= bound))
    return rows


def largest_term(terms_at):
    """(term, sigma) of the largest term of one code, the first in print order on a tie."""
    if not terms_at:
        raise SpreadError("no terms to reduce")
    missing = [term for term in TERMS if term not in terms_at]
    if missing:
        raise SpreadError(f"the prediction lacks {', '.join(missing)}")
    return max(((term, terms_at[term]) for term in TERMS), key=lambda item: item[1])


# Report -------------------------------------------------------------------------------------------------------------

def prediction_lines(predicted):
    """The prediction's table, term by term at each code, in % of gm."""
    lines = ["code vds1_mv " + " ".join(f"{term}_pct" for term in TERMS) + " xr_pct gm_pct offset_mv largest"]
    for code, found in predicted.items():
        term, _ = largest_term(found)
        lines.append(f"{code} {1e3 * found['vds1_v']:.3f} " + " ".join(f"{100 * found[term]:.3f}" for term in TERMS)
                     + f" {100 * found['xr']:.3f} {100 * found['gm']:.3f} {1e3 * found['offset_v']:.3f} {term}")
    return lines


def comparison_lines(rows, sampled, samples):
    """The prediction against the samples, a row each, with the common term that the covariance gives."""
    lines = [f"code quantity predicted measured ratio verdict (band {BAND_LOW} to {BAND_HIGH}, "
             f"|correlation| at most {correlation_bound(samples):.3f})"]
    for code, quantity, predicted, got, within in rows:
        ratio = f"{got / predicted:.3f}" if predicted else "-"
        lines.append(f"{code} {quantity} {predicted:.4g} {got:.4g} {ratio} {'inside' if within else 'OUTSIDE'}")
    for code, found in sampled.items():
        lines.append(f"spread: code {code}: offset common to both amplifiers {found['common_mv']:.3f} mV "
                     f"(signed root of the covariance of XA - XR and XB - XR)")
    return lines


def report(kit_name, samples=BAND_SAMPLES, first_seed=1, workers=4, root=".", folder=None, log=print):
    """Print the prediction and hold it against gmfix samples at tt and 27 C; return the rows outside their bands."""
    with tempfile.TemporaryDirectory(prefix="caybiastune-gmfix-") as scratch:
        where = Path(folder or scratch)
        predicted, trimmed, devices, constants = predict(kit_name, root, where / "prediction", log=log)
        for line in prediction_lines(predicted):
            log(line)
        seeds = list(range(first_seed, first_seed + samples))
        log(f"spread: running the gmfix bench at tt and 27 C, seeds {seeds[0]} to {seeds[-1]}, {workers} at a time")
        values, _ = gmfix.samples(kit_name, seeds, where / "samples", root=root, workers=workers, log=lambda line: None)
    sampled = measured(values, list(predicted))
    rows = comparisons(predicted, sampled, samples)
    for line in comparison_lines(rows, sampled, samples):
        log(line)
    ratios = {seed: value[gmfix.HIGHEST_CODE]["gm_s"] / value[gmfix.LOWEST_CODE]["gm_s"] for seed, value in values.items()}
    seed = min(ratios, key=lambda key: (ratios[key], key))
    log(f"spread: least tuning ratio {ratios[seed]:.3f} at seed {seed}")
    outside = [row for row in rows if not row[4]]
    log(f"spread: {len(rows) - len(outside)} of {len(rows)} figures inside their bands")
    return outside
