# Style study: kit compositions, wiring estimate, stimulus, analysis and worst orders

import os
import pathlib

import pytest

from erhyst import catalog
from erhyst.study import kit, styles
from erhyst.study.kit import KitError
from erhyst.study.styles import Cycle, StudyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "styles"
KIT_LEF = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit.STDCELL
VDD = 1.2
TH22 = catalog.gate("TH22")


# composition Verilog

def test_composition_of_the_doc():
    composition = kit.read_composition("TH22")
    assert [instance.cell for instance in composition.instances] == ["sg13g2_o21ai_1", "sg13g2_nand2_1",
                                                                     "sg13g2_nand2_1"]
    nets = composition.nets()
    assert sorted(nets["Z"]) == [("u_either", "B1"), ("u_out", "Y")]
    assert sorted(nets["both"]) == [("u_both", "Y"), ("u_out", "B")]


def test_every_drawn_gate_has_a_composition():
    for gate in styles.GATES:
        composition = kit.read_composition(gate)
        print(gate, composition.module, len(composition.instances), "kit cells")
        assert composition.instances


@pytest.mark.parametrize("gate, message", [
    ("TH23", "cannot read the connection"),
    ("TH23w2", "has ports A B C N"),
    ("TH33", "no module th33_kit"),
])
def test_garbled_compositions_fail(gate, message):
    with pytest.raises(KitError, match=message):
        kit.read_composition(gate, CASES / "compositions.v")


def test_missing_compositions_file_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        kit.read_composition("TH22", tmp_path / "none.v")


def test_open_kit_pin_fails(tmp_path):
    composition = kit.read_composition("TH22n", CASES / "compositions.v")
    for cell, ports in (("sg13g2_nand2_1", "Y A B VDD VSS"), ("sg13g2_a21oi_1", "Y A1 A2 B1 VDD VSS")):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    with pytest.raises(KitError, match="pin B1 of u_out"):
        kit.subcircuit_text(composition, [], "th22n_kit_bare", tmp_path)


# kit netlists

def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(KitError, match="netlist not found"):
        kit.kit_ports("sg13g2_nand2_1", tmp_path)


def test_garbled_kit_netlist_fails(tmp_path):
    (tmp_path / "sg13g2_nand2_1.spice").write_text("* no subcircuit here\nX0 a b c d sg13_lv_nmos\n")
    with pytest.raises(KitError, match="one subcircuit sg13g2_nand2_1 expected, found none"):
        kit.kit_ports("sg13g2_nand2_1", tmp_path)


def test_top_level_wires_and_ports(tmp_path):
    composition = kit.read_composition("TH22")
    for cell, ports in (("sg13g2_nand2_1", "Y A B VDD VSS"), ("sg13g2_o21ai_1", "Y A1 A2 B1 VDD VSS")):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    wiring = [kit.Wire("both", 1.0, 0.5, 0.1234)]
    text = kit.subcircuit_text(composition, wiring, "th22_kit_wired", tmp_path)
    print(text)
    assert ".subckt th22_kit_wired A B Z VDD VSS" in text
    assert "xu_either either A B Z VDD VSS sg13g2_o21ai_1" in text
    assert "xu_out Z either both VDD VSS sg13g2_nand2_1" in text
    assert "cwire_both both VSS 0.1234f" in text


# kit LEF and wiring

def test_layer_capacitance_by_hand():
    # Metal1 of the kit's technology LEF: 3.49e-5 pF/um2 x 0.16 um + 2 x 3.16e-5 pF/um = 0.0688 fF/um
    assert kit.layer_capacitance(KIT_LEF / kit.TECH_LEF, "Metal1") == pytest.approx(0.068784)
    assert kit.layer_capacitance(KIT_LEF / kit.TECH_LEF, "Metal2") == pytest.approx(0.09302)


