"""Kits, design files and rendering"""

import re
from pathlib import Path

import pytest

from caybiastune import cli, design, kits, netlist

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_kit_names_the_known_kits():
    print("checking the error for kit nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'.*sg13g2, sky130"):
        kits.kit("nokit")


def test_unknown_kit_on_the_command_line(capsys):
    print("checking caybiastune netlist nokit")
    assert cli.main(["netlist", "nokit"]) == 2
    assert "sg13g2, sky130" in capsys.readouterr().err


@pytest.mark.parametrize("kit_name, references", [("sky130", 20), ("sg13g2", 25)])
def test_design_file_loads(kit_name, references):
    print(f"loading design/{kit_name}.toml")
    loaded = design.load(kit_name, ROOT)
    assert loaded["mirror"]["units"] >= 1
    assert loaded["dac"]["offset_units"] >= 1

    # Count IREF over I_u as the reference units
    assert loaded["dac"]["reference_units"] == references


def test_sg13g2_cells_take_thick_oxide_bias_devices():
    print("checking the device of each part of the SG13G2 DAC and mirror")
    texts = netlist.render("sg13g2", ROOT)
    dac = texts[Path("cells", "sg13g2", "cbt_dac.spice")]
    mirror = texts[Path("cells", "sg13g2", "cbt_mirror.spice")]
    # Key each device by its instance, without the suffix of a segment in a stack
    models = {re.sub(r"_s\d+$", "", line.split()[0]): line.split()[5] for line in (dac + mirror).splitlines() if line.startswith("X")}
    assert models["XR_1"] == models["XU5_32"] == models["XKEEP_1"] == "sg13_hv_nmos"
    assert models["XD_1"] == models["XM1_1"] == models["XM3_1"] == "sg13_hv_pmos"
    assert models["XM8_1"] == "sg13_hv_nmos"
    assert models["XSO5"] == models["XSD5"] == models["XIN5"] == "sg13_lv_nmos"
    assert models["XIP5"] == "sg13_lv_pmos"


def test_dac_has_every_unit_as_its_own_instance():
    print("counting the unit sources of the SKY130 DAC")
    text = netlist.render("sky130", ROOT)[Path("cells", "sky130", "cbt_dac.spice")]
    loaded = design.load("sky130", ROOT)["dac"]
    units = {line.split()[0].rsplit("_s", 1)[0] for line in text.splitlines() if re.match(r"X(OFF|U\d|KEEP)_", line)}
    assert len(units) == loaded["offset_units"] + 63 + loaded["keep_units"]
    assert not re.search(r"(?im)\bm\s*=", text)


def edited(text, pattern, replacement):
    """The design text with the one match of a line pattern replaced."""
    text, count = re.subn(f"(?m){pattern}", replacement, text, count=1)
    assert count == 1, f"no line matches {pattern}"
    return text


# Damage each key through a pattern of its line, so that the tests hold whatever sizes the design file gives
@pytest.mark.parametrize("change, key", [
    ((r"^units = .*$", "units = 8.5"), "mirror.units"),
    ((r"^unit_w = .*$", "unit_w = -1.0"), "mirror.unit_w"),
    ((r"^unit_w = .*\n", ""), "mirror.unit_w"),
    ((r"^cascode_l = .*$", "cascode_l = \"long\""), "mirror.cascode_l"),
    ((r"^unit_l = .*$", "unit_l = 20.5"), "mirror.unit_l"),
    ((r"^feed_units = .*$", "feed_units = 0"), "mirror.feed_units"),
    ((r"^feed_l = .*$", "feed_l = 21.0"), "mirror.feed_l"),
    ((r"^(turn_units = .*)$", r"\1\nturn_spare = 1"), "mirror.turn_spare"),
    ((r"^\[dac\]$", "[dac_missing]"), "[dac]"),
    ((r"^source_l = .*$", "source_l = 20.5"), "dac.source_l"),
    ((r"^keep_units = .*$", "keep_units = 0"), "dac.keep_units"),
    ((r"^reference_current_na = .*$", "reference_current_na = 10.2"), "dac.reference_current_na"),
    ((r"^kit = \"sky130\"$", "kit = \"nokit\""), "kit"),
    ((r"^replica_segments = .*\n", ""), "gm.replica_segments"),
    ((r"^replica_segments = .*$", "replica_segments = 2.5"), "gm.replica_segments"),
])
def test_incomplete_design_names_file_and_key(project, change, key):
    print(f"checking a design file with {key} damaged")
    path = project / "design" / "sky130.toml"
    path.write_text(edited(path.read_text(), *change))
    with pytest.raises(design.DesignError, match=re.escape(f"{path}: {key}")):
        design.load("sky130", project)


def test_garbled_design_writes_nothing(project):
    print("checking that a garbled design file writes no netlist")
    (project / "design" / "sky130.toml").write_text("kit = \"sky130\"\n[mirror\nunits = 8\n")
    with pytest.raises(design.DesignError, match="can't be read"):
        netlist.write("sky130", project, project / "out")
    assert not (project / "out").exists()


def test_missing_design_file(project):
    print("checking a kit with no design file")
    (project / "design" / "sky130.toml").unlink()
    with pytest.raises(design.DesignError, match="no design file"):
        design.load("sky130", project)


def test_segment_limit_just_inside(project):
    print("checking a 20 um segment, the longest that the SKY130 models take")
    path = project / "design" / "sky130.toml"
    path.write_text(edited(path.read_text(), r"^feed_l = .*$", "feed_l = 20.0"))
    assert design.load("sky130", project)["mirror"]["feed_l"] == 20.0


