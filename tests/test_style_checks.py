# Checks of the style study's figures: bounds, grid lookup, Liberty reads and the energy estimate

import pathlib

import pytest

from erhyst.study import style_checks
from erhyst.study.style_checks import CheckError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "styles"
LIBERTY = ROOT / "views" / "lib" / "erhyst_typ_1p20V_25C.lib"
CELL = "erhyst_th22_separate_1"


# bounds

@pytest.mark.parametrize("measured, passed", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_delay_tolerance_edges(measured, passed):
    assert style_checks.within("delay", measured, 100.0, 0.05, "ps").passed is passed


@pytest.mark.parametrize("measured, passed", [(69.9, False), (70.1, True), (139.9, True), (140.1, False)])
def test_energy_range_edges(measured, passed):
    assert style_checks.between("energy", measured, 100.0, 0.7, 1.4, "fJ").passed is passed


def test_swapped_edges_fail():
    # the TH22 separate cell sets in about 126 ps and resets in about 140 ps
    assert not style_checks.within("set", 140.1, 125.9, style_checks.DELAY_TOLERANCE, "ps").passed
    assert not style_checks.within("reset", 125.9, 140.1, style_checks.DELAY_TOLERANCE, "ps").passed


def test_halved_and_doubled_energy_fail():
    low, high = style_checks.ENERGY_RANGE
    assert not style_checks.between("energy", 15.0, 30.0, low, high, "fJ").passed
    assert not style_checks.between("energy", 60.0, 30.0, low, high, "fJ").passed


def test_zero_figure_fails():
    with pytest.raises(CheckError, match="must be positive"):
        style_checks.within("delay", 0.0, 100.0, 0.05, "ps")


# grid lookup

@pytest.mark.parametrize("target, index", [(0.030, 0), (0.060, 1), (0.05, 0), (3.0, 4), (0.0, 0)])
def test_nearest_grid_value(target, index):
    assert style_checks.nearest((0.0186, 0.0966, 0.3294, 1.263, 2.5074), target) == index


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)])
def test_nearest_tie_takes_the_lower_index(values):
    assert style_checks.nearest(values, 2.0) == 0


def test_nearest_of_an_empty_axis_fails():
    with pytest.raises(CheckError, match="empty grid axis"):
        style_checks.nearest((), 1.0)


# Liberty

def test_liberty_delays_at_the_nearest_grid_point():
    rise, fall, slew, load = style_checks.liberty_delays(LIBERTY, CELL, "B", 0.030, 0.010)
    assert (slew, load) == (0.0186, 0.0122)
    print(f"B at 18.6 ps and 12.2 fF: rise {rise:.2f} ps, fall {fall:.2f} ps")
    assert 50 < rise < fall < 200


def test_liberty_delays_of_a_pin_without_arc_fail():
    with pytest.raises(CheckError, match="no cell_rise table in the arcs from C"):
        style_checks.liberty_delays(LIBERTY, CELL, "C", 0.030, 0.010)


def test_liberty_of_another_cell_fails():
    with pytest.raises(CheckError, match="0 cells named erhyst_th33_separate_1"):
        style_checks.liberty_capacitance(LIBERTY, "erhyst_th33_separate_1", "B")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (cut) {\n  cell (erhyst_th22_separate_1) {\n    area : 18.144;\n")
    with pytest.raises(CheckError, match="ends inside a group"):
        style_checks.liberty_capacitance(path, CELL, "B")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        style_checks.liberty_delays(tmp_path / "none.lib", CELL, "B", 0.03, 0.01)


def test_missing_pin_capacitance_fails():
    with pytest.raises(CheckError, match="no capacitance on pin C"):
        style_checks.liberty_capacitance(LIBERTY, CELL, "C")


# energy estimate

def test_switched_capacitance_by_hand():
    # Z: 1 fF wiring, NMOS drain 1 um2 x 0.976 fF/um2 + 2 um x 0.0253 fF/um
    # zb: 1 fF wiring, NMOS gate 0.1 um2 x 15.41 fF/um2, PMOS drain 2 um2 x 0.863 fF/um2 + 4 um x 0.0319 fF/um
    found = style_checks.switched_capacitance_f(CASES / "switched.spice", "hand_cell")
    assert found == pytest.approx(6.422e-15, rel=1e-3)


def test_garbled_device_fails():
    with pytest.raises(CheckError, match="a transistor needs drain, gate, source, bulk"):
        style_checks.switched_capacitance_f(CASES / "garbled.spice", "hand_cell")


def test_device_without_sizes_fails(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text(".subckt hand_cell A Z VDD VSS\nX0 Z zb VSS VSS sg13_lv_nmos w=1u l=0.1u\n"
                    "X1 zb A VDD VDD sg13_lv_pmos w=1u l=0.1u\n.ends hand_cell\n")
    with pytest.raises(CheckError, match="device X0 has no ad"):
        style_checks.switched_capacitance_f(path, "hand_cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="netlist not found"):
        style_checks.switched_capacitance_f(tmp_path / "none.spice", "hand_cell")


def test_netlist_without_the_cell_fails():
    with pytest.raises(CheckError, match="holds subcircuits hand_cell, expected other_cell alone"):
        style_checks.switched_capacitance_f(CASES / "switched.spice", "other_cell")


def test_device_of_another_model_fails(tmp_path):
    path = tmp_path / "hv.spice"
    path.write_text((CASES / "switched.spice").read_text().replace("sg13_lv_nmos", "sg13_hv_nmos"))
    with pytest.raises(CheckError, match="model sg13_hv_nmos, which the estimate has no figures for"):
        style_checks.switched_capacitance_f(path, "hand_cell")