def test_layer_without_capacitance_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  WIDTH 0.16 ;\n  EDGECAPACITANCE 3.16E-05 ;\nEND Metal1\n")
    with pytest.raises(KitError, match="has no area"):
        kit.layer_capacitance(path, "Metal1")


def test_missing_macro_fails():
    with pytest.raises(KitError, match="no MACRO sg13g2_nokit_1"):
        kit.read_macros(KIT_LEF / kit.CELL_LEF, ["sg13g2_nand2_1", "sg13g2_nokit_1"])


def two_cells():
    composition = kit.Composition(TH22, "th22_kit", ("A", "B", "Z", "N"), [
        kit.Instance("sg13g2_nand2_1", "u_first", {"A": "A", "B": "B", "Y": "middle"}),
        kit.Instance("sg13g2_nand2_1", "u_second", {"A": "middle", "B": "Z", "Y": "N"}),
    ])
    macro = kit.Macro("sg13g2_nand2_1", 2.0, 3.78, {"A": [(1.0, 1.0, 1.2, 2.0)], "B": [(0.2, 1.0, 0.4, 1.2)],
                                                  "Y": [(1.6, 2.0, 1.8, 3.0)]})
    return composition, {"sg13g2_nand2_1": macro}


def test_wire_lengths_by_hand():
    composition, macros = two_cells()
    per_um = {"Metal1": 0.1, "Metal2": 1.0}
    wires = kit.wires(composition, macros, ("u_first", "u_second"), per_um)
    assert [wire.net for wire in wires] == ["middle"]
    # Y of the first cell at (1.7, 2.5), A of the second at (2 + 1.1, 1.5)
    middle = wires[0]
    assert middle.horizontal_um == pytest.approx(1.4)
    assert middle.vertical_um == pytest.approx(1.0)
    assert middle.capacitance_ff == pytest.approx(1.4 * 0.1 + 1.0)


def test_placement_keeps_the_shorter_order():
    composition, macros = two_cells()
    per_um = {"Metal1": 0.1, "Metal2": 1.0}
    # reversed, A of u_second at 1.1 and Y of u_first at 2 + 1.7: 2.6 um along the row
    reverse = kit.wires(composition, macros, ("u_second", "u_first"), per_um)
    assert reverse[0].horizontal_um == pytest.approx(2.6)
    placement = kit.place(composition, macros, per_um)
    assert placement.order == ("u_first", "u_second")
    assert placement.capacitance_ff == pytest.approx(1.14)


# stimulus

def test_every_order_of_arrival_and_leaving():
    assert len(styles.orders(TH22)) == 4
    assert len(styles.orders(catalog.gate("TH23"))) == 36
    assert styles.orders(TH22)[1].label == "arrive A B, leave B A"


def test_timeline_moves_z_on_the_last_needed_input():
    gate = catalog.gate("TH23w2")
    steps, stop = styles.timeline(gate, [Cycle(("B", "A", "C"), ("C", "A", "B"))])
    moves = [(step.pin, step.value) for step in steps if step.z_after != step.z_before]
    assert moves == [("A", 1), ("B", 0)]
    assert stop == pytest.approx(styles.LEAD_S + 6 * styles.STEP_S)


def test_reset_pulse_at_data():
    gate = catalog.gate("TH22n")
    steps, _ = styles.timeline(gate, [Cycle(("A", "B"), ("A", "B"))])
    pulse = [(step.pin, step.value, step.z_after) for step in steps if step.cycle < 0]
    assert pulse == [("A", 1, 0), ("B", 1, 1), ("RST", 1, 0), ("RST", 0, 1), ("A", 0, 1), ("B", 0, 0)]


# analysis on ideal waveforms

