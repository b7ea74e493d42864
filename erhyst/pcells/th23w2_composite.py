# TH23w2, composite networks: A, or two of B, C and Z, and the dual

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CONT_ENDCAP, METAL1_SPACE, POLY_ENCL, POLY_L, WIRE, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell


# A, C, Z, C, Z, B, then second B' and C' fingers in the PMOS row only and the output inverter.
# The end gaps keep the ZB riser clear of the A gate contact and the Z strap clear of the
# inverter gate contact.
COLUMNS = [
    Gap(extra=135), Gate("A"), Gap(), Gate("C", narrow="p"), Gap(), Gate("Z", narrow="np"), Gap(ptall=True),
    Gate("C", narrow="n"), Gap(), Gate("Z", narrow="np"), Gap(ntall=True, ptall=True), Gate("B"),
    Gap(), Gate("B", rows="p"), Gap(), Gate("C", rows="p"),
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
    pitch = canvas.template["pin_pitch"]

    # rails: C+Z pair, second C' finger and inverter sources
    for x in (d[1], d[3], dr[8]):
        canvas.rail_contact(x, "n", N_OUT)
    canvas.rail_contact(d[4], "p", P_OUT)
    for x in (dl[8], dr[8]):
        for level in (P_IN, P_MID, P_OUT):
            canvas.cont(x, level)
        canvas.rail_strap(x, "p", P_IN)

    # n1: B source to the C+Z pair, over VSS and under the ZB contact
    canvas.cont(d[2], N_OUT)
    canvas.vwire(d[2], N_OUT, N_IN, ext2=0)
    canvas.hwire(N_IN, d[2], d[4], ext1=0, ext2=0)
    canvas.vwire(d[4], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.cont(d[6], N_OUT)
    canvas.hwire(N_OUT, d[4], d[6], ext1=0)

    # p2: A' source to both B' fingers and C'.Z', over VDD
    canvas.cont(d[1], P_OUT)
    canvas.hwire(P_OUT, d[1], d[3], ext2=0)
    canvas.vwire(d[3], P_MID, P_OUT, ext1=0, ext2=0)
    canvas.cont(d[6], P_MID)
    canvas.hwire(P_MID, d[3], d[6], ext1=0)

    # p1: C'+Z' pair, both B' fingers and the second C' finger, under p2
    for x in (d[3], d[5], d[7]):
        canvas.cont(x, P_IN)
    canvas.hwire(P_IN, d[3], d[7])

    # ZB: both A drains at the left end, along BAND1 to the B and Z drain, then along N_IN
    # under the inverter source and up the inverter gate
    canvas.cont(d[0], N_IN)
    canvas.cont(d[0], P_MID)
    canvas.vwire(d[0], N_IN, P_MID)
    canvas.hwire(BAND1, d[0], d[5], ext1=0, ext2=0)
    canvas.vwire(d[5], N_IN, BAND1, ext1=0, ext2=0)
    canvas.cont(d[5], N_IN)
    canvas.hwire(N_IN, d[5], g[8], ext2=0)
    canvas.vwire(g[8], N_IN, BAND2, ext1=0, ext2=0)

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[9], level)
    canvas.vwire(d[9], N_OUT, P_OUT)

    # gate contacts in the band
    for index, level in ((0, BAND3), (1, BAND2), (2, BAND3), (3, BAND2), (4, BAND3), (7, BAND2), (8, BAND2)):
        canvas.gate_contact(g[index], level)
    canvas.contact_pad(g[8], BAND2)

    # Join both B gates in poly under the free end of BAND1, and contact the second one below
    # the band, where its column crosses field oxide, one Metal1 space clear of n1.
    half = POLY_L // 2
    canvas.box("GatPoly", g[5] - half, BAND1 - half, g[6] + half, BAND1 + half)
    b_contact = d[6] + 2 * (CONT // 2 + CONT_ENDCAP) + METAL1_SPACE
    pad = CONT // 2 + POLY_ENCL
    canvas.box("GatPoly", b_contact - pad, N_OUT - pad, b_contact + pad, N_OUT + pad)
    canvas.cont(b_contact, N_OUT)
    canvas.hwire(N_OUT, b_contact, 9 * pitch)

    # A, C and the Z feedback. C runs between ZB and Z on BAND2 to keep Z from coupling onto ZB.
    canvas.hwire(BAND3, g[0], g[0])
    canvas.hwire(BAND2, g[1], g[7])
    canvas.hwire(BAND3, g[2], d[9], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    # The A landing rises 0.32 um towards the free P_IN level to reach the Metal1 minimum area.
    canvas.pin_on_wire("A", BAND3, g[0], g[0])
    canvas.landing(2 * pitch - 145, BAND3 - WIRE // 2, 2 * pitch + 145, BAND3 - WIRE // 2 + 320)
    canvas.pin_on_wire("B", N_OUT, b_contact, 9 * pitch)
    canvas.wire_landing(9, N_OUT, up=False)
    canvas.pin_on_wire("C", BAND2, g[1], g[7])
    canvas.wire_landing(8, BAND2, up=False)
    canvas.pin("Z", d[9] - WIRE // 2, N_OUT - CONT // 2 - 50, d[9] + WIRE // 2, P_OUT + CONT // 2 + 50)
    canvas.landing(12 * pitch - 105, P_IN - CONT // 2, d[9], P_IN - CONT // 2 + 290)
    return canvas


class TH23W2Composite(RowCell):
    base = "erhyst_th23w2_composite"
    draw = staticmethod(draw)
