# Column placer for the shared NMOS and PMOS diffusion rows

from dataclasses import dataclass

import klayout.db as db

from erhyst.layout import rows
from erhyst.layout.primitives import ACTIV_ENCL, CONT, POLY_L

CONT_TO_GATE = 110       # Cnt.f
POLY_TO_ACTIV = 70       # Gat.d
ACTIV_SPACE = 210        # Act.b
EDGE_MARGIN = 110        # half of Act.b across an abutment, rounded up
GRID = 5

# A contact above a narrow device's strip sits in full-height Activ, which keeps Gat.d from the
# narrow gate's bare poly, so the contact moves this much further from that gate.
TALL_EXTRA = POLY_TO_ACTIV + ACTIV_ENCL - CONT_TO_GATE

# Beside a gate that has no device in a row, the Activ of that row ends Gat.d short of its poly.
OPEN_CLEARANCE = POLY_TO_ACTIV + ACTIV_ENCL


@dataclass
class Gate:
    """One poly column.

    narrow names the rows ('n', 'p' or both) where the device only holds a state. Its Activ
    there is the row's narrow strip next to the rail. rows names the rows where the column has
    a device at all; in the other row its poly crosses field oxide and the diffusion stops on
    either side.
    """
    net: str
    output: bool = False      # output stage: its Activ runs take the output widths
    narrow: str = ""
    rows: str = "np"


@dataclass
class Gap:
    """Diffusion between two gates, or at a row end.

    extra widens the gap (at an end: moves the contact away from the gate).
    nbreak and pbreak cut the NMOS or PMOS diffusion in the middle of the gap,
    leaving a contact on either side.
    ntall and ptall mark a gap whose contact in that row lies outside a neighbouring narrow
    device's strip, so the gap keeps full-height Activ there.
    """
    extra: int = 0
    nbreak: bool = False
    pbreak: bool = False
    ntall: bool = False
    ptall: bool = False

    def tall(self, row):
        return self.ntall if row == "n" else self.ptall

    def cut(self, row):
        return self.nbreak if row == "n" else self.pbreak


def _narrow(gate, row):
    return gate is not None and row in gate.narrow


def _open(gate):
    return gate is not None and gate.rows != "np"


