# TH22, composite networks: majority of A, B and Z and its dual

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CONT_ENDCAP, LANDING_LONG, METAL1_SPACE, WIRE, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell


# output inverter, then Z, B, B, Z, B, A, A, the second B and A in the NMOS row only
# The gap before A is widened to keep the B wire and the A bar M1.b clear of the ZB riser.
COLUMNS = [
    Gap(extra=185), Gate("ZB", output=True), Gap(nbreak=True, pbreak=True, ntall=True, ptall=True), Gate("Z", narrow="np"),
    Gap(), Gate("B"), Gap(), Gate("B", rows="n"), Gap(ptall=True), Gate("Z", narrow="np"), Gap(),
    Gate("B", narrow="np"), Gap(extra=210, ntall=True, ptall=True), Gate("A"), Gap(), Gate("A", rows="n"), Gap(),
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
    canvas.output_drain(d[0])

    # rails: inverter sources, then the B+Z and B'+Z' sources
    canvas.output_source(dl[1])
    for index in (2, 4):
        canvas.rail_contact(d[index], "n", N_OUT)
    canvas.rail_contact(d[2], "p", P_OUT)

    # m1: over VSS, then under ZB to the A sources
    canvas.cont(dr[1], N_IN)
    canvas.cont(d[3], N_IN)
    canvas.hwire(N_IN, dr[1], d[5], ext2=-CONT // 2)
    canvas.vwire(d[5], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.cont(d[7], N_OUT)
    canvas.hwire(N_OUT, d[5], d[7], ext1=-CONT // 2)

    # q1: over VDD and both sides of the PMOS break, then above ZB to the A source
    canvas.cont(dr[1], P_MID)
    canvas.cont(d[3], P_MID)
    canvas.cont(d[4], P_MID)
    canvas.hwire(P_MID, dr[1], d[5], ext2=-CONT // 2)
    canvas.vwire(d[5], P_MID, P_OUT, ext1=0, ext2=0)
    canvas.cont(d[7], P_OUT)
    canvas.hwire(P_OUT, d[5], d[7], ext1=-CONT // 2)

    # ZB: both rows' drains, joined through the gate band, and the second A finger over m1
    canvas.cont(d[6], N_IN)
    canvas.cont(d[6], P_IN)
    canvas.vwire(d[6], N_IN, P_IN, ext1=0, ext2=0)
    canvas.contact_pad(d[6], N_IN)
    canvas.contact_pad(d[6], P_IN)
    canvas.cont(d[8], N_IN)
    canvas.hwire(N_IN, d[6], d[8])

    # gate contacts
    bands = (BAND2, BAND1, BAND2, BAND2, BAND1, BAND2, BAND2, BAND2)
    for index, level in enumerate(bands):
        canvas.gate_contact(g[index], level)

    # Run ZB to the inverter gate along P_IN rather than through the band. Beside the Z feedback
    # there, its coupling would slow the reset by some 13 ps at typical.
    turn = dl[1] + CONT // 2 + CONT_ENDCAP + METAL1_SPACE + WIRE // 2
    canvas.hwire(BAND2, g[0], turn, ext2=0)
    canvas.vwire(turn, BAND2, P_IN, ext1=0, ext2=0)
    canvas.hwire(P_IN, turn, d[6], ext1=0)

    # Z feedback, B, and a bar across both A gates
    canvas.hwire(BAND1, d[0], g[4], ext1=0)
    canvas.hwire(BAND2, g[2], g[5])
    half = LANDING_LONG // 2
    pad = (g[6] - CONT // 2, BAND2 - half, g[7] + CONT // 2, BAND2 + half)
    canvas.metal(*pad)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin("A", *pad)
    canvas.pin_on_wire("B", BAND2, g[2], g[5])
    canvas.wire_landing(6, BAND2, up=True, tall=True)
    canvas.pin_strap("Z", d[0], N_OUT, P_OUT)
    canvas.strap_landing(1, N_OUT, N_IN)
    return canvas


class TH22Composite(RowCell):
    base = "erhyst_th22_composite"
    draw = staticmethod(draw)
