"""Half circuits and the probe"""

import pytest

from caybiastune import halves

# A differential pair with a tail on the plane, mirror loads and a capacitor across its outputs
PAIR = """
.subckt pair INP INN OUTP OUTN VDD VSS
XTAIL T BIAS VSS VSS nmos W=2 L=1
XBIAS BIAS BIAS VSS VSS nmos W=1 L=1
XA OUTP INP T VSS nmos W=1 L=1
XB OUTN INN T VSS nmos W=1 L=1
XLA OUTP OUTP VDD VDD pmos W=1 L=1
XLB OUTN OUTN VDD VDD pmos W=1 L=1
XCA VSS OUTP VSS VSS nmos W=5 L=5
XCB VSS OUTN VSS VSS nmos W=5 L=5
.ends pair
"""
MODELS = {"nmos", "pmos"}


def flat(text=PAIR):
    cells = halves.read_cells(text)
    elements = halves.flatten(cells, "pair", "x1.", ["inp", "inn", "outp", "outn", "vdd", "0"], MODELS)
    return elements + [halves.Element("across", "c", ("outp", "outn"), value="10p"),
                       halves.Element("supply", "v", ("vdd", "0"), value="dc 1.8")]


def names(elements):
    return {element.name for element in elements}


def test_pairs_sides_plane_and_crossing():
    print("pairing the flat differential pair from its outputs")
    pairing = halves.pair(flat(), [("outp", "outn")])
    assert sorted(pairing.pairs) == [("x1.a", "x1.b"), ("x1.ca", "x1.cb"), ("x1.la", "x1.lb")]
    assert names(pairing.plane) == {"x1.tail", "x1.bias", "supply"}
    assert names(pairing.crossing) == {"across"}
    assert pairing.mirror["inp"] == "inn" and pairing.mirror["x1.t"] == "x1.t"
    assert pairing.side["inp"] == "a" and pairing.side["inn"] == "b"


def test_pairs_in_either_seed_order():
    print("pairing from the seed written b first")
    pairing = halves.pair(flat(), [("outn", "outp")])
    assert pairing.side["outn"] == "a" and pairing.side["inn"] == "a"


# The input devices drawn as stacks of three segments whose gates all sit on the input
STACKED = PAIR.replace("XA OUTP INP T VSS nmos W=1 L=1", "XA_s1 OUTP INP A1 VSS nmos W=1 L=1\nXA_s2 A1 INP A2 VSS nmos W=1 L=1\n"
                       "XA_s3 A2 INP T VSS nmos W=1 L=1").replace(
    "XB OUTN INN T VSS nmos W=1 L=1", "XB_s3 B2 INN T VSS nmos W=1 L=1\nXB_s2 B1 INN B2 VSS nmos W=1 L=1\n"
    "XB_s1 OUTN INN B1 VSS nmos W=1 L=1")


def test_stacked_segments_pair_in_order():
    print("pairing input devices drawn as three segments, each gate on the input, the b stack written backwards")
    pairing = halves.pair(flat(STACKED), [("inp", "inn")])
    assert {("x1.a_s1", "x1.b_s1"), ("x1.a_s2", "x1.b_s2"), ("x1.a_s3", "x1.b_s3")} <= set(pairing.pairs)
    assert pairing.mirror["x1.a1"] == "x1.b1" and pairing.mirror["x1.a2"] == "x1.b2"


# A tail of two parallel stacks of two segments on each side, which no net tells apart
PARALLEL = PAIR.replace("XA OUTP INP T VSS nmos W=1 L=1", "XA OUTP INP TA VSS nmos W=1 L=1").replace(
    "XB OUTN INN T VSS nmos W=1 L=1", "XB OUTN INN TB VSS nmos W=1 L=1").replace(
    ".ends pair", "XTA_1_s1 TA BIAS TA1 VSS nmos W=1 L=2\nXTA_1_s2 TA1 BIAS VSS VSS nmos W=1 L=2\n"
    "XTA_2_s1 TA BIAS TA2 VSS nmos W=1 L=2\nXTA_2_s2 TA2 BIAS VSS VSS nmos W=1 L=2\n"
    "XTB_1_s1 TB BIAS TB1 VSS nmos W=1 L=2\nXTB_1_s2 TB1 BIAS VSS VSS nmos W=1 L=2\n"
    "XTB_2_s1 TB BIAS TB2 VSS nmos W=1 L=2\nXTB_2_s2 TB2 BIAS VSS VSS nmos W=1 L=2\n.ends pair")


def test_parallel_stacks_pair_as_twins():
    print("pairing tails of two parallel two-segment stacks on each side")
    pairing = halves.pair(flat(PARALLEL), [("outp", "outn")])
    tails = {pair for pair in pairing.pairs if ".t" in pair[0]}
    assert tails == {("x1.ta_1_s1", "x1.tb_1_s1"), ("x1.ta_1_s2", "x1.tb_1_s2"), ("x1.ta_2_s1", "x1.tb_2_s1"),
                     ("x1.ta_2_s2", "x1.tb_2_s2")}


def test_parallel_stacks_that_differ_do_not_pair():
    print("pairing parallel stacks where one b segment is longer")
    text = PARALLEL.replace("XTB_2_s2 TB2 BIAS VSS VSS nmos W=1 L=2", "XTB_2_s2 TB2 BIAS VSS VSS nmos W=1 L=3")
    with pytest.raises(halves.HalvesError):
        halves.pair(flat(text), [("outp", "outn")])