class Placement:
    """x positions of gates and diffusion contacts, and the Activ runs of each row."""

    def __init__(self, columns):
        if not columns or not isinstance(columns[0], Gap) or not isinstance(columns[-1], Gap):
            raise ValueError("a column list starts and ends with a Gap")
        for left, right in zip(columns, columns[1:]):
            if type(left) is type(right):
                raise ValueError("gates and gaps must alternate")
        self.columns = columns
        self.gates = [c for c in columns if isinstance(c, Gate)]
        self.gaps = [c for c in columns if isinstance(c, Gap)]
        for end in (self.gaps[0], self.gaps[-1]):
            if end.nbreak or end.pbreak:
                raise ValueError("a row end cannot carry a break")
        for gate in self.gates:
            if set(gate.narrow) - {"n", "p"}:
                raise ValueError(f"gate {gate.net}: narrow takes 'n' and 'p' only")
            if gate.output and gate.narrow:
                raise ValueError(f"gate {gate.net}: an output device cannot be narrow")
            if gate.rows not in ("np", "n", "p"):
                raise ValueError(f"gate {gate.net}: rows takes 'np', 'n' or 'p'")
            if gate.output and gate.rows != "np":
                raise ValueError(f"gate {gate.net}: an output device needs both rows")
            if set(gate.narrow) - set(gate.rows):
                raise ValueError(f"gate {gate.net}: narrow names a row without a device")
        self._place()

    def _neighbours(self, index):
        left = self.gates[index - 1] if index > 0 else None
        right = self.gates[index] if index < len(self.gates) else None
        return left, right

    def _clearance(self, index, side):
        """Contact to gate distance on one side of gap index."""
        gap = self.gaps[index]
        left, right = self._neighbours(index)
        gate = left if side == "left" else right
        clearance = OPEN_CLEARANCE if _open(gate) else CONT_TO_GATE
        for row in "np":
            if gap.tall(row) and _narrow(gate, row):
                clearance = max(clearance, CONT_TO_GATE + TALL_EXTRA)
        return clearance

    def _place(self):
        # gate centres, from a provisional origin at the first Activ edge
        first = self._clearance(0, "right")
        x = ACTIV_ENCL + CONT + first + self.gaps[0].extra + POLY_L // 2
        self.g = []
        for index in range(len(self.gates)):
            self.g.append(x)
            if index + 1 < len(self.gates):
                gap = self.gaps[index + 1]
                left = self._clearance(index + 1, "left")
                right = self._clearance(index + 1, "right")
                if gap.nbreak or gap.pbreak:
                    span = left + right + 2 * (CONT + ACTIV_ENCL) + ACTIV_SPACE
                else:
                    span = left + CONT + right
                x += POLY_L + span + gap.extra
        last = self._clearance(len(self.gaps) - 1, "left")
        content = self.g[-1] + POLY_L // 2 + last + CONT + ACTIV_ENCL + self.gaps[-1].extra

        site = rows.template()["site_width"]
        width = -(-(content + 2 * EDGE_MARGIN) // site) * site
        shift = (width - content) // 2 // GRID * GRID
        self.width = width
        self.g = [x + shift for x in self.g]

        # contact centres of each gap: one for an unbroken row, a left and a right one at a break
        self.d = []
        self.dl = []
        self.dr = []
        for index, gap in enumerate(self.gaps):
            left_gate = self.g[index - 1] if index > 0 else None
            right_gate = self.g[index] if index < len(self.g) else None
            if left_gate is not None:
                from_left = left_gate + POLY_L // 2 + self._clearance(index, "left") + CONT // 2
            if right_gate is not None:
                from_right = right_gate - POLY_L // 2 - self._clearance(index, "right") - CONT // 2
            if left_gate is None:
                centre = from_right - gap.extra
                self.d.append(centre)
                self.dl.append(centre)
                self.dr.append(centre)
            elif right_gate is None:
                centre = from_left + gap.extra
                self.d.append(centre)
                self.dl.append(centre)
                self.dr.append(centre)
            else:
                middle = (from_left + from_right) // 2 // GRID * GRID
                self.d.append(middle)
                self.dl.append(from_left)
                self.dr.append(from_right)

        self.left_activ = self.d[0] - CONT // 2 - ACTIV_ENCL
        self.right_activ = self.d[-1] + CONT // 2 + ACTIV_ENCL

    def activ_runs(self, row):
        """(x1, x2, output) of each Activ run of row 'n' or 'p'.

        A run ends at a break and at a gate without a device in the row.
        """
        runs = []
        start = None
        output = False
        for index, gate in enumerate(self.gates):
            left, right = self.gaps[index], self.gaps[index + 1]
            if row not in gate.rows:
                continue
            if start is None:
                start = (self.dr[index] if left.cut(row) else self.d[index]) - CONT // 2 - ACTIV_ENCL
                output = False
            output = output or gate.output
            following = self.gates[index + 1] if index + 1 < len(self.gates) else None
            if right.cut(row) or following is None or row not in following.rows:
                end = self.dl[index + 1] if right.cut(row) else self.d[index + 1]
                runs.append((start, end + CONT // 2 + ACTIV_ENCL, output))
                start = None
        for x1, x2, _ in runs:
            kinds = {gate.output for x, gate in zip(self.g, self.gates) if x1 < x < x2}
            if len(kinds) > 1:
                raise ValueError(f"Activ run {x1}..{x2} mixes output and network gates")
        return runs

    def activ_boxes(self, row):
        """Activ boxes of one row: full height where a wide device or a tall contact needs it,
        the narrow strip elsewhere, and full height kept Gat.d clear of every narrow gate."""
        network = rows.NMOS_ACTIV if row == "n" else rows.PMOS_ACTIV
        output_stage = rows.NMOS_OUTPUT_ACTIV if row == "n" else rows.PMOS_OUTPUT_ACTIV
        strip = rows.NMOS_NARROW if row == "n" else rows.PMOS_NARROW
        half = POLY_L // 2
        boxes = []
        for x1, x2, output in self.activ_runs(row):
            full = output_stage if output else network
            inside = [index for index, x in enumerate(self.g) if x1 < x < x2]

            # gates
            for index in inside:
                y1, y2 = strip if _narrow(self.gates[index], row) else full
                boxes.append((self.g[index] - half, self.g[index] + half, y1, y2))

            # diffusion between and beyond the gates
            edges = [x1] + [x for index in inside for x in (self.g[index] - half, self.g[index] + half)] + [x2]
            for position, (left_x, right_x) in enumerate(zip(edges[0::2], edges[1::2])):
                left = self.gates[inside[position - 1]] if position > 0 else None
                right = self.gates[inside[position]] if position < len(inside) else None
                gap = self.gaps[inside[0] + position]
                left_narrow = _narrow(left, row)
                right_narrow = _narrow(right, row)
                boxes.append((left_x, right_x, *strip))
                wide_neighbour = (left is not None and not left_narrow) or (right is not None and not right_narrow)
                if wide_neighbour or gap.tall(row) or left is None or right is None:
                    if left is None and right_narrow and not gap.tall(row):
                        continue
                    if right is None and left_narrow and not gap.tall(row):
                        continue
                    lo = left_x + (POLY_TO_ACTIV if left_narrow else 0)
                    hi = right_x - (POLY_TO_ACTIV if right_narrow else 0)
                    if hi - lo < CONT + 2 * ACTIV_ENCL and (left_narrow or right_narrow):
                        raise ValueError(f"gap at {left_x}..{right_x} too short for full-height Activ")
                    boxes.append((lo, hi, *full))
        return boxes

    def draw_devices(self, canvas):
        """Activ of both rows and one GatPoly column per gate."""
        for row in "np":
            region = db.Region()
            for x1, x2, y1, y2 in self.activ_boxes(row):
                region.insert(db.Box(x1, y1, x2, y2))
            region.merge()
            for polygon in region.each():
                canvas.activ_polygon(polygon)
        bottom = min(rows.NMOS_ACTIV[0], rows.NMOS_OUTPUT_ACTIV[0]) - rows.POLY_ENDCAP
        top = max(rows.PMOS_ACTIV[1], rows.PMOS_OUTPUT_ACTIV[1]) + rows.POLY_ENDCAP
        for x in self.g:
            canvas.poly(x, bottom, top)
