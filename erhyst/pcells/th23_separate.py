# TH23, separate set, reset, hold1 and hold0 networks

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# Set C, B, A, C, B over hold0, a second reset C-B branch in PMOS only, hold1 C, B, A over
# reset C, B, A, hold Z and the output inverter.
# The gaps after the second set B and between the PMOS-only gates hold no contact, so they
# close to poly spacing. The PMOS-only branch ends on p3 at a break and joins the other
# branch's p3 along P_IN. The gap before Z is widened so that the ZB crossing clears both
# gate contacts.
COLUMNS = [
    Gap(), Gate("C", narrow="p"), Gap(), Gate("B", narrow="p"), Gap(), Gate("A", narrow="p"), Gap(),
    Gate("C", narrow="p"), Gap(extra=-115), Gate("B", narrow="p"), Gap(),
    Gate("C", rows="p"), Gap(extra=-175), Gate("B", rows="p"), Gap(pbreak=True),
    Gate("C", narrow="n"), Gap(), Gate("B", narrow="n"), Gap(ntall=True), Gate("A", narrow="n"), Gap(extra=270),
    Gate("Z", narrow="np"), Gap(nbreak=True, pbreak=True), Gate("ZB", output=True), Gap(extra=185),
]


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th23_separate: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # n1: set C/B sources to the set A drain, under ZB
    canvas.cont(d[0], N_OUT)
    canvas.cont(d[2], N_OUT)
    canvas.hwire(N_OUT, d[0], d[2])

    # ZB: set drains and hold1 drains along N_IN, up to the reset drain and the inverter at d10
    canvas.cont(d[1], N_IN)
    canvas.hwire(N_IN, d[1], d[10], ext2=-CONT // 2)
    canvas.cont(d[5], N_OUT)
    canvas.cont(d[5], N_IN)
    canvas.vwire(d[5], N_OUT, N_IN, ext2=0)
    canvas.cont(d[7], N_OUT)
    canvas.vwire(d[7], N_OUT, N_IN, ext2=0)
    canvas.cont(d[9], N_IN)
    canvas.vwire(d[10], N_IN, P_IN, ext1=0, ext2=0)
    canvas.cont(d[10], P_IN)
    canvas.contact_pad(d[10], P_IN)

    # n2: hold1 sources to the hold Z drain, under ZB
    canvas.cont(d[8], N_OUT)
    canvas.hwire(N_OUT, d[8], d[10])

    # hold1 A source: its only contact
    canvas.cont(d[10], N_OUT)

    # p4: hold0 C/B drains to the hold0 A source, over VDD
    canvas.cont(d[0], P_OUT)
    canvas.cont(d[2], P_OUT)
    canvas.vwire(d[0], P_MID, P_OUT, ext1=0)
    canvas.vwire(d[2], P_MID, P_OUT, ext1=0)
    canvas.hwire(P_MID, d[0], d[2], ext1=0, ext2=0)

    # p2: hold0 A and C to the hold Z drain, over VDD, p3 and ZB
    canvas.cont(d[3], P_OUT)
    canvas.cont(dl[11], P_OUT)
    canvas.vwire(d[3], P_MID, P_OUT, ext1=0)
    canvas.vwire(dl[11], P_MID, P_OUT, ext1=0)
    canvas.hwire(P_MID, d[3], dl[11], ext1=0, ext2=0)

    # p3: both reset C-B branches to the reset A source
    canvas.cont(dl[7], P_IN)
    canvas.cont(d[9], P_IN)
    canvas.hwire(P_IN, dl[7], d[9])

    # rails: set A/C, hold Z, hold0 C/B, hold0 B and both reset C, inverter sources
    canvas.cont(d[3], N_OUT)
    canvas.rail_strap(d[3], "n", N_OUT)
    canvas.cont(dl[11], N_OUT)
    canvas.rail_strap(dl[11], "n", N_OUT)
    canvas.cont(d[1], P_OUT)
    canvas.rail_strap(d[1], "p", P_OUT)
    canvas.cont(d[5], P_OUT)
    canvas.rail_strap(d[5], "p", P_OUT)
    canvas.cont(dr[7], P_OUT)
    canvas.rail_strap(dr[7], "p", P_OUT)
    canvas.cont(dr[11], N_OUT)
    canvas.cont(dr[11], N_IN)
    canvas.rail_strap(dr[11], "n", N_IN)
    canvas.cont(dr[11], P_IN)
    canvas.cont(dr[11], P_MID)
    canvas.cont(dr[11], P_OUT)
    canvas.rail_strap(dr[11], "p", P_IN)

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[12], level)
    canvas.strap(d[12], N_OUT, P_OUT)

    # gate contacts: C on BAND1, A on BAND2, B on BAND3
    levels = (BAND1, BAND3, BAND2, BAND1, BAND3, BAND1, BAND3, BAND1, BAND3, BAND2, BAND1, BAND2)
    for x, level in zip(g, levels):
        canvas.gate_pad(x, level)
        canvas.cont(x, level)

    # inputs, Z feedback and ZB to the inverter gate
    canvas.hwire(BAND1, g[0], g[7])
    canvas.hwire(BAND2, g[2], g[9])
    canvas.hwire(BAND3, g[1], g[8])
    canvas.hwire(BAND1, g[10], d[12], ext2=0)
    canvas.hwire(BAND2, d[10], g[11], ext1=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("C", BAND1, g[0], g[7])
    canvas.wire_landing(2, BAND1, up=True)
    canvas.pin_on_wire("A", BAND2, g[2], g[9])
    canvas.wire_landing(11, BAND2, up=False)
    canvas.pin_on_wire("B", BAND3, g[1], g[8])
    canvas.wire_landing(4, BAND3, up=True)
    canvas.pin_strap("Z", d[12], N_OUT, P_OUT)
    canvas.strap_landing(16, N_OUT, N_IN)
    return canvas


class TH23Separate(RowCell):
    base = "erhyst_th23_separate"
    draw = staticmethod(draw)
