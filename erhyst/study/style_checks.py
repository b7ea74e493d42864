# Checks of the style study's own figures

import argparse
import dataclasses
import pathlib
import sys

from erhyst import catalog, phases
from erhyst.bench import phase_walk
from erhyst.bench.deck import BenchError, subcircuits
from erhyst.catalog import OUTPUT_PIN
from erhyst.characterise import ngspice
from erhyst.characterise.arcs import SLEW_HIGH, SLEW_LOW, CharacteriseError
from erhyst.characterise.run import corners
from erhyst.study import kit, styles
from erhyst.study.netlist import NetlistError, parse
from erhyst.views import liberty

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "erhyst_th22_separate_1"
ORDER = styles.Cycle(("A", "B"), ("A", "B"))
PIN = "B"
CORNER = "typ_1p20V_25C"
LIBERTY = ROOT / "views" / "lib" / f"erhyst_{CORNER}.lib"
OUT = ROOT / "build" / "study" / "style_checks"

# Set and reset differ by about 12 % in this cell, so 5 % also catches a swapped edge.
DELAY_TOLERANCE = 0.05

# The hand estimate leaves out the internal nodes of the stacks and the crowbar current of the
# output inverter, so it reads low. A halved or doubled energy falls outside either way.
ENERGY_RANGE = (0.7, 1.4)

# The study and the Liberty both take the charge of the edges that move Z, at 50 ps and 10 fF
# against the Liberty's nominal 97 ps and 23 fF.
CAPACITANCE_TOLERANCE = 0.15

# Capacitance figures of the kit's model cards at tt (sg13g2_moslv_parm.lib): toxo for the gate
# oxide, cjorbot per area and cjorsti per length of drain and source junction.
EPSILON_OXIDE_F_PER_M = 3.9 * 8.854e-12
OXIDE_M = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
JUNCTION_AREA_F_PER_M2 = {"sg13_lv_nmos": 0.00097636, "sg13_lv_pmos": 0.00086306}
JUNCTION_EDGE_F_PER_M = {"sg13_lv_nmos": 2.5279e-11, "sg13_lv_pmos": 3.1915e-11}
SWITCHED_NETS = (OUTPUT_PIN, "zb")


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Comparison:
    name: str
    measured: float
    reference: float
    low: float
    high: float
    unit: str

    @property
    def ratio(self):
        return self.measured / self.reference

    @property
    def passed(self):
        return self.low <= self.ratio <= self.high

    def text(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict}  {self.name}: {self.measured:.2f} {self.unit} against {self.reference:.2f} {self.unit}, "
                f"ratio {self.ratio:.3f} (bounds {self.low:.2f} to {self.high:.2f})")


def within(name, measured, reference, tolerance, unit):
    if reference <= 0 or measured <= 0:
        raise CheckError(f"{name}: figures must be positive, got {measured} and {reference}")
    return Comparison(name, measured, reference, 1 - tolerance, 1 + tolerance, unit)


def between(name, measured, reference, low, high, unit):
    if reference <= 0 or measured <= 0:
        raise CheckError(f"{name}: figures must be positive, got {measured} and {reference}")
    return Comparison(name, measured, reference, low, high, unit)


# Liberty

def nearest(values, target):
    """Index of the grid value closest to target; the lower index wins a tie."""
    if not values:
        raise CheckError("an empty grid axis")
    best = 0
    for index, value in enumerate(values):
        if abs(value - target) < abs(values[best] - target):
            best = index
    return best


def liberty_cell(path, cell):
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    found = library.find("cell", cell)
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} cells named {cell}")
    return found[0]


