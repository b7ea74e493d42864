# Causes study: netlist edits

import pathlib

import pytest

from erhyst.study import causes, netlist
from erhyst.study.causes import CauseError, nmos, pmos
from erhyst.study.netlist import NetlistError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SMALL = (ROOT / "tests" / "cases" / "causes" / "small.spice").read_text()


def device_fields(text, name):
    return next(line.fields for line in netlist.parse(text) if line.kind == "device" and line.name == name)


def capacitors(text):
    return sorted(line.name for line in netlist.parse(text) if line.kind == "capacitor")


def parameters(fields):
    return dict(field.split("=", 1) for field in fields[6:])


# reading

def test_unedited_netlist_reads_back_as_it_was():
    assert netlist.render(netlist.parse(SMALL)) == SMALL


@pytest.mark.parametrize("line, message", [
    ("X7 zb A VSS sg13_lv_nmos w=0.3u", "drain, gate, source, bulk"),
    ("X7 zb A n1 VSS sg13_lv_nmos w0.3u", "drain, gate, source, bulk"),
    ("X7 zb A n1 VSS sg13_lv_res w=0.3u", "neither an NMOS nor a PMOS"),
    ("Cw9 A zb", "two nets and one value"),
    ("Cw9 A zb 1e-16 extra", "two nets and one value"),
    ("Cw9 A zb lots", "two nets and one value"),
    ("+ w=0.3u", "continuation lines"),
    ("R1 zb n1 100", "not a transistor, capacitor, source or subcircuit"),
])
def test_garbled_line_fails(line, message):
    text = SMALL.replace(".ends small", f"{line}\n.ends small")
    print("garbled:", line)
    with pytest.raises(NetlistError, match=message) as error:
        netlist.parse(text)
    assert "line 14" in str(error.value)


def test_two_subcircuits_fail():
    with pytest.raises(NetlistError, match="2 subcircuits"):
        netlist.parse(SMALL + SMALL)


# edits

def test_drop_capacitor_takes_that_one_only():
    edited = causes.drop_capacitor(SMALL, "Z", "zb")
    assert capacitors(edited) == ["Cw0", "Cw2", "Cw3"]
    assert causes.drop_capacitor(SMALL, "ZB", "z") == edited


def test_drop_capacitors_on_takes_every_one_on_the_net():
    assert capacitors(causes.drop_capacitors_on(SMALL, "zb")) == ["Cw3"]


def test_scale_devices_scales_width_diffusion_and_perimeter():
    edited = causes.scale_devices(SMALL, (pmos("A", "p1", "zb"),), 2)
    before, after = parameters(device_fields(SMALL, "X4")), parameters(device_fields(edited, "X4"))
    print("X4 before", before, "after", after)
    assert after == {**before, "w": "2.12u", "ad": "0.4p", "as": "0.38p", "pd": "2.88u", "ps": "2.94u"}
    assert device_fields(edited, "X3") == device_fields(SMALL, "X3")


def test_swap_gates():
    edited = causes.swap_gates(SMALL, pmos("B", "VDD", "p1"), pmos("A", "p1", "zb"))
    assert device_fields(edited, "X3")[2] == "A"
    assert device_fields(edited, "X4")[2] == "B"


def test_detach_moves_the_terminal_to_a_net_of_its_own():
    edited = causes.detach(SMALL, (nmos("Z", "zb", "n1"),), "n1")
    assert device_fields(edited, "X2")[1:4] == ["n1_detached", "Z", "zb"]
    assert device_fields(edited, "X0")[3] == "n1"
    assert device_fields(edited, "X1")[1] == "n1"


def test_drop_diffusion_zeroes_the_side_on_the_net():
    edited = causes.drop_diffusion(SMALL, (nmos("A", "zb", "n1"),), "n1")
    after = parameters(device_fields(edited, "X0"))
    assert (after["as"], after["ps"]) == ("0", "0")
    assert (after["ad"], after["pd"]) == ("0.12p", "1.02u")


def test_probe_net_puts_a_source_on_every_terminal():
    edited = causes.probe_net(SMALL, "zb")
    probes = causes.probe_devices(edited)
    for name, probe in sorted(probes.items()):
        print("probe", name, probe)
    assert sorted(probes) == ["vprobe_x0_d", "vprobe_x2_s", "vprobe_x4_s", "vprobe_x5_g", "vprobe_x6_g"]
    assert probes["vprobe_x0_d"]["to"] == "n1"
    assert device_fields(edited, "X5")[2] == "zb_x5_g"
    assert edited.splitlines()[-1] == ".ends small"
    assert causes.probe_devices(SMALL) == {}


@pytest.mark.parametrize("edit, message", [
    (lambda text: causes.drop_capacitor(text, "B", "zb"), "no capacitor between B and zb"),
    (lambda text: causes.drop_capacitors_on(text, "p1"), "no capacitor on p1"),
    (lambda text: causes.scale_devices(text, (pmos("C", "p1", "zb"),), 2), "no PMOS gated by C between p1 and zb"),
    (lambda text: causes.swap_gates(text, pmos("B", "VDD", "p1"), pmos("A", "p2", "zb")),
     "no PMOS gated by A between p2 and zb"),
    (lambda text: causes.detach(text, (nmos("Z", "zb", "m1"),), "m1"), "no NMOS gated by Z between zb and m1"),
    (lambda text: causes.detach(text, (nmos("A", "zb", "n1"),), "p1"), "X0 .* has no terminal on p1"),
    (lambda text: causes.drop_diffusion(text, (pmos("B", "VDD", "p1"),), "zb"), "X3 .* has no terminal on zb"),
    (lambda text: causes.probe_net(text, "q9"), "no transistor terminal on q9"),
])
def test_missing_target_fails(edit, message):
    with pytest.raises(CauseError, match=message):
        edit(SMALL)


def test_two_matching_devices_fail():
    text = SMALL.replace("X1 n1 B VSS", "X1 zb A n1")
    with pytest.raises(CauseError, match="2 transistors are a NMOS gated by A between zb and n1: X0 X1"):
        causes.detach(text, (nmos("A", "zb", "n1"),), "n1")


def test_taken_net_fails():
    text = SMALL.replace("Cw3 n1 VSS", "Cw3 n1_detached VSS")
    with pytest.raises(CauseError, match="net n1_detached is already in the netlist"):
        causes.detach(text, (nmos("Z", "zb", "n1"),), "n1")


# the study's own experiments

def test_experiment_names_are_unique():
    for case in causes.cases():
        names = [experiment.name for experiment in case.experiments]
        print(case.cell, " ".join(names))
        assert len(names) == len(set(names))
        assert names[0] == causes.REFERENCE


def test_last_input_next_to_zb_fails():
    stack = (pmos("C", "VDD", "p1"), pmos("B", "p1", "p3"), pmos("A", "p3", "zb"))
    with pytest.raises(CauseError, match="A must gate one reset PMOS away from zb"):
        causes.case("TH23", "separate", ("A", "B", "C"), ("C", "B", "A"), stack, False)