def ideal(gate, cycles, delays, stuck=False, resolution=5e-12):
    """Waveforms of a gate whose Z ramps in 20 ps, delays[(cycle, pin)] after the input crosses VDD/2."""
    steps, stop = styles.timeline(gate, cycles)
    times = [index * resolution for index in range(int(stop / resolution) + 1)]
    columns = {}
    for load in styles.LOADS:
        columns[f"v(z_{load})"] = [0.0] * len(times)
        columns[f"i(vvdd_{load})"] = [-1e-6 if time < stop / 2 else 0.0 for time in times]
        for pin in gate.pins:
            columns[f"v({pin.lower()}_{load})"] = [0.0] * len(times)
            columns[f"i(v{pin.lower()}_{load})"] = [-2e-6] * len(times)

    def ramp(time, start, before, after, length):
        if time <= start:
            return before
        if time >= start + length:
            return after
        return before + (after - before) * (time - start) / length

    for load in styles.LOADS:
        z = columns[f"v(z_{load})"]
        for step in steps:
            stop_step = step.start_s + styles.STEP_S
            wave = columns[f"v({step.pin.lower()}_{load})"]
            moved = step.z_after != step.z_before and not stuck
            delay = delays.get((step.cycle, step.pin), 100e-12)
            for index, time in enumerate(times):
                if step.start_s <= time:
                    wave[index] = ramp(time, step.start_s, (1 - step.value) * VDD, step.value * VDD, styles.EDGE_S)
                if step.start_s <= time < stop_step + 1e-15:
                    target = step.z_after if moved else step.z_before
                    if stuck:
                        target = 0
                    z[index] = ramp(time, step.start_s + styles.EDGE_S / 2 + delay - 10e-12, step.z_before * VDD,
                                    target * VDD, 20e-12) if moved else target * VDD
    return steps, times, columns


def analyse(gate, cycles, delays, stuck=False):
    steps, times, columns = ideal(gate, cycles, delays, stuck)
    return styles.analyse(gate, cycles, steps, columns, times, VDD, "cap", "ideal TH22",
                          every_pin=len(cycles) > 1)


def test_delays_read_back():
    cycles = styles.orders(TH22)
    results, capacitance = analyse(TH22, cycles, {(0, "B"): 150e-12, (2, "A"): 120e-12})
    for result in results:
        print(result)
    assert results[0]["set_ps"] == pytest.approx(150, abs=0.5)
    assert results[2]["set_ps"] == pytest.approx(120, abs=0.5)
    assert results[1]["reset_ps"] == pytest.approx(100, abs=0.5)
    # 2 uA for 1 ns over 1.2 V
    assert capacitance["A"] == pytest.approx(2e-6 * 1e-9 / VDD * 1e15, rel=1e-3)


@pytest.mark.parametrize("slow", [0, 3])
def test_worst_set_in_either_order(slow):
    delays = {(cycle, pin): (180e-12 if cycle == slow else 110e-12) for cycle in range(4) for pin in "AB"}
    results, capacitance = analyse(TH22, styles.orders(TH22), delays)
    found = styles.summary(results, capacitance)
    assert found["set_order"] == styles.orders(TH22)[slow].label
    assert found["set_ps"] == pytest.approx(180, abs=0.5)
    assert found["edge_ps"] == pytest.approx(180, abs=0.5)


@pytest.mark.parametrize("first, second", [(90.0, 140.0), (140.0, 90.0)])
def test_worst_reset_of_two(first, second):
    results = [{"order": "one", "set_ps": 50.0, "reset_ps": first}, {"order": "two", "set_ps": 50.0, "reset_ps": second}]
    chosen = styles.worst(results, "reset_ps")
    assert chosen["reset_ps"] == 140.0
    assert chosen["order"] == ("one" if first > second else "two")
    assert styles.worst(results, "set_ps")["order"] == "one"


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no cycle"):
        styles.worst([], "set_ps")


def test_pin_that_never_moves_z_fails():
    steps, times, columns = ideal(TH22, styles.orders(TH22)[:1], {})
    with pytest.raises(StudyError, match="no edge of A moves Z"):
        styles.analyse(TH22, styles.orders(TH22)[:1], steps, columns, times, VDD, "cap", "ideal TH22")