def liberty_delays(path, cell, pin, slew_ns, load_pf):
    """Rise and fall delay of the arc from pin at the grid point nearest slew_ns and load_pf, in ps."""
    group = liberty_cell(path, cell)
    grid = catalog.cell(cell).grid
    slew = grid.slews_ns[nearest(grid.slews_ns, slew_ns)]
    load = grid.loads_pf[nearest(grid.loads_pf, load_pf)]
    outputs = group.find("pin", OUTPUT_PIN)
    if len(outputs) != 1:
        raise CheckError(f"{path}: {cell} has {len(outputs)} pins {OUTPUT_PIN}")
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        # arcs that differ only in their when: STA takes the slowest
        try:
            delays.append(liberty.worst_value(outputs[0], pin, kind, slew, load, f"{path}: {cell}") * 1000)
        except liberty.LibertyError as error:
            raise CheckError(str(error)) from None
    return (*delays, slew, load)


def liberty_capacitance(path, cell, pin):
    pins = liberty_cell(path, cell).find("pin", pin)
    if len(pins) != 1 or "capacitance" not in pins[0].attributes:
        raise CheckError(f"{path}: {cell} has no capacitance on pin {pin}")
    try:
        return float(pins[0].attributes["capacitance"]) * 1000
    except ValueError:
        raise CheckError(f"{path}: {cell} pin {pin} capacitance {pins[0].attributes['capacitance']!r}") from None


# hand estimate of the cycle energy

def netlist_elements(path, cell):
    """MOS devices (name, nets, model, sizes) and capacitors (nets, farads) of a flat netlist of cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: netlist not found")
    text = path.read_text()
    names = [name for name, _ in subcircuits(text)]
    if names != [cell]:
        raise CheckError(f"{path}: holds subcircuits {' '.join(names) or 'none'}, expected {cell} alone")
    devices, capacitors = [], []
    try:
        for line in parse(text):
            if line.kind == "device":
                if line.fields[5] not in OXIDE_M:
                    raise CheckError(f"{path}: device {line.name} has the model {line.fields[5]}, which the estimate "
                                     "has no figures for")
                sizes = {key: phases.spice_number(value, path) for key, value in
                         (field.split("=", 1) for field in line.fields[6:])}
                devices.append((line.name, line.fields[1:5], line.fields[5], sizes))
            elif line.kind == "capacitor":
                capacitors.append((line.fields[1:3], phases.spice_number(line.fields[3], path)))
    except (NetlistError, phases.PhaseError) as error:
        raise CheckError(f"{path}: {error}") from None
    if not devices:
        raise CheckError(f"{path}: no device in subcircuit {cell}")
    return devices, capacitors


def switched_capacitance_f(netlist, cell, nets=SWITCHED_NETS):
    """Capacitance of the nets that swing rail to rail once each way in a cycle: wiring, gates and junctions."""
    devices, capacitors = netlist_elements(netlist, cell)
    total = 0.0
    for net in nets:
        if not any(net in terminals for _, terminals, _, _ in devices):
            raise CheckError(f"{netlist}: no device on net {net}")
        total += sum(value for pair, value in capacitors if net in pair)
        for name, (drain, gate, source, _), model, sizes in devices:
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in sizes:
                    raise CheckError(f"{netlist}: device {name} has no {key}")
            if gate == net:
                total += EPSILON_OXIDE_F_PER_M / OXIDE_M[model] * sizes["w"] * sizes["l"]
            for terminal, area, edge in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal == net:
                    total += JUNCTION_AREA_F_PER_M2[model] * sizes[area] + JUNCTION_EDGE_F_PER_M[model] * sizes[edge]
    return total


# the second simulation: the phase walk's first cycle

def phase_walk_delays(netlist, folder, corner):
    """Set and reset delay of the phase walk's first cycle, and the pins that moved Z, in ps."""
    try:
        _, results = phase_walk.walk_steps(CELL, netlist, folder, ngspice.corner_lines(corner), corner["vdd"])
    except (BenchError, phases.PhaseError, CharacteriseError) as error:
        raise CheckError(str(error)) from None
    timed = [result for result in results if result.kind == "threshold"]
    rises = [result for result in timed if result.z]
    falls = [result for result in timed if not result.z]
    if not rises or not falls or rises[0].delay_s is None or falls[0].delay_s is None:
        raise CheckError(f"{netlist}: the phase walk timed no set or no reset edge")
    return rises[0].delay_s * 1e12, falls[0].delay_s * 1e12, rises[0].pin, falls[0].pin


