"""Design files"""

import tomllib
from pathlib import Path

from . import kits


class DesignError(ValueError):
    """A design file that is missing, garbled or incomplete."""


# Keys of each section, with their kind
SCHEMA = {
    "dac": {
        "reference_current_na": float, "unit_current_na": float, "offset_units": int,
        "source_w": float, "source_l": float, "source_segments": int,
        "switch_w": float, "switch_l": float,
        "inverter_nmos_w": float, "inverter_pmos_w": float, "inverter_l": float,
        "keep_units": int, "dump_units": int, "dump_w": float, "dump_l": float, "dump_segments": int,
    },
    "mirror": {
        "units": int, "unit_w": float, "unit_l": float, "unit_segments": int,
        "cascode_units": int, "cascode_w": float, "cascode_l": float, "cascode_segments": int,
        "feed_units": int, "feed_w": float, "feed_l": float, "feed_segments": int,
        "turn_units": int, "turn_w": float, "turn_l": float, "turn_segments": int,
    },
    "gm": {
        "division": int, "pair_w": float, "pair_l": float, "pair_segments": int, "replica_segments": int,
        "cascode_w": float, "cascode_l": float, "cascode_segments": int,
        "amp_tail_w": float, "amp_tail_segments": int, "amp_input_w": float, "amp_input_l": float, "amp_input_segments": int,
        "amp_load_w": float, "amp_load_l": float, "amp_load_segments": int,
        "amp_cap_w": float, "amp_cap_l": float,
        "division_w": float, "division_l": float, "division_segments": int,
        "division_cascode_w": float, "division_cascode_l": float, "division_vb_w": float,
        "bias_w": float, "bias_segments": int, "bias_nmos_w": float, "bias_nmos_l": float, "bias_nmos_segments": int, "vb_feed_units": int,
        "cmfb_tail_units": int, "cmfb_input_w": float, "cmfb_input_l": float, "cmfb_input_segments": int, "cmfb_reference_units": int,
        "cmfb_fold_w": float, "cmfb_fold_l": float,
        "sink_w": float, "sink_l": float, "sink_segments": int, "sink_diode_units": int, "sink_units": int,
        "output_cap_w": float, "output_cap_l": float, "output_cap_units": int,
    },
    "trim": {"code": int, "code_ss": int, "code_ff": int},
}

# Sections that a kit may leave out until its cells are drawn
LATER = {"gm", "trim"}


def load(kit_name, root="."):
    """The design of one kit as a dict, after every key has been checked."""
    kit = kits.kit(kit_name)
    path = Path(root, "design", f"{kit.name}.toml")

    # Read the file
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no design file for kit {kit.name}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: can't be read: {error}") from None
    if table.get("kit") != kit.name:
        raise DesignError(f"{path}: kit: must be {kit.name!r}, found {table.get('kit')!r}")

    # Check each section and key
    design = {"kit": kit.name}
    for section, keys in SCHEMA.items():
        given = table.get(section)
        if given is None and section in LATER:
            continue
        if not isinstance(given, dict):
            raise DesignError(f"{path}: [{section}]: the section is missing")
        if unknown := sorted(set(given) - set(keys)):
            raise DesignError(f"{path}: {section}.{unknown[0]}: unknown key")
        design[section] = {key: _value(path, f"{section}.{key}", given.get(key), kind) for key, kind in keys.items()}

    # Keep every segment inside the model bins
    for section in SCHEMA:
        for key, length in design.get(section, {}).items():
            if key.endswith("_l") and length > kit.max_segment_l:
                raise DesignError(f"{path}: {section}.{key}: {length} um is longer than the {kit.max_segment_l} um segment that the "
                                  f"{kit.name} models take; use more segments")

    # Keep the trimmed codes inside the DAC
    for key, code in design.get("trim", {}).items():
        if code > 63:
            raise DesignError(f"{path}: trim.{key}: must be a code from 1 to 63, found {code}")

    # Make IREF a whole number of reference units
    dac = design["dac"]
    units = dac["reference_current_na"] / dac["unit_current_na"]
    if abs(units - round(units)) > 1e-9 * units:
        raise DesignError(f"{path}: dac.reference_current_na: {dac['reference_current_na']:g} nA is not a whole number of "
                          f"{dac['unit_current_na']:g} nA units")
    dac["reference_units"] = round(units)
    return design


def _value(path, where, value, kind):
    """One checked number."""
    if value is None:
        raise DesignError(f"{path}: {where}: missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        raise DesignError(f"{path}: {where}: must be {'a whole number' if kind is int else 'a number'}, found {value!r}")
    if value <= 0:
        raise DesignError(f"{path}: {where}: must be above zero, found {value!r}")
    return kind(value)