def test_stacks_that_differ_do_not_pair():
    print("pairing stacks whose middle segments differ in width")
    text = STACKED.replace("XB_s2 B1 INN B2 VSS nmos W=1 L=1", "XB_s2 B1 INN B2 VSS nmos W=2 L=1")
    with pytest.raises(halves.HalvesError):
        halves.pair(flat(text), [("inp", "inn")])


def test_unpaired_device_is_named():
    print("pairing a pair whose b load is wider")
    text = PAIR.replace("XLB OUTN OUTN VDD VDD pmos W=1 L=1", "XLB OUTN OUTN VDD VDD pmos W=2 L=1")
    with pytest.raises(halves.HalvesError, match="x1.la"):
        halves.pair(flat(text), [("outp", "outn")])


def test_device_on_one_side_only_is_named():
    print("pairing a pair with a device that only side a has")
    text = PAIR.replace(".ends pair", "XEXTRA OUTP BIAS VSS VSS nmos W=3 L=1\n.ends pair")
    with pytest.raises(halves.HalvesError, match="x1.extra"):
        halves.pair(flat(text), [("outp", "outn")])


def test_common_mode_half_joins_b_and_opens_the_crossing():
    print("writing the common-mode half")
    pairing = halves.pair(flat(), [("outp", "outn")])
    written = halves.half(flat(), pairing, "cm")
    nets = {net for element in written.elements for net in element.nets}
    assert not nets & {"outn", "inn"}
    assert "across" not in names(written.elements)
    assert any("across" in note and "opened" in note for note in written.notes)

    # Expect the plane whole and every side element twice
    assert {"x1.tail", "x1.bias", "x1.a", "x1.a.twin"} <= names(written.elements)
    assert len([element for element in written.elements if element.name.startswith("x1.")]) == 2 + 2 * 3


def test_differential_half_grounds_the_plane_and_the_crossing():
    print("writing the differential half")
    pairing = halves.pair(flat(), [("outp", "outn")])
    written = halves.half(flat(), pairing, "dm")
    by_name = {element.name: element for element in written.elements}
    assert by_name["across"].nets == ("outp", "0") and by_name["across"].value == "2e-11"
    assert by_name["across.twin"].nets == ("outp", "0") and by_name["across.twin"].value == "2e-11"
    assert by_name["x1.t.acground"].nets == ("x1.t", "0") and "outp.acground" not in by_name
    assert {"x1.tail", "x1.a", "x1.a.twin"} <= set(by_name)


def test_differential_half_mirrors_a_crossed_gate():
    print("writing the differential half of a pair whose b input sits on the a output")
    text = PAIR.replace("XB OUTN INN T VSS", "XB OUTN OUTP T VSS").replace("XA OUTP INP T VSS", "XA OUTP OUTN T VSS")
    pairing = halves.pair(flat(text), [("outp", "outn")])
    written = halves.half(flat(text), pairing, "dm")
    by_name = {element.name: element for element in written.elements}
    assert by_name["x1.a"].nets[1] == "outn.dm"
    assert by_name["outn.dm_drive"].value == "v = 2 * v(outn_dm_held) - v(outp)"


def test_differential_half_refuses_a_crossed_channel():
    print("writing the differential half of a pair with a resistor-like device from one side to the other")
    links = ["XRA OUTP BIAS INN VSS", "XRB OUTN BIAS INP VSS", "XSA INP BIAS OUTP VSS", "XSB INN BIAS OUTN VSS"]
    text = PAIR.replace(".ends pair", "".join(f"{link} nmos W=1 L=9\n" for link in links) + ".ends pair")
    pairing = halves.pair(flat(text), [("outp", "outn")])
    with pytest.raises(halves.HalvesError, match="channel"):
        halves.half(flat(text), pairing, "dm")


def test_probe_moves_only_gates():
    print("probing the input net, which drives only the gate of XA")
    elements, probe = halves.insert_probe(flat(), "inp", "loop")
    by_name = {element.name: element for element in elements}
    assert by_name["x1.a"].nets[1] == probe.far
    assert by_name["loop_pv"].nets == (probe.far, "inp")
    assert by_name["loop_pi"].nets == ("0", "inp")


def test_probe_on_a_net_with_a_drain_is_refused():
    print("probing the output net, whose diode load has its drain there too")
    with pytest.raises(halves.HalvesError, match="x1.la's drain"):
        halves.insert_probe(flat(), "outp", "loop")


def test_probe_on_a_net_without_gates_is_refused():
    print("probing the tail net, which drives no gate")
    with pytest.raises(halves.HalvesError, match="x1.t drives no gate"):
        halves.insert_probe(flat(), "x1.t", "loop")


@pytest.mark.parametrize("text, words", [
    (".subckt pair A B\nXA A B 0 0 nmos W=1 L=1\n", "no .ends"),
    ("XA A B 0 0 nmos W=1 L=1\n", "no .subckt"),
    (".subckt pair A B\nQ1 A B 0 npn\n.ends pair\n", "can't be split"),
    (".subckt pair A B\nXA A B 0 nmos W=1 L=1\n.ends pair\n", "needs 4 nets"),
])
def test_garbled_netlist_fails(text, words):
    print(f"reading a garbled netlist, expecting {words!r}")
    with pytest.raises(halves.NetlistError, match=words):
        halves.flatten(halves.read_cells(text), "pair", "x1.", ["a", "b"], MODELS)


def test_missing_cell_fails():
    print("flattening a cell that the netlist lacks")
    with pytest.raises(halves.NetlistError, match="no subcircuit cbt_core"):
        halves.flatten(halves.read_cells(PAIR), "cbt_core", "x1.", [], MODELS)