def test_segments_render_as_series_stack(project):
    print("checking a unit of three segments")
    path = project / "design" / "sky130.toml"
    path.write_text(edited(path.read_text(), r"^unit_segments = .*$", "unit_segments = 3"))
    text = netlist.render("sky130", project)[Path("cells/sky130/cbt_mirror.spice")]
    stack = [line.split()[:5] for line in text.splitlines() if line.startswith("XM5")]
    assert stack == [["XM5_s1", "VB", "VB", "XM5_n1", "VDD"], ["XM5_s2", "XM5_n1", "VB", "XM5_n2", "VDD"],
                     ["XM5_s3", "XM5_n2", "VB", "VDD", "VDD"]]


def test_units_are_repeated_instances():
    print("checking that M1 is units separate instances")
    units = design.load("sky130", ROOT)["mirror"]["units"]
    text = (ROOT / "cells" / "sky130" / "cbt_mirror.spice").read_text()
    assert len(re.findall(r"(?m)^XM1_\d+ ", text)) == units


def multiplied_instances(texts):
    """Instance lines that put m= on a subcircuit defined in these texts."""
    own = {name.lower() for text in texts for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    found = []
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                if model in own and re.search(r"(?i)(^|\s)m\s*=", line):
                    found.append(line)
    return found


def test_multiplier_finder_on_planted_line():
    print("checking that an m= on an own subcircuit is found, and one on a kit device is not")
    texts = [".subckt cell A B\nXM1 A B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=2\n.ends\nXtop a b cell m=2\nXok a b cell\n"]
    assert multiplied_instances(texts) == ["Xtop a b cell m=2"]


def test_no_multiplier_on_own_subcircuits():
    print("checking every committed netlist and bench for m= on an own subcircuit")
    files = [*ROOT.glob("cells/*/*.spice"), *ROOT.glob("benches/*/*.sp"), *ROOT.glob("tests/cases/*.sp*")]
    assert files
    assert multiplied_instances([path.read_text() for path in files]) == []


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_rendered_files_name_their_generator(kit_name):
    print(f"checking the first line of every rendered {kit_name} file")
    for target, text in netlist.render(kit_name, ROOT).items():
        first = text.splitlines()[0]
        assert f"generated by `caybiastune netlist {kit_name}`" in first, f"{target}: {first}"


def test_locked_corners_of_sky130():
    print("reading the corners of the SKY130 specification")
    assert [(name, process) for name, process, _, _ in kits.locked_corners("sky130", ROOT)] == [
        ("tt", "tt"), ("ss", "ss"), ("ff", "ff")]


def test_garbled_limits_file_fails(project):
    print("checking a garbled limits file")
    (project / "signoff" / "cbt_sky130.limits.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(kits.KitError, match="cbt_sky130.limits.toml"):
        kits.locked_corners("sky130", project)


def test_unknown_corner_of_a_kit():
    print("checking a corner that the kit does not have")
    assert kits.kit("sky130").library_line("ss").endswith("sky130.lib.spice ss")
    with pytest.raises(kits.KitError, match="no corner 'fs'"):
        kits.kit("sg13g2").library_line("fs")


def test_gm_roles_default_to_the_kit_devices():
    print("checking that each role of cbt_gm takes the kit's NMOS or PMOS unless the kit names another")
    kit = kits.kit("sky130")
    assert kit.gm_model("pair") == kit.nfet
    assert kit.gm_model("amp_input") == kit.pfet
    named = kits.dataclasses.replace(kit, gm_models=(("pair", "sky130_fd_pr__nfet_g5v0d10v5"),))
    assert named.gm_model("pair") == "sky130_fd_pr__nfet_g5v0d10v5"
    assert named.gm_model("cascode") == kit.nfet


def test_unknown_gm_role_fails():
    print("checking that a role that cbt_gm does not have fails")
    with pytest.raises(kits.KitError, match="no device role 'tail'"):
        kits.kit("sky130").gm_model("tail")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_gm_units_are_repeated_instances(kit_name):
    print(f"checking that the division mirror input, the CMFB reference side and the pair's segments of {kit_name} are repeated instances")
    loaded = design.load(kit_name, ROOT)["gm"]
    text = (ROOT / "cells" / kit_name / "cbt_gm.spice").read_text()
    assert len(re.findall(r"(?m)^XD1A_\d+ ", text)) == loaded["division"]
    assert len(set(re.findall(r"(?m)^XCVP_(\d+)(?:_s\d+)? ", text))) == loaded["cmfb_reference_units"]
    assert len(re.findall(r"(?m)^XCVP_1(_s\d+)? ", text)) == loaded["cmfb_input_segments"]
    assert len(re.findall(r"(?m)^XM1A(_s\d+)? ", text)) == loaded["pair_segments"]
    assert len(re.findall(r"(?m)^XM1R(_s\d+)? ", text)) == loaded["replica_segments"]


def test_sg13g2_gm_is_thick_oxide():
    print("checking that no device of the SG13G2 cbt_gm is thin-oxide, the input pair and replica included")
    text = (ROOT / "cells" / "sg13g2" / "cbt_gm.spice").read_text()
    thin = {line.split()[0] for line in text.splitlines() if " sg13_lv_" in line}
    assert not thin and re.search(r"(?m)^XM1A_s1 XA INP \S+ VSS sg13_hv_nmos ", text)


@pytest.mark.parametrize("code, fails", [(63, False), (64, True), (0, True)])
def test_trimmed_code_inside_the_dac(project, code, fails):
    print(f"checking [trim] code = {code}")
    path = project / "design" / "sky130.toml"
    path.write_text(edited(path.read_text(), r"^code = .*$", f"code = {code}"))
    if fails:
        with pytest.raises(design.DesignError, match="trim.code"):
            design.load("sky130", project)
    else:
        assert design.load("sky130", project)["trim"]["code"] == code
