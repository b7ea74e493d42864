# TH22, separate set, reset, hold1 and hold0 networks

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# hold1 A, hold1 B, set B, set A, hold1 Z, output inverter
COLUMNS = [
    Gap(extra=135, ntall=True, ptall=True), Gate("A", narrow="np"), Gap(), Gate("B", narrow="np"),
    Gap(ntall=True, ptall=True), Gate("B"), Gap(), Gate("A"), Gap(), Gate("Z", narrow="np"),
    Gap(nbreak=True, pbreak=True, ntall=True, ptall=True), Gate("ZB", output=True), Gap(extra=185),
]


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th22_separate: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # ZB: NMOS and PMOS drains of hold1 A/B and set B, joined at the left end
    canvas.cont(d[0], N_IN)
    canvas.cont(d[2], N_IN)
    canvas.hwire(N_IN, d[0], d[2])
    canvas.cont(d[0], P_MID)
    canvas.cont(d[2], P_MID)
    canvas.hwire(P_MID, d[0], d[2])
    canvas.vwire(d[0], N_IN, P_MID)

    # n2: hold1 A/B sources to the hold1 Z drain, over ZB and under VSS
    canvas.cont(d[1], N_OUT)
    canvas.hwire(N_OUT, d[1], d[3], ext2=-80)
    canvas.vwire(d[3], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.cont(dl[5], N_IN)
    canvas.hwire(N_IN, d[3], dl[5], ext1=-80)

    # p2: hold0 A/B sources to the hold0 Z drain
    canvas.cont(d[1], P_OUT)
    canvas.hwire(P_OUT, d[1], d[3], ext2=-80)
    canvas.vwire(d[3], P_IN, P_OUT, ext1=0, ext2=0)
    canvas.cont(dl[5], P_IN)
    canvas.hwire(P_IN, d[3], dl[5], ext1=-80)

    # rails: set A and hold Z sources, inverter sources
    canvas.cont(d[4], N_OUT)
    canvas.rail_strap(d[4], "n", N_OUT)
    canvas.cont(d[4], P_OUT)
    canvas.rail_strap(d[4], "p", P_OUT)
    canvas.cont(dr[5], N_OUT)
    canvas.cont(dr[5], N_IN)
    canvas.rail_strap(dr[5], "n", N_IN)
    canvas.cont(dr[5], P_IN)
    canvas.cont(dr[5], P_MID)
    canvas.cont(dr[5], P_OUT)
    canvas.rail_strap(dr[5], "p", P_IN)

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[6], level)
    canvas.strap(d[6], N_OUT, P_OUT)

    # gate contacts
    for index, level in ((0, BAND2), (1, BAND3), (2, BAND3), (3, BAND2), (4, BAND3), (5, BAND2)):
        canvas.gate_pad(g[index], level)
        canvas.cont(g[index], level)

    # ZB to the inverter gate, A, B and Z feedback
    canvas.hwire(BAND1, d[0], g[5], ext1=0)
    canvas.vwire(g[5], BAND1, BAND2, ext1=0, ext2=0)
    canvas.contact_pad(g[5], BAND2)
    canvas.hwire(BAND2, g[0], g[3])
    canvas.hwire(BAND3, g[1], g[2])
    canvas.hwire(BAND3, g[4], d[6], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("A", BAND2, g[0], g[3])
    canvas.wire_landing(5, BAND2, up=True)
    canvas.pin_on_wire("B", BAND3, g[1], g[2])
    canvas.wire_landing(3, BAND3, up=True, tall=True)
    canvas.pin_strap("Z", d[6], N_OUT, P_OUT)
    canvas.strap_landing(9, N_OUT, N_IN)
    return canvas


class TH22Separate(RowCell):
    base = "erhyst_th22_separate"
    draw = staticmethod(draw)
