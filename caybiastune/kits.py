"""Process kits"""

import dataclasses
import math
import os
import re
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
    switch_nfet: str
    switch_pfet: str
    model_library: str
    corner_sections: dict
    mismatch_sections: dict
    vdd: float
    vcm: float
    length_scale: str
    max_segment_l: float
    fit_density_a: tuple
    fit_points_per_decade: int
    fit_vsb_share: float
    vdsat_probe: str
    budget_unit_current_na: float
    current_probe: str = ""
    gm_models: tuple = ()
    triode_devices: tuple = ()
    triode_vds_v: tuple = (1e-3, 0.22)
    triode_points_per_decade: int = 12
    dac_fitted_models: tuple = ()
    thin_oxide_library: str = ""
    spiceinit: tuple = ()
    signoff_spiceinit: tuple = ()

    def spiceinit_lines(self):
        """Lines that a run folder's .spiceinit needs for this kit, with $PDK_ROOT filled in."""
        return [os.path.expandvars(line) for line in self.spiceinit]

    def library_line(self, corner, mismatch=False):
        """The .lib line that loads one process corner, with the mismatch models where asked."""
        sections = self.mismatch_sections if mismatch else self.corner_sections
        if corner not in sections:
            raise KitError(f"kit {self.name} has no corner {corner!r}{' with mismatch' * mismatch}; it has {', '.join(sections)}")
        path = os.path.expandvars(self.model_library)
        return f".lib {path} {sections[corner]}"

    def model_lines(self, corner, mismatch=False, thin_oxide=False):
        """The cards of one corner's library section, written out with whole paths, and the thin-oxide ones where asked.

        ngspice takes about 4 s to load a SKY130 section through .lib and about 0.3 s to load the same
        cards written out, so decks that run many times load them this way.
        """
        library, section = self.library_line(corner, mismatch).split()[1:]
        cards = list(_section_cards(Path(library), section))
        if thin_oxide and self.thin_oxide_library:
            cards += _section_cards(Path(os.path.expandvars(self.thin_oxide_library)), section)
        return cards

    def fit_densities(self):
        """The log-spaced grid of drain current per square, in A, on which the device fits are reported."""
        low, high = self.fit_density_a
        steps = round(math.log10(high / low) * self.fit_points_per_decade)
        return [float(f"{low * 10 ** (step / self.fit_points_per_decade):.6g}") for step in range(steps + 1)]

    def gm_model(self, role):
        """The device model of one role in cbt_gm, the kit's own NMOS or PMOS unless the kit names another."""
        if role not in GM_ROLES:
            raise KitError(f"cbt_gm has no device role {role!r}")
        return dict(self.gm_models).get(role) or (self.pfet if role in PMOS_ROLES else self.nfet)

    def is_pmos(self, model):
        """Whether a device of this kit is a PMOS."""
        return model in (self.pfet, self.switch_pfet)

    def triode_vds(self):
        """The log-spaced grid of drain-source voltage, in V, on which the triode fits are reported."""
        low, high = self.triode_vds_v
        steps = math.floor(math.log10(high / low) * self.triode_points_per_decade + 1e-9)
        return [float(f"{low * 10 ** (step / self.triode_points_per_decade):.6g}") for step in range(steps + 1)]

    def size(self, microns):
        """A length in the unit that the kit's models take."""
        return f"{microns:g}{self.length_scale}"


# Device roles of cbt_gm, and those that are PMOS by default
GM_ROLES = {"pair", "cascode", "amp_tail", "amp_input", "amp_load", "amp_cap", "division", "bias", "bias_nmos", "cmfb_input",
            "fold", "sink", "output_cap"}
PMOS_ROLES = {"amp_tail", "amp_input", "division", "bias", "fold"}