# all checks

def checks(netlist, load_netlist, liberty_path, out, limits):
    corner = corners(limits, [CORNER])[0]
    out = pathlib.Path(out)
    subject = styles.Subject("TH22", "separate", CELL, str(netlist))
    found = []

    # the study's order against the phase walk
    study = styles.measure(subject, corner, out / "study", load_netlist, cycles=[ORDER])["cap"]
    order = study["orders"][0]
    walk_set, walk_reset, set_pin, reset_pin = phase_walk_delays(netlist, out / "phase_walk", corner)
    if (set_pin, reset_pin) != (ORDER.arrive[-1], ORDER.leave[-1]):
        raise CheckError(f"the phase walk's first cycle moves Z with {set_pin} and {reset_pin}, "
                         f"the study's order with {ORDER.arrive[-1]} and {ORDER.leave[-1]}")
    found.append(within(f"set delay, {order['order']}, against the phase walk", order["set_ps"], walk_set,
                        DELAY_TOLERANCE, "ps"))
    found.append(within(f"reset delay, {order['order']}, against the phase walk", order["reset_ps"], walk_reset,
                        DELAY_TOLERANCE, "ps"))

    # the study's order at the Liberty's nearest grid point
    rise, fall, slew_ns, load_pf = liberty_delays(liberty_path, CELL, PIN, styles.EDGE_S * (SLEW_HIGH - SLEW_LOW) * 1e9,
                                                  styles.LOAD_F * 1e12)
    edge_s = slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    grid = styles.measure(subject, corner, out / "grid", load_netlist, edge_s=edge_s, load_f=load_pf * 1e-12,
                          cycles=[ORDER])["cap"]["orders"][0]
    point = f"{slew_ns} ns and {load_pf} pF"
    found.append(within(f"set delay at {point} against the Liberty's cell_rise of {PIN}", grid["set_ps"], rise,
                        DELAY_TOLERANCE, "ps"))
    found.append(within(f"reset delay at {point} against the Liberty's cell_fall of {PIN}", grid["reset_ps"], fall,
                        DELAY_TOLERANCE, "ps"))

    # cycle energy against switched capacitance times VDD squared
    switched = switched_capacitance_f(netlist, CELL) + styles.LOAD_F
    estimate = switched * corner["vdd"] ** 2 * 1e15
    found.append(between(f"cycle energy against {switched * 1e15:.2f} fF x VDD^2", order["energy_fj"], estimate,
                         *ENERGY_RANGE, "fJ"))

    # input capacitance against the Liberty
    found.append(within(f"input capacitance of {PIN} against the Liberty", study["capacitance_ff"][PIN],
                        liberty_capacitance(liberty_path, CELL, PIN), CAPACITANCE_TOLERANCE, "fF"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m erhyst.study.style_checks",
        description=f"Compare the style study's figures for {CELL} at {CORNER} with the phase walk, the Liberty "
                    "and a hand estimate of the cycle energy.")
    parser.add_argument("--netlist", default=str(kit.EXTRACTED / f"{CELL}.spice"))
    parser.add_argument("--load", default=str(kit.EXTRACTED / f"{styles.LOAD_CELL}.spice"))
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--limits", default=str(styles.LIMITS))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)

    print(f"style checks: {CELL} at {CORNER}, run folders in {arguments.out}", flush=True)
    try:
        found = checks(arguments.netlist, arguments.load, arguments.liberty, arguments.out, arguments.limits)
    except (CheckError, styles.StudyError, CharacteriseError) as error:
        print(f"style checks: error: {error}", file=sys.stderr, flush=True)
        return 2
    for comparison in found:
        print(comparison.text(), flush=True)
    failed = sum(not comparison.passed for comparison in found)
    print(f"style checks: {len(found) - failed} of {len(found)} pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
