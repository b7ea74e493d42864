# Drawing primitives for Erhyst row cells

import klayout.db as db

from erhyst.layout import rows

# Kit layer numbers (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

CONT = 160           # Cont.a
CONT_ENDCAP = 50     # M1.c1
ACTIV_ENCL = 70      # Cnt.c
POLY_ENCL = 70       # Cnt.d
POLY_L = 130         # gate length
WIRE = 160           # narrow Metal1 wire over a contact
METAL1_SPACE = 180   # M1.b
LANDING_NARROW = 210  # Via1 (V1.a) with Metal1 enclosure on two sides (V1.c)
LANDING_LONG = 290    # Via1 with the Metal1 endcap on the other two (V1.c1)


class CellCanvas:
    """One cell being drawn: layer handles, boxes in dbu and pin bookkeeping."""

    def __init__(self, layout, cell, width):
        self.layout = layout
        self.cell = cell
        self.width = width
        self.template = rows.template()
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box ({x1},{y1};{x2},{y2}) in {self.cell.name}")
        self.cell.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    # Row frame

    def frame(self):
        t = self.template
        w = self.width
        h = t["height"]
        self.box("prBoundary", 0, 0, w, h)

        # rails, centred on the cell edges
        half = t["rail_width"] // 2
        self.box("Metal1", 0, -half, w, half)
        self.box("Metal1", 0, h - half, w, h + half)

        # tap strips and their contacts
        tap = t["tap_height"] // 2
        self.box("Activ", 0, -tap, w, tap)
        self.box("Activ", 0, h - tap, w, h + tap)
        for x in range(t["tap_cont_offset"], w - CONT + 1, t["tap_cont_pitch"]):
            self.box("Cont", x, -CONT // 2, x + CONT, CONT // 2)
            self.box("Cont", x, h - CONT // 2, x + CONT, h + CONT // 2)

        # wells and implants
        self.box("NWell", -t["nwell_side"], t["nwell_bottom"], w + t["nwell_side"], h + t["nwell_above"])
        self.box("pSD", -t["psd_side"], t["psd_bottom"], w + t["psd_side"], t["psd_top"])
        self.box("pSD", -t["psd_side"], -t["psd_tap_half"], w + t["psd_side"], t["psd_tap_half"])

        # rail pins
        self.pin("VSS", 0, -half, w, half)
        self.pin("VDD", 0, h - half, w, h + half)

    # Devices

    def activ(self, x1, x2, y1, y2):
        self.box("Activ", x1, y1, x2, y2)

    def activ_polygon(self, polygon):
        self.cell.shapes(self.layers["Activ"]).insert(polygon)

    def poly(self, x, y1, y2):
        self.box("GatPoly", x - POLY_L // 2, y1, x + POLY_L // 2, y2)

    def cont(self, x, y):
        """Contact centred on (x, y); Activ or GatPoly must already enclose it."""
        self.box("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)

    def gate_pad(self, x, y):
        """GatPoly head for a gate contact at (x, y)."""
        half = CONT // 2 + POLY_ENCL
        self.box("GatPoly", x - half, y - half, x + half, y + half)

    def gate_contact(self, x, y):
        """Gate contact at (x, y) on its GatPoly head."""
        self.gate_pad(x, y)
        self.cont(x, y)

    # Output stage

    def output_source(self, x):
        """Output inverter sources at x: contacts at both NMOS and all three PMOS levels, strapped
        to their rails."""
        for level in (rows.N_OUT, rows.N_IN):
            self.cont(x, level)
        self.rail_strap(x, "n", rows.N_IN)
        for level in (rows.P_IN, rows.P_MID, rows.P_OUT):
            self.cont(x, level)
        self.rail_strap(x, "p", rows.P_IN)

    def output_drain(self, x):
        """Z: output inverter drains at x, contacted at every level and strapped from N_OUT to P_OUT."""
        for level in (rows.N_OUT, rows.N_IN, rows.P_IN, rows.P_MID, rows.P_OUT):
            self.cont(x, level)
        self.strap(x, rows.N_OUT, rows.P_OUT)

    # Metal1

    def hwire(self, y, x1, x2, ext1=CONT_ENDCAP, ext2=CONT_ENDCAP, width=WIRE):
        """Horizontal Metal1 from contact centre x1 to x2 at height y."""
        lo, hi = min(x1, x2), max(x1, x2)
        self.box("Metal1", lo - CONT // 2 - ext1, y - width // 2, hi + CONT // 2 + ext2, y + width // 2)

    def link(self, y, x1, x2, **ends):
        """Contacts at x1 and x2 on level y, joined by a horizontal wire."""
        self.cont(x1, y)
        self.cont(x2, y)
        self.hwire(y, x1, x2, **ends)

    def vwire(self, x, y1, y2, ext1=CONT_ENDCAP, ext2=CONT_ENDCAP, width=WIRE):
        """Vertical Metal1 from contact centre y1 to y2 at x."""
        lo, hi = min(y1, y2), max(y1, y2)
        self.box("Metal1", x - width // 2, lo - CONT // 2 - ext1, x + width // 2, hi + CONT // 2 + ext2)

    def metal(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    def pin(self, net, x1, y1, x2, y2):
        """Metal1 pin shape with its label; the shape must lie on drawn Metal1 of the net."""
        self.box("Metal1.pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.layers["Metal1.text"]).insert(text)

    def strap(self, x, y1, y2, width=2 * (CONT // 2 + CONT_ENDCAP)):
        """Wide vertical Metal1 over contacts from level y1 to y2, flush with the outer contacts.

        Being 50 wider than the contact on either side, it needs no endcap beyond them.
        """
        lo, hi = min(y1, y2), max(y1, y2)
        self.box("Metal1", x - width // 2, lo - CONT // 2, x + width // 2, hi + CONT // 2)

    def rail_strap(self, x, row, level):
        """Wide Metal1 from a contact level to the rail of its row ('n' to VSS, 'p' to VDD)."""
        if row == "n":
            self.strap(x, 0, level)
        else:
            self.strap(x, level, self.template["height"])

    def rail_contact(self, x, row, level):
        """Contact at (x, level) strapped to the rail of its row."""
        self.cont(x, level)
        self.rail_strap(x, row, level)

    def landing(self, x1, y1, x2, y2):
        """Metal1 and pin shape for a Via1 landing; it must touch a labelled pin shape of its net."""
        self.box("Metal1", x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)

    def wire_landing(self, track, y, up, tall=False):
        """Landing on Metal2 track number track, widening the wire at y up or down into a free track.

        A tall landing is 0.21 um wide and 0.29 um high, a wide one 0.29 um by 0.21 um.
        """
        half, height = (LANDING_NARROW // 2, LANDING_LONG) if tall else (LANDING_LONG // 2, LANDING_NARROW)
        x = track * self.template["pin_pitch"]
        y1 = y - WIRE // 2 if up else y + WIRE // 2 - height
        self.landing(x - half, y1, x + half, y1 + height)

    def strap_landing(self, track, y1, y2):
        """Tall landing on Metal2 track number track from level y1 to level y2, beside a strap."""
        x = track * self.template["pin_pitch"]
        self.landing(x - LANDING_NARROW // 2, y1 - CONT // 2, x + LANDING_NARROW // 2, y2 + CONT // 2)

    def pin_on_wire(self, net, y, x1, x2, ext=CONT_ENDCAP):
        """Pin over a horizontal wire drawn by hwire with its default endcaps."""
        lo, hi = min(x1, x2), max(x1, x2)
        self.pin(net, lo - CONT // 2 - ext, y - WIRE // 2, hi + CONT // 2 + ext, y + WIRE // 2)

    def pin_strap(self, net, x, y1, y2, width=2 * (CONT // 2 + CONT_ENDCAP)):
        lo, hi = min(y1, y2), max(y1, y2)
        self.pin(net, x - width // 2, lo - CONT // 2, x + width // 2, hi + CONT // 2)

    def contact_pad(self, x, y):
        """Metal1 50 wider than a contact on its left and right, flush above and below."""
        half = CONT // 2 + CONT_ENDCAP
        self.box("Metal1", x - half, y - CONT // 2, x + half, y + CONT // 2)
