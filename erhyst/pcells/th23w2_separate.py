# TH23w2, separate set, reset, hold1 and hold0 networks

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# set C and B over hold0 C and B, hold1 B, C, A over reset B, C, A, hold Z, set A over hold0 A
COLUMNS = [
    Gap(), Gate("C", narrow="p"), Gap(), Gate("B", narrow="p"), Gap(ntall=True), Gate("B", narrow="n"),
    Gap(), Gate("C", narrow="n"), Gap(extra=210, ntall=True), Gate("A", narrow="n"), Gap(ptall=True),
    Gate("Z", narrow="np"), Gap(), Gate("A", narrow="p"), Gap(nbreak=True, pbreak=True),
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

    # rails: set C and hold Z sources, hold0 B and C sources, inverter sources
    canvas.cont(d[0], N_OUT)
    canvas.cont(d[0], N_IN)
    canvas.rail_strap(d[0], "n", N_IN)
    canvas.cont(d[6], N_OUT)
    canvas.rail_strap(d[6], "n", N_OUT)
    canvas.cont(d[0], P_OUT)
    canvas.rail_strap(d[0], "p", P_OUT)
    canvas.cont(d[2], P_OUT)
    canvas.rail_strap(d[2], "p", P_OUT)
    canvas.cont(dr[7], N_OUT)
    canvas.cont(dr[7], N_IN)
    canvas.rail_strap(dr[7], "n", N_IN)
    canvas.cont(dr[7], P_IN)
    canvas.cont(dr[7], P_MID)
    canvas.cont(dr[7], P_OUT)
    canvas.rail_strap(dr[7], "p", P_IN)

    # ZB: NMOS drains along N_IN, up through the band to the PMOS drain
    canvas.cont(d[2], N_IN)
    canvas.cont(d[4], N_IN)
    canvas.cont(dl[7], N_OUT)
    canvas.cont(dl[7], N_IN)
    canvas.strap(dl[7], N_OUT, N_IN)
    canvas.hwire(N_IN, d[2], dl[7])
    canvas.vwire(d[4], N_IN, P_IN, ext1=0, ext2=0)
    canvas.cont(d[5], P_IN)
    canvas.hwire(P_IN, d[4], d[5], ext1=0)

    # n2: hold1 B, C and A to the hold1 Z drain, under ZB
    canvas.cont(d[3], N_OUT)
    canvas.cont(d[5], N_OUT)
    canvas.hwire(N_OUT, d[3], d[5])

    # p4: hold0 B and C to the hold0 A source, under the VDD straps
    canvas.cont(d[1], P_OUT)
    canvas.vwire(d[1], P_MID, P_OUT, ext1=0)
    canvas.cont(dl[7], P_OUT)
    canvas.vwire(dl[7], P_MID, P_OUT, ext1=0)
    canvas.hwire(P_MID, d[1], dl[7], ext1=0, ext2=0)

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[8], level)
    canvas.strap(d[8], N_OUT, P_OUT)

    # gate contacts
    for index, level in ((0, BAND3), (1, BAND2), (2, BAND2), (3, BAND3), (4, BAND3), (5, BAND1), (6, BAND3),
                         (7, BAND2)):
        canvas.gate_pad(g[index], level)
        canvas.cont(g[index], level)

    # ZB to the inverter gate, C, B, A and Z feedback
    canvas.hwire(BAND2, d[4], g[7], ext1=0)
    canvas.hwire(BAND3, g[0], g[3])
    canvas.hwire(BAND2, g[1], g[2])
    canvas.hwire(BAND3, g[4], g[6])
    canvas.hwire(BAND1, g[5], d[8], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("A", BAND3, g[4], g[6])
    canvas.wire_landing(8, BAND3, up=True, tall=True)
    canvas.pin_on_wire("B", BAND2, g[1], g[2])
    canvas.wire_landing(3, BAND2, up=False)
    canvas.pin_on_wire("C", BAND3, g[0], g[3])
    canvas.wire_landing(2, BAND3, up=True, tall=True)
    canvas.pin_strap("Z", d[8], N_OUT, P_OUT)
    canvas.strap_landing(11, N_OUT, N_IN)
    return canvas


class TH23W2Separate(RowCell):
    base = "erhyst_th23w2_separate"
    draw = staticmethod(draw)