def test_output_that_never_switches_fails():
    with pytest.raises(StudyError, match="Z never switches"):
        analyse(TH22, styles.orders(TH22), {}, stuck=True)


def test_cycle_energy_by_hand():
    results, _ = analyse(TH22, styles.orders(TH22)[:1], {})
    # 1 uA drawn for the first half of the run (2.5 ns), of which the cycle holds the last 1.5 ns
    assert results[0]["energy_fj"] == pytest.approx(VDD * 1e-6 * 1.5e-9 * 1e15, rel=5e-3)


def test_short_waveforms_fail():
    steps, times, columns = ideal(TH22, styles.orders(TH22)[:1], {})
    cut = len(times) // 2
    with pytest.raises(StudyError, match="before the last step"):
        styles.analyse(TH22, styles.orders(TH22)[:1], steps, {key: value[:cut] for key, value in columns.items()},
                       times[:cut], VDD, "cap", "ideal TH22", every_pin=False)


def test_integral_by_hand():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0]
    assert styles.integral(times, values, 0.0, 3.0) == pytest.approx(4.0)
    assert styles.integral(times, values, 0.5, 1.5) == pytest.approx(0.5 * 1.5 + 0.5 * 2.0)


# subjects

def test_missing_cell_netlist_fails(tmp_path):
    subject = styles.Subject("TH22", "separate", "erhyst_th22_separate_1", str(tmp_path / "none.spice"))
    with pytest.raises(StudyError, match="netlist not found"):
        styles.subject_ports(subject)


def test_garbled_cell_netlist_fails(tmp_path):
    path = tmp_path / "erhyst_th22_separate_1.spice"
    path.write_text(".subckt erhyst_th22_separate_1 A B Z VDD VSS\n.ends\n.subckt other A\n.ends\n")
    subject = styles.Subject("TH22", "separate", "erhyst_th22_separate_1", str(path))
    with pytest.raises(StudyError, match="one subcircuit is expected, found 2"):
        styles.subject_ports(subject)


def test_netlist_of_another_cell_fails():
    path = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22n_separate_1.spice"
    subject = styles.Subject("TH22", "separate", "erhyst_th22_separate_1", str(path))
    with pytest.raises(StudyError, match="not a TH22 cell"):
        styles.subject_ports(subject)


# report and command line

def test_table_gives_ratios_to_the_wired_composition():
    results, capacitance = analyse(TH22, styles.orders(TH22), {})
    figures = {}
    for kind, scale in zip(styles.KINDS, (0.5, 1.0, 2.0, 4.0)):
        loaded = styles.summary([{**result, "set_ps": result["set_ps"] * scale} for result in results], capacitance)
        figures[kind] = {"cap": loaded, "inv": loaded, "leakage_pw": 100.0 * scale}
    layouts = {"TH22": {"area_um2": 20.0, "wiring_ff": 0.5}}
    areas = {"erhyst_th22_separate_1": 10.0, "erhyst_th22_composite_1": 15.0}
    text = styles.table_text({"typ_1p20V_25C": {"TH22": figures}}, layouts, areas, "a test run")
    print(text)
    assert "Figures from a test run." in text
    assert "     - 50.0 (0.12)" in text
    assert "     - 25 (0.12)" not in text and "     - 50 (0.12)" in text
    assert "     - 10.00 (0.50)" in text
    assert "kit, 0.50 fF wiring" in text


def test_command_without_kit_netlists_fails(tmp_path, capsys):
    status = styles.main(["--gates", "TH22", "--extracted", str(tmp_path), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "sg13g2_inv_1.spice: netlist not found" in capsys.readouterr().err


def test_cycle_without_a_delay_fails():
    results = [{"order": "one", "set_ps": None, "reset_ps": 90.0}, {"order": "two", "set_ps": 50.0, "reset_ps": 80.0}]
    with pytest.raises(StudyError, match="one: no set_ps"):
        styles.worst(results, "set_ps")
