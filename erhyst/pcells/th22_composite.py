# TH22, composite networks: majority of A, B and Z and its dual

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# output inverter, then Z, B, Z, B, A; the PMOS row breaks after the inverter
COLUMNS = [
    Gap(extra=185), Gate("ZB", output=True), Gap(nbreak=True, pbreak=True, ptall=True), Gate("Z", narrow="np"),
    Gap(ntall=True), Gate("B"), Gap(ptall=True), Gate("Z", narrow="np"), Gap(), Gate("B", narrow="np"),
    Gap(extra=270, ntall=True, ptall=True), Gate("A"), Gap(),
]


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th22_composite: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[0], level)
    canvas.strap(d[0], N_OUT, P_OUT)

    # rails: inverter sources, the B+Z pair next to each rail
    canvas.cont(dl[1], N_OUT)
    canvas.cont(dl[1], N_IN)
    canvas.rail_strap(dl[1], "n", N_IN)
    canvas.cont(dr[1], N_OUT)
    canvas.rail_strap(dr[1], "n", N_OUT)
    canvas.cont(dl[1], P_IN)
    canvas.cont(dl[1], P_MID)
    canvas.cont(dl[1], P_OUT)
    canvas.rail_strap(dl[1], "p", P_IN)
    canvas.cont(d[3], N_OUT)
    canvas.rail_strap(d[3], "n", N_OUT)
    canvas.cont(d[2], P_OUT)
    canvas.rail_strap(d[2], "p", P_OUT)

    # m1: over VSS, then under ZB to the A source
    canvas.cont(d[2], N_IN)
    canvas.hwire(N_IN, d[2], d[4], ext2=-CONT // 2)
    canvas.vwire(d[4], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.cont(d[6], N_OUT)
    canvas.hwire(N_OUT, d[4], d[6], ext1=-CONT // 2)

    # q1: over VDD, then above ZB to the A source; P_IN stays free for the B landing
    canvas.cont(dr[1], P_MID)
    canvas.cont(d[3], P_MID)
    canvas.hwire(P_MID, dr[1], d[4], ext2=-CONT // 2)
    canvas.vwire(d[4], P_MID, P_OUT, ext1=0, ext2=0)
    canvas.cont(d[6], P_OUT)
    canvas.hwire(P_OUT, d[4], d[6], ext1=-CONT // 2)

    # ZB: both rows' drains, joined through the gate band
    canvas.cont(d[5], N_IN)
    canvas.cont(d[5], P_IN)
    canvas.vwire(d[5], N_IN, P_IN, ext1=0, ext2=0)
    canvas.contact_pad(d[5], N_IN)
    canvas.contact_pad(d[5], P_IN)

    # gate contacts
    for index, level in ((0, BAND2), (1, BAND1), (2, BAND3), (3, BAND1), (4, BAND3), (5, BAND2)):
        canvas.gate_pad(g[index], level)
        canvas.cont(g[index], level)

    # Z feedback, ZB to the inverter gate, B, and a pad for A
    canvas.hwire(BAND1, d[0], g[3], ext1=0)
    canvas.hwire(BAND2, g[0], d[5], ext2=0)
    canvas.hwire(BAND3, g[2], g[4])
    pitch = canvas.template["pin_pitch"]
    pad = (g[5] - CONT // 2, BAND1 - CONT // 2, 9 * pitch + 105, BAND3 + CONT // 2)
    canvas.metal(*pad)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin("A", *pad)
    canvas.pin_on_wire("B", BAND3, g[2], g[4])
    canvas.wire_landing(6, BAND3, up=True, tall=True)
    canvas.pin_strap("Z", d[0], N_OUT, P_OUT)
    canvas.strap_landing(1, N_OUT, N_IN)
    return canvas


class TH22Composite(RowCell):
    base = "erhyst_th22_composite"
    draw = staticmethod(draw)
