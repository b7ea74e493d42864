# Switch-level static check

import pathlib
import subprocess
import sys

import pytest

from erhyst import catalog
from erhyst.check import static

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "static"
SEPARATE = ROOT / "cells" / "th22_separate.cdl"
COMPOSITE = ROOT / "cells" / "th22_composite.cdl"

SEPARATE_BODY = """\
.SUBCKT th22 A B Z VDD VSS
MN1 ZB A n2 VSS sg13_lv_nmos w=740n l=130n
MN2 n2 B ZB VSS sg13_lv_nmos w=740n l=130n
MN3 ZB B n1 VSS sg13_lv_nmos w=740n l=130n
MN4 n1 A VSS VSS sg13_lv_nmos w=740n l=130n
MN5 VSS {hold1} n2 VSS sg13_lv_nmos w=740n l=130n
MP1 ZB A p2 VDD sg13_lv_pmos w=1.12u l=130n
MP2 p2 B ZB VDD sg13_lv_pmos w=1.12u l=130n
MP3 ZB B p1 VDD sg13_lv_pmos w=1.12u l=130n
MP4 p1 A VDD VDD sg13_lv_pmos w=1.12u l=130n
MP5 VDD Z p2 VDD sg13_lv_pmos w=1.12u l=130n
{extra}{output}.ENDS
"""
INVERTER = """\
MN6 Z ZB VSS VSS sg13_lv_nmos w=740n l=130n
MP6 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130n
"""


