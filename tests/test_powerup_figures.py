"""Power-up bench reductions"""

import pytest

from caybiastune import figures

OPERATING = {"reference": 0.456, "mirror_gate": 1.039, "dump": 0.920, "input_cascode": 1.622, "output_cascode": 1.621,
             "turn_round": 0.434, "vb": 0.879}

# Branches of the transconductor that the bench adds on a kit whose cbt_core is drawn
CORE = {"replica_top": 0.483, "replica_drain": 0.0299, "drain_a": 0.0298, "drain_b": 0.0298, "cascode_gate_a": 0.481,
        "cascode_gate_b": 0.481, "amplifier_tail_a": 1.005, "amplifier_tail_b": 1.005, "amplifier_load_a": 0.402,
        "amplifier_load_b": 0.402, "division_gate_a": 0.939, "division_gate_b": 0.939, "division_vb": 0.748, "bias_line": 0.553,
        "cmfb_tail_p": 0.301, "cmfb_tail_n": 0.301, "cmfb_fold": 0.922, "sink_gate": 0.452, "outp": 0.893, "outn": 0.893}


def phase(name, code, moved=None, output_scale=1.0, plot="op1", branches=OPERATING):
    """The lines of one phase as ngspice's print writes them, each branch moved by the given volts."""
    moved = moved or {}
    lines = [f"{name} {code}"]
    for branch, value in branches.items():
        lines.append(f"{plot}.{branch} = {value + moved.get(branch, 0.0):.10e}")
    ideal = 0.5e-9 * (5 + code)
    lines.append(f"{plot}.output = {-ideal * 1.01 * output_scale:.10e}")
    lines.append(f"const.ideal = {ideal:.10e}")
    return lines


def write(tmp_path, end=None, skip=None, extra=None, branches=OPERATING):
    """A powerup.txt with both phases at codes 0 and 63, the end phases changed as given."""
    end = end or {}
    lines = []
    for code in figures.POWERUP_CODES:
        lines += phase("op", code, branches=branches)
        if (skip or ()) != ("end", code):
            lines += phase("end", code, plot="tran1", branches=branches, **end.get(code, {}))
    lines += extra or []
    (tmp_path / "powerup.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def values(folder):
    return dict(line.split(" = ") for line in figures.powerup(folder) if " = " in line)


def test_settled_branches(tmp_path):
    print("checking a bias cell that ends on its operating point")
    found = values(write(tmp_path))
    assert float(found["node_error_mv"]) == 0
    assert float(found["current_error_pct"]) == 0
    assert float(found["operating_error_pct"]) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("moved_mv", [1.001, 0.999])
def test_node_either_side_of_one_millivolt(tmp_path, moved_mv):
    print(f"checking VB {moved_mv} mV off its operating point at code 63")
    found = values(write(tmp_path, {63: {"moved": {"vb": moved_mv * 1e-3}}}))
    assert float(found["node_error_mv"]) == pytest.approx(moved_mv, rel=1e-6)


@pytest.mark.parametrize("scale", [1.01001, 0.98999])
def test_current_just_past_one_percent(tmp_path, scale):
    print(f"checking an output current {100 * (scale - 1):+.3f} % off its operating point at code 0")
    found = values(write(tmp_path, {0: {"output_scale": scale}}))
    assert float(found["current_error_pct"]) == pytest.approx(100 * abs(scale - 1), rel=1e-4)
    assert found["current_error_code"] == "0"


@pytest.mark.parametrize("first, second", [(0, 63), (63, 0)])
def test_worst_branch_in_both_orders(tmp_path, first, second):
    print(f"checking the dump node 5 mV off at code {first} against VB 4 mV off at code {second}")
    lines = figures.powerup(write(tmp_path, {first: {"moved": {"dump": -5e-3}}, second: {"moved": {"vb": 4e-3}}}))
    assert f"worst branch: dump at code {first}" in lines
    assert float(dict(line.split(" = ") for line in lines if " = " in line)["node_error_mv"]) == pytest.approx(5, rel=1e-6)


def test_zero_current_state_fails(tmp_path):
    print("checking an operating point that carries no output current")
    folder = write(tmp_path)
    path = folder / "powerup.txt"
    path.write_text(path.read_text().replace(f"op1.output = {-0.5e-9 * 5 * 1.01:.10e}", "op1.output = 0"))
    with pytest.raises(figures.FigureError, match="carries no output current"):
        figures.powerup(folder)


def test_missing_file_fails(tmp_path):
    print("checking a run folder with no powerup.txt")
    with pytest.raises(figures.FigureError, match="can't be read"):
        figures.powerup(tmp_path)


def test_missing_phase_fails(tmp_path):
    print("checking a run whose ramp at code 63 never ended")
    with pytest.raises(figures.FigureError, match="no end phase for code 63"):
        figures.powerup(write(tmp_path, skip=("end", 63)))


def test_missing_branch_fails(tmp_path):
    print("checking a phase without the turn-round node")
    folder = write(tmp_path)
    path = folder / "powerup.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line != f"tran1.turn_round = {0.434:.10e}") + "\n")
    with pytest.raises(figures.FigureError, match="has no turn_round"):
        figures.powerup(folder)


@pytest.mark.parametrize("line, message", [
    ("tran1.vb = nan", "not a number|not finite"),
    ("Error: no such vector", "expected 'name = value'"),
    ("end zero", "expected a phase and a code"),
    ("op 0", "repeated"),
])
def test_garbled_line_fails(tmp_path, line, message):
    print(f"checking a powerup.txt that ends in {line!r}")
    with pytest.raises(figures.FigureError, match=message):
        figures.powerup(write(tmp_path, extra=[line]))


def test_tiny_current_in_both_phases_reads_as_operating_error(tmp_path):
    print("checking a bias cell that rests near zero current both at its operating point and after the ramp")
    folder = write(tmp_path)
    path = folder / "powerup.txt"
    text = path.read_text()
    for code in figures.POWERUP_CODES:
        text = text.replace(f"output = {-0.5e-9 * (5 + code) * 1.01:.10e}", "output = -1.0000000000e-15")
    path.write_text(text)
    found = values(folder)
    assert float(found["current_error_pct"]) == 0
    assert float(found["operating_error_pct"]) == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("moved_mv", [1.001, 0.999])
def test_core_branch_either_side_of_one_millivolt(tmp_path, moved_mv):
    print(f"checking the CMFB sink gate of cbt_core {moved_mv} mV off its operating point at code 0")
    lines = figures.powerup(write(tmp_path, {0: {"moved": {"sink_gate": moved_mv * 1e-3}}}, branches=OPERATING | CORE))
    found = values_of(lines)
    assert float(found["node_error_mv"]) == pytest.approx(moved_mv, rel=1e-6)
    assert "worst branch: sink_gate at code 0" in lines


def test_core_phase_without_a_branch_fails(tmp_path):
    print("checking a cbt_core run whose end phase at code 63 lacks the division mirror's VB")
    folder = write(tmp_path, branches=OPERATING | CORE)
    path = folder / "powerup.txt"
    lines = path.read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("tran1.division_vb"))
    path.write_text("\n".join(lines[:last] + lines[last + 1:]) + "\n")
    with pytest.raises(figures.FigureError, match="end phase of code 63 has no division_vb"):
        figures.powerup(folder)


def values_of(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)
