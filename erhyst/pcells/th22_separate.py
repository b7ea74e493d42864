# TH22, separate set, reset, hold1 and hold0 networks

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import POLY_L, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# set and reset B, set and reset A, hold A, hold B, second set branch B and A (NMOS only),
# hold Z, output inverter
COLUMNS = [
    Gap(extra=135), Gate("B"), Gap(), Gate("A"), Gap(ptall=True), Gate("A", narrow="np"), Gap(),
    Gate("B", narrow="np"), Gap(ptall=True), Gate("B", rows="n"), Gap(), Gate("A", narrow="n", rows="n"),
    Gap(ntall=True), Gate("Z", narrow="np"),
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

    # ZB: set B drain at the left end, riser to the reset and hold0 drains on P_MID
    canvas.cont(d[0], N_IN)
    canvas.vwire(d[0], N_IN, P_MID, ext2=0)
    canvas.cont(d[2], P_MID)
    canvas.cont(d[4], P_MID)
    canvas.hwire(P_MID, d[0], d[4])

    # ZB: second set branch and hold Z drains, up to the band
    canvas.cont(d[6], N_IN)
    canvas.contact_pad(d[6], N_IN)
    canvas.vwire(d[6], N_IN, BAND1, ext1=0, ext2=0)

    # rails: reset B and hold Z sources to VDD, set A, hold A/B and second branch sources to VSS
    canvas.rail_contact(d[0], "p", P_OUT)
    canvas.rail_contact(dl[7], "p", P_OUT)
    for index in (2, 4):
        canvas.rail_contact(d[index], "n", N_OUT)

    # n2: hold A/B drains to the hold Z source, over VSS on N_IN and under ZB on N_OUT
    canvas.cont(d[3], N_OUT)
    canvas.vwire(d[3], N_OUT, N_IN, ext2=0)
    canvas.hwire(N_IN, d[3], d[5])
    canvas.vwire(d[5], N_IN, N_OUT, ext1=0, ext2=0)
    canvas.hwire(N_OUT, d[5], dl[7])
    canvas.cont(dl[7], N_OUT)

    # p2: hold A/B sources to the hold Z drain, over ZB
    canvas.link(P_OUT, d[3], d[6])

    # inverter sources
    canvas.output_source(dr[7])

    # Z: inverter drains
    canvas.output_drain(d[8])

    # gate contacts
    for index, level in ((0, BAND3), (2, BAND2), (3, BAND3), (4, BAND3), (5, BAND2), (6, BAND3), (7, BAND2)):
        canvas.gate_contact(g[index], level)

    # Join the set A gate to the hold A gate in poly, which keeps the A wire short.
    half = POLY_L // 2
    canvas.box("GatPoly", g[1] - half, BAND2 - half, g[2], BAND2 + half)

    # ZB to the inverter gate, A, B and Z feedback
    canvas.hwire(BAND1, d[0], g[7], ext1=0)
    canvas.vwire(g[7], BAND1, BAND2, ext1=0, ext2=0)
    canvas.contact_pad(g[7], BAND2)
    canvas.hwire(BAND2, g[2], g[5])
    canvas.hwire(BAND3, g[0], g[4])
    canvas.hwire(BAND3, g[6], d[8], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("A", BAND2, g[2], g[5])
    canvas.wire_landing(7, BAND2, up=True, tall=True)
    canvas.pin_on_wire("B", BAND3, g[0], g[4])
    canvas.wire_landing(4, BAND3, up=True, tall=True)
    canvas.pin_strap("Z", d[8], N_OUT, P_OUT)
    canvas.strap_landing(11, N_OUT, N_IN)
    return canvas


class TH22Separate(RowCell):
    base = "erhyst_th22_separate"
    draw = staticmethod(draw)
