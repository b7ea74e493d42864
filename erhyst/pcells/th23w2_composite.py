# TH23w2, composite networks: A, or two of B, C and Z, and the dual

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, WIRE, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# A, C, Z, C, Z, B, then the output inverter; its drain strap ends the row
COLUMNS = [
    Gap(), Gate("A"), Gap(), Gate("C", narrow="p"), Gap(), Gate("Z", narrow="np"), Gap(ptall=True),
    Gate("C", narrow="n"), Gap(), Gate("Z", narrow="np"), Gap(ntall=True, ptall=True), Gate("B"),
    Gap(nbreak=True, pbreak=True), Gate("ZB", output=True), Gap(extra=135),
]


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th23w2_composite: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # rails: C+Z pair and inverter sources; ZB passes over the inverter's NMOS source at N_IN
    for x in (d[1], d[3], dr[6]):
        canvas.cont(x, N_OUT)
        canvas.rail_strap(x, "n", N_OUT)
    canvas.cont(d[4], P_OUT)
    canvas.rail_strap(d[4], "p", P_OUT)
    for level in (P_IN, P_MID, P_OUT):
        canvas.cont(dr[6], level)
    canvas.rail_strap(dr[6], "p", P_IN)

    # n1: B source to the C+Z pair, over VSS and under the ZB contact
    canvas.cont(d[2], N_OUT)
    canvas.vwire(d[2], N_OUT, N_IN, ext2=0)
    canvas.hwire(N_IN, d[2], d[4], ext1=0, ext2=0)
    canvas.vwire(d[4], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.cont(dl[6], N_OUT)
    canvas.hwire(N_OUT, d[4], dl[6], ext1=0)

    # p2: A' source to B' and C'.Z', over VDD
    canvas.cont(d[1], P_OUT)
    canvas.hwire(P_OUT, d[1], d[3], ext2=0)
    canvas.vwire(d[3], P_MID, P_OUT, ext1=0, ext2=0)
    canvas.cont(dl[6], P_MID)
    canvas.hwire(P_MID, d[3], dl[6], ext1=0)

    # p1: C'+Z' pair to B' and C'.Z', under p2
    canvas.cont(d[3], P_IN)
    canvas.cont(d[5], P_IN)
    canvas.hwire(P_IN, d[3], d[5])

    # ZB: A drains up to BAND2, which runs to the B and Z drain
    canvas.cont(d[0], N_IN)
    canvas.contact_pad(d[0], N_IN)
    canvas.vwire(d[0], N_IN, BAND2, ext1=0, ext2=0)
    canvas.cont(d[0], P_MID)
    canvas.hwire(P_MID, d[0], g[1], ext2=0)
    canvas.vwire(g[1], BAND2, P_MID, ext1=0, ext2=0)
    canvas.hwire(BAND2, d[0], g[4], ext1=0, ext2=0)
    canvas.vwire(g[4], BAND1, BAND2, ext1=0, ext2=0)
    canvas.hwire(BAND1, g[4], d[5], ext1=0, ext2=0)
    canvas.cont(d[5], N_IN)
    canvas.vwire(d[5], N_IN, BAND1, ext1=0, ext2=0)

    # ZB to the inverter gate, under the inverter source and along its gate
    canvas.hwire(N_IN, d[5], g[6], ext2=0)
    canvas.vwire(g[6], N_IN, BAND2, ext1=0, ext2=0)

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[7], level)
    canvas.vwire(d[7], N_OUT, P_OUT)

    # gate contacts
    for index, level in ((0, BAND3), (1, BAND1), (2, BAND3), (3, BAND1), (4, BAND3), (5, BAND2), (6, BAND2)):
        canvas.gate_pad(g[index], level)
        canvas.cont(g[index], level)
    canvas.contact_pad(g[6], BAND2)

    # A, B and C, and Z feedback over the inverter gate
    canvas.hwire(BAND3, g[0], g[0])
    canvas.hwire(BAND2, g[5], g[5])
    canvas.hwire(BAND1, g[1], g[3])
    canvas.hwire(BAND3, g[2], d[7], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    pitch = canvas.template["pin_pitch"]
    # The A landing rises 0.32 um towards the free P_IN level to reach the Metal1 minimum area.
    canvas.pin_on_wire("A", BAND3, g[0], g[0])
    canvas.landing(pitch - 145, BAND3 - WIRE // 2, pitch + 145, BAND3 - WIRE // 2 + 320)
    canvas.pin_on_wire("B", BAND2, g[5], g[5])
    canvas.wire_landing(7, BAND2, up=False)
    canvas.pin_on_wire("C", BAND1, g[1], g[3])
    canvas.wire_landing(2, BAND1, up=False)
    canvas.pin("Z", d[7] - WIRE // 2, N_OUT - CONT // 2 - 50, d[7] + WIRE // 2, P_OUT + CONT // 2 + 50)
    canvas.landing(9 * pitch - 105, P_IN - CONT // 2, d[7], P_IN - CONT // 2 + 290)
    return canvas


class TH23W2Composite(RowCell):
    base = "erhyst_th23w2_composite"
    draw = staticmethod(draw)
