# TH23, separate set, reset, hold1 and hold0 networks

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# Set C, B, A, B, C over hold0, a second reset C in PMOS only, hold1 C, B, A over reset C,
# B, A, hold Z and the output inverter.
# The gap after the second set B holds no contact in either row, so it closes to poly
# spacing. The two reset C devices share p1, and the PMOS breaks after the second one so
# that it returns to VDD and the reset B starts on p1 again, joined along P_IN. The gap
# before Z is widened so that the ZB crossing clears both gate contacts.
COLUMNS = [
    Gap(), Gate("C", narrow="p"), Gap(), Gate("B", narrow="p"), Gap(), Gate("A", narrow="p"), Gap(),
    Gate("B", narrow="p"), Gap(extra=-115), Gate("C", narrow="p"), Gap(),
    Gate("C", rows="p"), Gap(), Gate("C", narrow="n"), Gap(pbreak=True),
    Gate("B", narrow="n"), Gap(ntall=True), Gate("A", narrow="n"), Gap(extra=270),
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

    # n1: set C/B drains to the set A source
    canvas.link(N_IN, d[0], d[2])

    # ZB: set A and B drains and hold1 drains along N_IN, up to the reset drain and the inverter at d9
    canvas.cont(d[3], N_IN)
    canvas.hwire(N_IN, d[3], d[9], ext2=-CONT // 2)
    canvas.cont(d[6], N_OUT)
    canvas.vwire(d[6], N_OUT, N_IN, ext2=0)
    canvas.cont(d[8], N_IN)
    canvas.vwire(d[9], N_IN, P_IN, ext1=0, ext2=0)
    canvas.cont(d[9], P_IN)
    canvas.contact_pad(d[9], P_IN)

    # n2: hold1 sources to the hold Z drain, under ZB
    canvas.cont(d[7], N_OUT)
    canvas.hwire(N_OUT, d[7], d[9])

    # hold1 A source: its only contact
    canvas.cont(d[9], N_OUT)

    # p4: hold0 C/B drains to the hold0 A source, over VDD
    canvas.cont(d[0], P_OUT)
    canvas.cont(d[2], P_OUT)
    canvas.vwire(d[0], P_MID, P_OUT, ext1=0)
    canvas.vwire(d[2], P_MID, P_OUT, ext1=0)
    canvas.hwire(P_MID, d[0], d[2], ext1=0, ext2=0)

    # p2: hold0 A and C to the hold Z drain, over VDD and ZB
    canvas.cont(d[3], P_OUT)
    canvas.cont(dl[10], P_OUT)
    canvas.vwire(d[3], P_MID, P_OUT, ext1=0)
    canvas.vwire(dl[10], P_MID, P_OUT, ext1=0)
    canvas.hwire(P_MID, d[3], dl[10], ext1=0, ext2=0)

    # p1: both reset C drains to the reset B source, under p2
    canvas.link(P_IN, d[6], dr[7])

    # rails: set B/C, hold Z, hold0 C/B, hold0 B and both reset C, inverter sources
    canvas.rail_contact(d[1], "n", N_OUT)
    canvas.rail_contact(d[5], "n", N_OUT)
    canvas.rail_contact(dl[10], "n", N_OUT)
    canvas.rail_contact(d[1], "p", P_OUT)
    canvas.rail_contact(d[5], "p", P_OUT)
    canvas.rail_contact(dl[7], "p", P_OUT)
    canvas.output_source(dr[10])

    # Z: inverter drains
    canvas.output_drain(d[11])

    # gate contacts: C on BAND1, A on BAND2, B on BAND3
    levels = (BAND1, BAND3, BAND2, BAND3, BAND1, BAND1, BAND1, BAND3, BAND2, BAND1, BAND2)
    for x, level in zip(g, levels):
        canvas.gate_contact(x, level)

    # inputs, Z feedback and ZB to the inverter gate
    canvas.hwire(BAND1, g[0], g[6])
    canvas.hwire(BAND2, g[2], g[8])
    canvas.hwire(BAND3, g[1], g[7])
    canvas.hwire(BAND1, g[9], d[11], ext2=0)
    canvas.hwire(BAND2, d[9], g[10], ext1=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("C", BAND1, g[0], g[6])
    canvas.wire_landing(2, BAND1, up=True)
    canvas.pin_on_wire("A", BAND2, g[2], g[8])
    canvas.wire_landing(10, BAND2, up=False)
    canvas.pin_on_wire("B", BAND3, g[1], g[7])
    canvas.wire_landing(4, BAND3, up=True)
    canvas.pin_strap("Z", d[11], N_OUT, P_OUT)
    canvas.strap_landing(15, N_OUT, N_IN)
    return canvas


class TH23Separate(RowCell):
    base = "erhyst_th23_separate"
    draw = staticmethod(draw)
