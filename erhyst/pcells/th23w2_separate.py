# TH23w2, separate set, reset, hold1 and hold0 networks

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# second reset B (PMOS only), set C and B over hold0 C and B, hold1 B, C, A over reset B, C, A,
# hold Z, set A over hold0 A
COLUMNS = [
    Gap(), Gate("B", rows="p"), Gap(), Gate("C", narrow="p"), Gap(), Gate("B", narrow="p"), Gap(ntall=True),
    Gate("B", narrow="n"), Gap(), Gate("C", narrow="n"), Gap(extra=210, ntall=True), Gate("A", narrow="n"),
    Gap(ptall=True), Gate("Z", narrow="np"), Gap(), Gate("A", narrow="p"), Gap(nbreak=True, pbreak=True),
    Gate("ZB", output=True), Gap(extra=185),
]


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th23w2_separate: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # rails: set C and hold Z sources, reset B and hold0 B and C sources, inverter sources
    canvas.cont(d[1], N_OUT)
    canvas.rail_contact(d[1], "n", N_IN)
    canvas.rail_contact(d[7], "n", N_OUT)
    canvas.rail_contact(d[1], "p", P_OUT)
    canvas.rail_contact(d[3], "p", P_OUT)
    canvas.output_source(dr[8])

    # ZB: NMOS drains along N_IN, up through the band to the PMOS drain
    canvas.cont(d[3], N_IN)
    canvas.cont(d[5], N_IN)
    canvas.cont(dl[8], N_OUT)
    canvas.cont(dl[8], N_IN)
    canvas.strap(dl[8], N_OUT, N_IN)
    canvas.hwire(N_IN, d[3], dl[8])
    canvas.vwire(d[5], N_IN, P_IN, ext1=0, ext2=0)
    canvas.cont(d[6], P_IN)
    canvas.hwire(P_IN, d[5], d[6], ext1=0)

    # n2: hold1 B, C and A to the hold1 Z drain, under ZB
    canvas.link(N_OUT, d[4], d[6])

    # p1: second reset B drain to the reset B and C pair, below p4
    canvas.link(P_IN, d[0], d[4])

    # p4: hold0 B and C to the hold0 A source, under the VDD straps
    canvas.cont(d[2], P_OUT)
    canvas.vwire(d[2], P_MID, P_OUT, ext1=0)
    canvas.cont(dl[8], P_OUT)
    canvas.vwire(dl[8], P_MID, P_OUT, ext1=0)
    canvas.hwire(P_MID, d[2], dl[8], ext1=0, ext2=0)

    # Z: inverter drains
    canvas.output_drain(d[9])

    # gate contacts
    for index, level in ((0, BAND1), (1, BAND3), (2, BAND1), (3, BAND1), (4, BAND3), (5, BAND3), (6, BAND1),
                         (7, BAND3), (8, BAND2)):
        canvas.gate_contact(g[index], level)

    # ZB to the inverter gate, B, C, A and Z feedback
    canvas.hwire(BAND2, d[5], g[8], ext1=0)
    # Run B on BAND1 to keep BAND2 free under the C landing, because p1 takes the room above C.
    canvas.hwire(BAND1, g[0], g[3])
    canvas.hwire(BAND3, g[1], g[4])
    canvas.hwire(BAND3, g[5], g[7])
    canvas.hwire(BAND1, g[6], d[9], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("A", BAND3, g[5], g[7])
    canvas.wire_landing(9, BAND3, up=True, tall=True)
    canvas.pin_on_wire("B", BAND1, g[0], g[3])
    canvas.wire_landing(2, BAND1, up=True, tall=True)
    canvas.pin_on_wire("C", BAND3, g[1], g[4])
    canvas.wire_landing(4, BAND3, up=False, tall=True)
    canvas.pin_strap("Z", d[9], N_OUT, P_OUT)
    canvas.strap_landing(12, N_OUT, N_IN)
    return canvas


class TH23W2Separate(RowCell):
    base = "erhyst_th23w2_separate"
    draw = staticmethod(draw)
