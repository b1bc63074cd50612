"""Process kits"""

import dataclasses
import os
import tomllib
from pathlib import Path


class KitError(ValueError):
    """An unknown kit, or a kit file that can't be read."""


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nfet: str
    pfet: str
    model_library: str
    corner_sections: dict
    vdd: float
    length_scale: str
    max_segment_l: float

    def library_line(self, corner):
        """The .lib line that loads one process corner."""
        if corner not in self.corner_sections:
            raise KitError(f"kit {self.name} has no corner {corner!r}; it has {', '.join(self.corner_sections)}")
        path = os.path.expandvars(self.model_library)
        return f".lib {path} {self.corner_sections[corner]}"

    def size(self, microns):
        """A length in the unit that the kit's models take."""
        return f"{microns:g}{self.length_scale}"


KITS = {
    "sky130": Kit(
        name="sky130",
        signoff_kit="sky130",
        nfet="sky130_fd_pr__nfet_01v8",
        pfet="sky130_fd_pr__pfet_01v8",
        model_library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        corner_sections={"tt": "tt", "ss": "ss", "ff": "ff"},
        vdd=1.8,
        # The combined library takes lengths in um.
        length_scale="",
        # The combined library has no bin above L = 20 um.
        max_segment_l=20.0,
    ),
    "sg13g2": Kit(
        name="sg13g2",
        signoff_kit="ihp-sg13g2",
        nfet="sg13_lv_nmos",
        pfet="sg13_lv_pmos",
        model_library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        corner_sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
        vdd=1.2,
        length_scale="u",
        max_segment_l=20.0,
    ),
}


def kit(name):
    """The kit of this name, or an error that names the known kits."""
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; the known kits are {', '.join(sorted(KITS))}") from None


def locked_corners(name, root="."):
    """The corners of the kit's specification, as (name, process, vdd, temp) rows."""
    path = Path(root, "signoff", f"cbt_{kit(name).name}.limits.toml")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: {error}") from None
    return [(entry["name"], entry["process"], entry["vdd"], entry["temp"]) for entry in table.get("corner", [])]
