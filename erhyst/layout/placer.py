# Column placer for the shared NMOS and PMOS diffusion rows

from dataclasses import dataclass

from erhyst.layout import rows
from erhyst.layout.primitives import ACTIV_ENCL, CONT, POLY_L

CONT_TO_GATE = 110       # Cnt.f
ACTIV_SPACE = 210        # Act.b
EDGE_MARGIN = 110        # half of Act.b across an abutment, rounded up
GRID = 5


@dataclass
class Gate:
    net: str
    output: bool = False      # output stage: its Activ runs take the output widths


@dataclass
class Gap:
    """Diffusion between two gates, or at a row end.

    extra widens the gap (at an end: moves the contact away from the gate).
    nbreak and pbreak cut the NMOS or PMOS diffusion in the middle of the gap,
    leaving a contact on either side.
    """
    extra: int = 0
    nbreak: bool = False
    pbreak: bool = False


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
        self._place()

    def _place(self):
        contacted = CONT_TO_GATE + CONT + CONT_TO_GATE
        end_run = CONT_TO_GATE + CONT + ACTIV_ENCL
        split = 2 * end_run + ACTIV_SPACE

        # gate centres, from a provisional origin at the first Activ edge
        x = end_run + self.gaps[0].extra + POLY_L // 2
        self.g = []
        for index, gate in enumerate(self.gates):
            self.g.append(x)
            gap = self.gaps[index + 1]
            if index + 1 < len(self.gates):
                span = split if (gap.nbreak or gap.pbreak) else contacted
                x += POLY_L + span + gap.extra
        right_edge = self.g[-1] + POLY_L // 2 + end_run + self.gaps[-1].extra
        content = right_edge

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
            if left_gate is None:
                centre = right_gate - POLY_L // 2 - CONT_TO_GATE - CONT // 2 - gap.extra
                self.d.append(centre)
                self.dl.append(centre)
                self.dr.append(centre)
            elif right_gate is None:
                centre = left_gate + POLY_L // 2 + CONT_TO_GATE + CONT // 2 + gap.extra
                self.d.append(centre)
                self.dl.append(centre)
                self.dr.append(centre)
            else:
                self.d.append((left_gate + right_gate) // 2 // GRID * GRID)
                self.dl.append(left_gate + POLY_L // 2 + CONT_TO_GATE + CONT // 2)
                self.dr.append(right_gate - POLY_L // 2 - CONT_TO_GATE - CONT // 2)

        self.left_activ = self.d[0] - CONT // 2 - ACTIV_ENCL
        self.right_activ = self.d[-1] + CONT // 2 + ACTIV_ENCL

    def activ_runs(self, row):
        """(x1, x2, output) of each Activ run of row 'n' or 'p'."""
        runs = []
        start = self.left_activ
        output = False
        for index, gap in enumerate(self.gaps[1:-1], start=1):
            output = output or self.gates[index - 1].output
            cut = gap.nbreak if row == "n" else gap.pbreak
            if cut:
                runs.append((start, self.dl[index] + CONT // 2 + ACTIV_ENCL, output))
                start = self.dr[index] - CONT // 2 - ACTIV_ENCL
                output = False
        output = output or self.gates[-1].output
        runs.append((start, self.right_activ, output))
        for x1, x2, _ in runs:
            kinds = {gate.output for x, gate in zip(self.g, self.gates) if x1 < x < x2}
            if len(kinds) > 1:
                raise ValueError(f"Activ run {x1}..{x2} mixes output and network gates")
        return runs

    def draw_devices(self, canvas):
        """Activ of both rows and one GatPoly column per gate."""
        heights = (
            ("n", rows.NMOS_ACTIV, rows.NMOS_OUTPUT_ACTIV),
            ("p", rows.PMOS_ACTIV, rows.PMOS_OUTPUT_ACTIV),
        )
        for row, network, output_stage in heights:
            for x1, x2, output in self.activ_runs(row):
                y1, y2 = output_stage if output else network
                canvas.activ(x1, x2, y1, y2)
        bottom = min(rows.NMOS_ACTIV[0], rows.NMOS_OUTPUT_ACTIV[0]) - rows.POLY_ENDCAP
        top = max(rows.PMOS_ACTIV[1], rows.PMOS_OUTPUT_ACTIV[1]) + rows.POLY_ENDCAP
        for x in self.g:
            canvas.poly(x, bottom, top)
