# Gate and cell catalog

import dataclasses

STYLES = ("separate", "composite")
DRIVES = (1, 2)
RESET_KINDS = ("", "n", "d")
RESET_PIN = "RST"
OUTPUT_PIN = "Z"
PREFIX = "erhyst_"


class CatalogError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Gate:
    name: str
    inputs: tuple
    set_terms: tuple
    reset: str = ""
    weights: tuple = ()
    threshold: int = 0

    @property
    def key(self):
        return self.name.lower()

    @property
    def hold1(self):
        return self.inputs

    @property
    def pins(self):
        return self.inputs + ((RESET_PIN,) if self.reset else ())

    @property
    def is_threshold(self):
        return bool(self.weights)


@dataclasses.dataclass(frozen=True)
class Grid:
    """Input slews and loads of every table; nominal is the point of the datasheet, the Verilog delays and the
    input capacitance."""

    slews_ns: tuple
    loads_pf: tuple
    nominal: tuple


@dataclasses.dataclass(frozen=True)
class Cell:
    gate: Gate
    style: str
    drive: int

    @property
    def name(self):
        return f"{PREFIX}{self.gate.key}_{self.style}_{self.drive}"

    @property
    def grid(self):
        return GRIDS[self.drive]


def _terms(text):
    return tuple(tuple(term) for term in text.split("+"))


# ten core gates; the weight-2 input is always A
GATES = {
    gate.key: gate
    for gate in (
        Gate("TH22", ("A", "B"), _terms("AB"), weights=(1, 1), threshold=2),
        Gate("TH23", ("A", "B", "C"), _terms("AB+AC+BC"), weights=(1, 1, 1), threshold=2),
        Gate("TH23w2", ("A", "B", "C"), _terms("A+BC"), weights=(2, 1, 1), threshold=2),
        Gate("TH22n", ("A", "B"), _terms("AB"), reset="n", weights=(1, 1), threshold=2),
        Gate("TH33", ("A", "B", "C"), _terms("ABC"), weights=(1, 1, 1), threshold=3),
        Gate("TH34w2", ("A", "B", "C", "D"), _terms("AB+AC+AD+BCD"), weights=(2, 1, 1, 1), threshold=3),
        Gate("TH44", ("A", "B", "C", "D"), _terms("ABCD"), weights=(1, 1, 1, 1), threshold=4),
        Gate("TH22d", ("A", "B"), _terms("AB"), reset="d", weights=(1, 1), threshold=2),
        Gate("THand0", ("A", "B", "C", "D"), _terms("AB+BC+AD")),
        Gate("THxor0", ("A", "B", "C", "D"), _terms("AB+CD")),
    )
}

# The ends, the nominal point and most points are the kit's own index values (sg13g2_inv_1 and
# sg13g2_inv_2 in sg13g2_stdcell_typ_1p20V_25C.lib). 1.6 ns and the two loads between 1 fF and the
# nominal load are the project's own, where delay and transition bend too sharply for STA's straight
# reading between the kit's points. They are fixed here so that every machine writes the same tables.
GRIDS = {
    1: Grid((0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.6, 2.5074),
            (0.001, 0.004, 0.0122, 0.0234, 0.0648, 0.18, 0.3), (0.0966, 0.0234)),
    2: Grid((0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.6, 2.5074),
            (0.001, 0.008, 0.0244, 0.0468, 0.1296, 0.36, 0.6), (0.0966, 0.0468)),
}

CELLS = {
    cell.name: cell
    for gate in GATES.values()
    for style in STYLES
    for drive in DRIVES
    for cell in (Cell(gate, style, drive),)
}


def gate(name):
    found = GATES.get(name.lower())
    if found is None:
        raise CatalogError(f"unknown gate {name} (known: {' '.join(g.name for g in GATES.values())})")
    return found


def cell(name):
    found = CELLS.get(name)
    if found is None:
        raise CatalogError(f"unknown cell {name}")
    return found


def _check():
    for entry in GATES.values():
        if entry.reset not in RESET_KINDS:
            raise CatalogError(f"{entry.name}: unknown reset kind {entry.reset!r}")
        used = {pin for term in entry.set_terms for pin in term}
        if used != set(entry.inputs):
            raise CatalogError(f"{entry.name}: set function uses {sorted(used)}, inputs are {list(entry.inputs)}")
        if entry.weights and (len(entry.weights) != len(entry.inputs) or entry.threshold < 1):
            raise CatalogError(f"{entry.name}: weights and threshold do not fit the inputs")
    for drive, grid in GRIDS.items():
        for axis in (grid.slews_ns, grid.loads_pf):
            if len(axis) < 2 or list(axis) != sorted(set(axis)):
                raise CatalogError(f"X{drive}: a grid axis must hold at least 2 rising values")
        slew, load = grid.nominal
        if slew not in grid.slews_ns or load not in grid.loads_pf:
            raise CatalogError(f"X{drive}: the nominal point {grid.nominal} is not on the grid")


_check()