KITS = {
    "sky130": Kit(
        name="sky130",
        signoff_kit="sky130",
        nfet="sky130_fd_pr__nfet_01v8",
        pfet="sky130_fd_pr__pfet_01v8",
        switch_nfet="sky130_fd_pr__nfet_01v8",
        switch_pfet="sky130_fd_pr__pfet_01v8",
        model_library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        corner_sections={"tt": "tt", "ss": "ss", "ff": "ff"},
        mismatch_sections={"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"},
        vdd=1.8,
        # Common mode of the transconductor's inputs and outputs
        vcm=0.9,
        # The combined library takes lengths in um.
        length_scale="",
        # The combined library has no bin above L = 20 um.
        max_segment_l=20.0,
        # Drain current per square of the device fits, a decade beyond the mirror's 0.16 nA in M3 at code 0
        # and about 0.1 uA in M5 and M8 at code 63
        fit_density_a=(1e-11, 1e-6),
        fit_points_per_decade=6,
        # Reverse source-bulk biases of the fits up to this share of VDD, beyond M3 at either edge
        fit_vsb_share=0.6,
        # BSIM's own saturation voltage of one segment of a device in the mirror under test
        vdsat_probe="@m.xdut.{device}.m{model}[vdsat]",
        # Drain current of one device of the core under test, which ngspice names only in the schematic
        current_probe="@m.xdut.{device}.m{model}[id]",
        # I_u of the architecture's hand budget, used only where the kit has no design file yet
        budget_unit_current_na=0.5,
        # The planned triode pair and replica, five segments of 20 um, fitted in triode with the gate at VCM
        # The VDS grid runs from 1 mV to 0.215 V, past the largest VDS1 of 90 mV, which takes the density of the
        # pair to about 11 uA a square at tt and 27 C. The pair saturates near 0.28 V at ss and -40 C.
        triode_devices=(("sky130_fd_pr__nfet_01v8", 0.5, 20.0, 5),),
        # The sign-off runs the SKY130 models in ngspice's HSPICE mode, and a bench command that simulates a figure
        # of a row runs them the same way.
        signoff_spiceinit=("set ngbehavior=hsa",),
    ),
    "sg13g2": Kit(
        name="sg13g2",
        signoff_kit="ihp-sg13g2",
        # The bias devices are the thick-oxide ones. At the mirror's nanoamps a thin-oxide sg13_lv_pmos
        # loses about 0.3 pA per um2 of gate to tunnelling, about 4 % of 2 nA on the 420 um2 of gate that a
        # thin-oxide mirror had on its gate line, and an sg13_lv_nmos diode sits below saturation at ff and
        # 85 C. The thin-oxide devices switch.
        nfet="sg13_hv_nmos",
        pfet="sg13_hv_pmos",
        switch_nfet="sg13_lv_nmos",
        switch_pfet="sg13_lv_pmos",
        model_library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib",
        corner_sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
        mismatch_sections={"tt": "mos_tt_mismatch", "ss": "mos_ss_mismatch", "ff": "mos_ff_mismatch"},
        vdd=1.2,
        # Common mode of the transconductor's inputs and outputs, raised from VDD/2 for the thick-oxide input pair.
        # The doc page of cbt_gm sets the window from the pair's triode criterion at ss and -40 C and from the
        # division output's compliance at ff and 85 C.
        vcm=0.95,
        length_scale="u",
        max_segment_l=20.0,
        # Drain current per square of the device fits, a decade beyond M3 at code 0 and beyond M1 at code 63.
        # The top stays at 0.1 uA per square, because a 2/5 um sg13_hv_pmos at a source-bulk voltage of
        # 0.7 V reaches only 0.34 uA per square at ss and -40 C within the supply.
        fit_density_a=(1e-11, 1e-7),
        fit_points_per_decade=6,
        # M3 sits 0.7 V above its well at the upper edge at ss and -40 C, so the fits reach 0.7 VDD.
        fit_vsb_share=0.7,
        # PSP has no vdsat. Its vdss is the drain-source saturation voltage of the same model.
        vdsat_probe="@n.xdut.{device}.n{model}[vdss]",
        # PSP's drain current of one device of the core under test
        current_probe="@n.xdut.{device}.n{model}[ids]",
        budget_unit_current_na=0.4,
        # The specification names the thin-oxide devices, which only the DAC's switches and inverters use, so
        # the fits take them at the DAC's sizes. Their models sit in a library of their own.
        dac_fitted_models=("sg13_lv_nmos", "sg13_lv_pmos"),
        # Every device of cbt_gm is thick-oxide. A thin-oxide input pair tunnels through its gate, 0.64 nS an input
        # at tt and 27 C and 3.6 nS at ff and 85 C against a gm of 2 nS, which the section gain can't afford, so the
        # pair and the replica are sg13_hv_nmos at a VCM of 0.95 V. The compensation capacitors are PMOS gates to VDD,
        # inverted at their nodes.
        gm_models=(("amp_cap", "sg13_hv_pmos"), ("output_cap", "sg13_hv_pmos")),
        # The input pair, three segments of 0.6/17 um, fitted in triode with the gate at VCM. The replica equals it.
        triode_devices=(("sg13_hv_nmos", 0.6, 17.0, 3),),
        thin_oxide_library="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        # The PSP models of the kit are compiled OSDI modules that ngspice loads at start-up.
        spiceinit=("osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",),
    ),
}


def _section_cards(path, section):
    """The .param and .include cards of a library section, following the sections that it calls."""
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: can't be read: {error}") from None
    found = re.search(rf"(?ims)^[ \t]*\.lib[ \t]+{re.escape(section)}[ \t]*$(.*?)^[ \t]*\.endl\b", text)
    if not found:
        raise KitError(f"{path}: no section {section}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not words[0].startswith("."):
            if words and words[0].startswith("+"):
                raise KitError(f"{path}: section {section}: a continued card can't be written out")
            continue
        card = words[0].lower()
        if card == ".lib":
            yield from _section_cards(path.parent / words[1], words[2])
        elif card == ".include":
            yield f".include {path.parent / words[1]}"
        elif card == ".param":
            yield line.strip()
        else:
            raise KitError(f"{path}: section {section}: the card {words[0]} can't be written out")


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
