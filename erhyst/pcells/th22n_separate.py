# TH22n, separate networks with an active-high reset

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# RST inverter, reset cut and pull-up, set B, set A, hold Z, hold A, hold B, output inverter;
# the NMOS row breaks between the cut's foot and the set B drain
COLUMNS = [
    Gap(), Gate("RST", narrow="np"), Gap(), Gate("RSTB", narrow="p"), Gap(nbreak=True),
    Gate("B"), Gap(), Gate("A"), Gap(), Gate("Z", narrow="np"), Gap(), Gate("A", narrow="np"),
    Gap(ntall=True, ptall=True), Gate("B", narrow="np"),
    Gap(extra=15, nbreak=True, pbreak=True), Gate("ZB", output=True), Gap(extra=65),
]

# The inverter's gate contact sits this far left of its gate, on a GatPoly tab, so that its
# pad keeps M1.b from the Z strap without a wider cell.
INVERTER_PAD_SHIFT = 120


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th22n_separate: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr
    pitch = canvas.template["pin_pitch"]

    # RSTB: RST inverter drains through both rows to the reset gate
    canvas.cont(d[0], N_OUT)
    canvas.vwire(d[0], N_OUT, N_IN, ext2=0)
    canvas.hwire(N_IN, d[0], g[1], ext1=0, ext2=0)
    canvas.cont(d[0], P_OUT)
    canvas.vwire(d[0], P_IN, P_OUT, ext1=0)
    canvas.hwire(P_IN, d[0], g[1], ext1=0, ext2=0)
    canvas.vwire(g[1], N_IN, P_IN, ext1=0, ext2=0)

    # rails: RST inverter and reset pull-up sources, set A source, inverter sources
    canvas.rail_contact(d[1], "n", N_OUT)
    canvas.rail_contact(d[1], "p", P_OUT)
    canvas.rail_contact(d[4], "p", P_OUT)
    canvas.output_source(dr[7])

    # f: reset cut drain to the set A and hold Z sources, under ZB
    canvas.link(N_OUT, dl[2], d[4])

    # n2 and p2: hold Z drains to the hold B sources, under and over ZB
    canvas.link(N_OUT, d[5], dl[7])
    canvas.link(P_OUT, d[5], dl[7])

    # ZB: PMOS drains along P_MID, down to N_IN in the NMOS break
    canvas.link(P_MID, d[2], d[6])
    canvas.vwire(d[2], N_IN, P_MID, ext1=0, ext2=0)

    # Run the NMOS drains along N_IN, then rise 0.39 um right of the hold B gate, M1.b clear of
    # its contact and of the inverter's VSS strap; the 15 nm added to the inverter break make room.
    rise = g[6] + 390
    canvas.cont(dr[2], N_IN)
    canvas.cont(d[6], N_IN)
    canvas.hwire(N_IN, d[2], rise, ext1=0, ext2=0)
    canvas.vwire(rise, N_IN, BAND1, ext1=0, ext2=0)

    # ZB to the inverter gate
    inverter_pad = g[7] - INVERTER_PAD_SHIFT
    canvas.hwire(BAND1, rise, inverter_pad, ext1=0, ext2=0)
    canvas.vwire(inverter_pad, BAND1, BAND2, ext1=0, ext2=0)
    canvas.contact_pad(inverter_pad, BAND2)

    # Z: inverter drains
    canvas.output_drain(d[8])

    # gate contacts
    for index, level in ((0, BAND2), (1, BAND2), (2, BAND1), (3, BAND2), (4, BAND3), (5, BAND2), (6, BAND1)):
        canvas.gate_contact(g[index], level)
    canvas.gate_contact(inverter_pad, BAND2)

    # Stretch the RST pad to M1.b from the RSTB column, for the Metal1 minimum area (M1.d).
    rst = (pitch - 180, BAND2 - CONT // 2, g[1] - 260, BAND2 + CONT // 2)
    canvas.metal(*rst)

    # A, B and Z feedback
    canvas.hwire(BAND2, 5 * pitch, g[5])
    canvas.hwire(BAND1, g[2], g[6])
    canvas.hwire(BAND3, g[4], d[8], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin("RST", *rst)
    canvas.wire_landing(1, BAND2, up=True, tall=True)
    canvas.pin_on_wire("A", BAND2, 5 * pitch, g[5])
    canvas.wire_landing(5, BAND2, up=True, tall=True)
    canvas.pin_on_wire("B", BAND1, g[2], g[6])
    canvas.wire_landing(4, BAND1, up=True, tall=True)
    canvas.pin_on_wire("Z", BAND3, g[4], d[8])
    canvas.wire_landing(7, BAND3, up=True, tall=True)
    return canvas


class TH22NSeparate(RowCell):
    base = "erhyst_th22n_separate"
    draw = staticmethod(draw)