def run(*arguments):
    command = [sys.executable, "-m", "erhyst.check.static", *map(str, arguments)]
    print("running", " ".join(command[3:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def write(tmp_path, text, name="cell.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return path


def separate(hold1="Z", extra="", output=INVERTER):
    return SEPARATE_BODY.format(hold1=hold1, extra=extra, output=output)


def cases(result):
    return [(failure.vector, failure.z, failure.node, failure.kind) for failure in result.failures]


def only(path):
    (subcircuit,) = [cell for cell in static.parse_netlist(path).values() if not cell.instantiated]
    return static.check_cell(subcircuit)


# check the library schematics

SCHEMATICS = sorted((ROOT / "cells").glob("*.cdl"))


def test_every_central_cell_has_a_schematic():
    names = [path.stem for path in SCHEMATICS]
    print(names)
    assert names == ["th22_composite", "th22_separate", "th22n_composite", "th22n_separate",
                     "th23_composite", "th23_separate", "th23w2_composite", "th23w2_separate"]


@pytest.mark.parametrize("path", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_schematic_passes(path):
    gate = catalog.gate(path.stem.split("_")[0].upper().replace("W2", "w2"))
    result = only(path)
    print(path.name, result.inputs, result.vectors, result.states)
    assert result.passed
    width = len(gate.pins)
    assert (result.vectors, result.states) == (2 ** width, 2 ** (width + 1))
    assert result.inputs == list(gate.pins)
    assert result.state_nodes == ["ZB"]

    done = run(path)
    assert done.returncode == 0
    assert done.stdout.strip().endswith("PASS")


def test_both_schematics_in_one_call():
    done = run(SEPARATE, COMPOSITE)
    assert done.returncode == 0
    assert done.stdout.count("PASS") == 2


# catch the planted bugs

def test_missing_hold1_floats():
    result = only(CASES / "th22_no_hold1.cdl")
    assert cases(result) == [((("A", 1), ("B", 0)), 1, "ZB", "floating")]

    done = run(CASES / "th22_no_hold1.cdl")
    assert done.returncode == 1
    assert "FAIL" in done.stdout
    assert "A=1 B=0 Z=1: ZB floating" in done.stdout


def test_missing_weight2_set_device_floats():
    result = only(CASES / "th23w2_no_weight2.cdl")
    floating = [((("A", 1), ("B", b), ("C", c)), 0, "ZB", "floating") for b, c in ((0, 0), (0, 1), (1, 0))]
    assert cases(result) == floating

    done = run(CASES / "th23w2_no_weight2.cdl")
    assert done.returncode == 1
    assert "A=1 B=0 C=0 Z=0: ZB floating" in done.stdout


def test_missing_reset_cut_shorts():
    result = only(CASES / "th22n_no_reset_cut.cdl")
    assert result.reset_rail == "VDD"
    shorts = [((("A", a), ("B", b), ("RST", 1)), z, "ZB", "short") for a, b, z in
              ((0, 1, 1), (1, 0, 1), (1, 1, 0), (1, 1, 1))]
    assert cases(result) == shorts

    done = run(CASES / "th22n_no_reset_cut.cdl")
    assert done.returncode == 1
    assert "A=1 B=1 RST=1 Z=0: ZB short" in done.stdout


def test_hold0_short():
    result = only(CASES / "th22_hold0_short.cdl")
    assert cases(result) == [
        ((("A", 0), ("B", 1)), 1, "ZB", "short"),
        ((("A", 1), ("B", 0)), 1, "ZB", "short"),
    ]

    done = run(CASES / "th22_hold0_short.cdl")
    assert done.returncode == 1
    assert "A=0 B=1 Z=1: ZB short" in done.stdout
    assert "A=1 B=0 Z=1: ZB short" in done.stdout


def test_failing_file_fails_the_run():
    done = run(SEPARATE, CASES / "th22_no_hold1.cdl", COMPOSITE)
    assert done.returncode == 1
    assert done.stdout.count("PASS") == 2


# merge extracted pieces

def test_extracted_pieces_pass():
    result = only(CASES / "th22_separate_extracted.cdl")
    assert result.passed
    assert result.state_nodes == ["ZB"]
    assert run(CASES / "th22_separate_extracted.cdl").returncode == 0


def test_extracted_without_resistor_fails(tmp_path):
    text = (CASES / "th22_separate_extracted.cdl").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("R0 ")]
    path = write(tmp_path, "\n".join(lines) + "\n")
    result = only(path)
    assert not result.passed
    assert {failure.kind for failure in result.failures} == {"floating"}


@pytest.mark.parametrize("pair", ["ZB ZB__1", "ZB__1 ZB"])
def test_resistor_keeps_the_short_name_in_both_orders(tmp_path, pair):
    text = separate(extra=f"R1 {pair} 4.0\n").replace("MP1 ZB A", "MP1 ZB__1 A")
    result = only(write(tmp_path, text))
    assert result.state_nodes == ["ZB"]
    assert result.passed


def test_resistor_joining_ports_is_an_error(tmp_path):
    path = write(tmp_path, separate(extra="R9 A B 10\n"))
    with pytest.raises(static.NetlistError, match=r"cell\.cdl:12: R9 joins ports A and B"):
        static.parse_netlist(path)


# resolve internal gates

def test_unresolved_gate_fails(tmp_path):
    result = static.check_cell(static.parse_netlist(write(tmp_path, separate(hold1="nz")))["th22"])
    assert not result.passed
    assert {failure.kind for failure in result.failures} == {"undecided"}
    # MN5 can either complete hold1 or fight hold0 when A and B differ
    assert [(failure.vector, failure.z) for failure in result.failures if failure.node == "ZB"] == [
        ((("A", 0), ("B", 1)), 0),
        ((("A", 0), ("B", 1)), 1),
        ((("A", 1), ("B", 0)), 0),
        ((("A", 1), ("B", 0)), 1),
    ]
    assert {failure.detail for failure in result.failures if failure.node == "ZB"} == {"gate nz unresolved"}

    # every other vector still has nz open
    assert len(result.failures) == result.states
    assert run(tmp_path / "cell.cdl").returncode == 1


@pytest.mark.parametrize("order", ["first", "second"])
def test_buffered_feedback_resolves(tmp_path, order):
    buffer = [
        "MN7 zn Z VSS VSS sg13_lv_nmos w=740n l=130n\nMP7 zn Z VDD VDD sg13_lv_pmos w=1.12u l=130n\n",
        "MN8 zp zn VSS VSS sg13_lv_nmos w=740n l=130n\nMP8 zp zn VDD VDD sg13_lv_pmos w=1.12u l=130n\n",
    ]
    if order == "second":
        buffer.reverse()
    result = static.check_cell(static.parse_netlist(write(tmp_path, separate("zp", "".join(buffer))))["th22"])
    assert result.passed


def test_inverted_feedback_fails(tmp_path):
    inverter = "MN7 zn Z VSS VSS sg13_lv_nmos w=740n l=130n\nMP7 zn Z VDD VDD sg13_lv_pmos w=1.12u l=130n\n"
    result = static.check_cell(static.parse_netlist(write(tmp_path, separate("zn", inverter)))["th22"])
    assert not result.passed
    assert "undecided" not in {failure.kind for failure in result.failures}


def test_path_to_input_fails(tmp_path):
    result = only(write(tmp_path, separate(extra="MN9 ZB A A VSS sg13_lv_nmos\n")))
    assert {(failure.vector[0], failure.kind) for failure in result.failures} == {(("A", 1), "driven by port")}
    assert {failure.detail for failure in result.failures} == {"A"}


# find state nodes and flatten

NOR_OUTPUT = (
    "MN6 Z ZB VSS VSS sg13_lv_nmos w=740n l=130n\n"
    "MN7 Z RST VSS VSS sg13_lv_nmos w=740n l=130n\n"
    "MP6 Z ZB x VDD sg13_lv_pmos w=1.12u l=130n\n"
    "MP7 x RST VDD VDD sg13_lv_pmos w=1.12u l=130n\n"
)


def with_reset(name):
    return separate(output=NOR_OUTPUT).replace(".SUBCKT th22 A B Z", f".SUBCKT {name} A B RST Z")


def test_nor_output_stage_finds_only_zb_and_is_not_reset(tmp_path):
    result = only(write(tmp_path, with_reset("erhyst_th22n_separate_1")))
    assert result.state_nodes == ["ZB"]
    assert result.inputs == ["A", "B", "RST"]
    assert (result.vectors, result.states) == (8, 16)
    assert result.reset_rail == "VDD"
    expected = [((("A", 1), ("B", 1), ("RST", 1)), 0, "ZB", "not reset")]
    expected += [((("A", a), ("B", b), ("RST", 1)), 1, "ZB", "not reset") for a, b in ((0, 1), (1, 0), (1, 1))]
    assert sorted(cases(result)) == sorted(expected)
    assert {failure.detail for failure in result.failures} == {"reaches VSS, RST needs VDD"}


def test_reset_to_data_needs_vss(tmp_path):
    result = only(write(tmp_path, with_reset("erhyst_th22d_composite_2")))
    assert result.reset_rail == "VSS"
    assert {failure.vector[2] for failure in result.failures} == {("RST", 1)}
    assert {failure.detail for failure in result.failures} == {"reaches VDD, RST needs VSS"}


@pytest.mark.parametrize("name, message", [
    ("nokit", "has a RST port but is no cell of the catalog"),
    ("erhyst_th22_separate_1", "has a RST port but TH22 has no reset"),
])
def test_reset_port_on_unknown_cell(tmp_path, name, message):
    path = write(tmp_path, with_reset(name))
    done = run(path)
    assert done.returncode == 2
    assert f"{path}:1: {name}: {message}" in done.stderr


def test_instance_is_flattened(tmp_path):
    inverter = ".SUBCKT inv I O VDD VSS\nMN1 O I VSS VSS sg13_lv_nmos\nMP1 O I VDD VDD sg13_lv_pmos\n.ENDS\n"
    text = separate(output="X1 ZB Z VDD VSS inv\n") + inverter
    path = write(tmp_path, text)
    result = only(path)
    assert result.name == "th22"
    assert result.passed

    done = run(path)
    assert done.returncode == 0
    assert done.stdout.count("\n") == 1


def test_spice_spelling(tmp_path):
    text = (
        "* lower case keywords, dollar names and comments\n"
        ".subckt th22 a b z vdd vss\n"
        + "\n".join(f"M${number} " + line.split(" ", 1)[1] for number, line in enumerate(separate().splitlines()[1:-1]))
        + "\n.ends th22 $ end of cell\n"
    )
    result = only(write(tmp_path, text))
    assert result.inputs == ["a", "b"]
    assert result.state_nodes == ["ZB"]
    assert result.passed


def test_no_state_node_is_an_error(tmp_path):
    path = write(tmp_path, ".SUBCKT buf A Z VDD VSS\nMN1 Z A VSS VSS nmos\nMP1 Z A VDD VDD pmos\n.ENDS\n")
    done = run(path)
    assert done.returncode == 2
    assert f"{path}:1: buf: no state node" in done.stderr


# reject bad inputs

def test_missing_file(tmp_path):
    path = tmp_path / "absent.cdl"
    done = run(path)
    assert done.returncode == 2
    assert f"{path}: netlist not found" in done.stderr


def test_mos_line_with_two_fields(tmp_path):
    path = write(tmp_path, separate().replace("MN3 ZB B n1 VSS sg13_lv_nmos w=740n l=130n", "MN3 ZB"))
    done = run(path)
    assert done.returncode == 2
    assert f"{path}:4: MOS line MN3" in done.stderr


def test_file_without_subcircuit(tmp_path):
    path = write(tmp_path, "* no cell here\n.option scale=1\n")
    done = run(path)
    assert done.returncode == 2
    assert f"{path}: no .SUBCKT found" in done.stderr


def test_unknown_cell():
    done = run(SEPARATE, "--cell", "nokit")
    assert done.returncode == 2
    assert f"{SEPARATE}: no subcircuit nokit" in done.stderr


def test_named_cell():
    done = run(SEPARATE, "--cell", "ERHYST_TH22_SEPARATE_1")
    assert done.returncode == 0


@pytest.mark.parametrize(
    "line, message",
    [
        ("D1 ZB VSS dantenna", r":12: unknown element D1"),
        ("MN9 ZB A VSS VSS sg13_hv_res w=1u", r":12: unknown model sg13_hv_res"),
        ("X9 ZB A VSS VSS nokit w=1u", r":12: unknown subcircuit or model nokit"),
        ("X9 ZB A VSS sg13_lv_nmos", r":12: MOS instance X9 needs four nets"),
        (".param w=1u", r":12: unexpected \.param"),
    ],
)
def test_garbled_line(tmp_path, line, message):
    path = write(tmp_path, separate(extra=line + "\n"))
    with pytest.raises(static.NetlistError, match=message):
        static.parse_netlist(path)
    assert run(path).returncode == 2


def test_leading_continuation(tmp_path):
    path = write(tmp_path, "+ w=1u\n" + separate())
    with pytest.raises(static.NetlistError, match=r":1: continuation line"):
        static.parse_netlist(path)


def test_missing_ends(tmp_path):
    path = write(tmp_path, separate().replace(".ENDS", ""))
    with pytest.raises(static.NetlistError, match=r":1: th22 has no \.ENDS"):
        static.parse_netlist(path)


def test_missing_output_port(tmp_path):
    path = write(tmp_path, separate().replace(".SUBCKT th22 A B Z", ".SUBCKT th22 A B Z0"))
    assert run(path).returncode == 2


# cap the failure listing

PULL_DOWN_ONLY = ".SUBCKT pd A B C D Z VDD VSS\n{body}" + INVERTER + ".ENDS\n"


@pytest.mark.parametrize(
    "body, count",
    [
        # A.(B+C) conducts in 12 of 32 states
        ("MN1 ZB A n1 VSS nmos\nMN2 n1 B VSS VSS nmos\nMN3 n1 C VSS VSS nmos\n", 20),
        # A.B + C.D.Z conducts in 11 of 32 states
        ("MN1 ZB A n1 VSS nmos\nMN2 n1 B VSS VSS nmos\n"
         "MN3 ZB C n2 VSS nmos\nMN4 n2 D n3 VSS nmos\nMN5 n3 Z VSS VSS nmos\n", 21),
    ],
    ids=["at_limit", "past_limit"],
)
def test_failure_listing_limit(tmp_path, body, count):
    path = write(tmp_path, PULL_DOWN_ONLY.format(body=body))
    result = only(path)
    assert len(result.failures) == count

    done = run(path)
    assert done.returncode == 1
    listed = [line for line in done.stdout.splitlines() if "ZB floating" in line]
    assert len(listed) == 20
    assert ("1 more failing cases" in done.stdout) == (count == 21)
