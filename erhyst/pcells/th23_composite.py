# TH23, composite networks: at least two of A, B, C and Z, and its dual

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CONT_ENDCAP, LANDING_LONG, LANDING_NARROW, METAL1_SPACE, WIRE, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# A, B, Z, C, B, A, C, Z, the PMOS-only A and B of the second B'.A' chain, then the output
# inverter. The end gap keeps the ZB crossing clear of the A gate contact.
COLUMNS = [
    Gap(extra=85), Gate("A", narrow="p"), Gap(ptall=True), Gate("B", narrow="p"), Gap(),
    Gate("Z", narrow="np"), Gap(ntall=True), Gate("C", narrow="p"), Gap(), Gate("B"), Gap(), Gate("A"),
    Gap(ntall=True), Gate("C", narrow="n"), Gap(ptall=True), Gate("Z", narrow="np"),
    Gap(), Gate("A", rows="p"), Gap(), Gate("B", rows="p"),
    Gap(nbreak=True, pbreak=True), Gate("ZB", output=True), Gap(extra=185),
]

# Z feedback crosses the PMOS row as far below ZB on P_MID as the C wire allows, which keeps
# the Miller coupling between them low. It steps up by RAISE to clear the C landing.
FEEDBACK = P_IN - 30
RAISE = 50
C_TRACK = 7


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th23_composite: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # ZB: A-B and C drains along N_IN, up at the left end and along P_MID to the inverter gate,
    # down beside the inverter source
    canvas.link(N_IN, d[0], d[3])
    canvas.vwire(d[0], N_IN, P_MID, ext1=0, ext2=0)
    canvas.cont(d[1], P_MID)
    canvas.cont(d[7], P_MID)
    canvas.hwire(P_MID, d[0], dr[10], ext1=0, ext2=0)
    canvas.vwire(dr[10], BAND2, P_MID, ext1=0, ext2=0)
    canvas.hwire(BAND2, dr[10], g[10], ext1=-CONT // 2)

    # m1: block junction, under ZB and over VSS
    canvas.cont(d[2], N_OUT)
    canvas.cont(d[4], N_OUT)
    canvas.cont(d[4], N_IN)
    canvas.cont(d[6], N_IN)
    canvas.hwire(N_OUT, d[2], d[4])
    canvas.vwire(d[4], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.hwire(N_IN, d[4], d[6])

    # q2: A'/B' sources to the branch Z' drain, over ZB
    canvas.link(P_OUT, d[0], d[2])

    # q4: both A' drains to the C'/Z' sources, over ZB
    canvas.link(P_OUT, d[6], d[8])

    # rails: B/A and C.Z sources, both B' sources, inverter sources
    for x in (d[5], d[8]):
        canvas.rail_contact(x, "n", N_OUT)
    for x in (d[4], dl[10]):
        canvas.rail_contact(x, "p", P_OUT)
    canvas.cont(dr[10], N_OUT)
    canvas.rail_contact(dr[10], "n", N_IN)
    # The inverter PMOS source takes one contact, at P_OUT, which leaves P_MID free for ZB on its
    # way down to the inverter gate.
    canvas.rail_contact(dr[10], "p", P_OUT)

    # Z: inverter drains
    canvas.output_drain(d[11])

    # gate contacts: A on BAND2, B on BAND1, C and Z on BAND3, ZB on BAND2; the PMOS-only B
    # takes its contact on field poly at N_IN
    levels = (BAND2, BAND1, BAND3, BAND3, BAND1, BAND2, BAND3, BAND3, BAND2, N_IN, BAND2)
    for x, level in zip(g, levels):
        canvas.gate_contact(x, level)

    # A along BAND2, ending in a vertical stub to keep clear of the ZB crossing
    canvas.vwire(g[0], BAND2, BAND2)
    canvas.hwire(BAND2, g[0], g[8], ext1=0)

    # B along BAND1, then down past m1 and along N_IN to the PMOS-only B
    canvas.hwire(BAND1, g[1], d[7], ext2=0)
    canvas.vwire(d[7], N_IN, BAND1, ext1=0, ext2=0)
    canvas.hwire(N_IN, d[7], g[9], ext1=0)

    # C along BAND3
    canvas.hwire(BAND3, g[3], g[6])

    # Z feedback over the PMOS row, stepping up over the C landing
    canvas.contact_pad(g[2], BAND3)
    canvas.vwire(g[2], BAND3, FEEDBACK, ext1=0, ext2=0)
    canvas.vwire(g[7], BAND3, FEEDBACK, ext1=0, ext2=0)
    pitch = canvas.template["pin_pitch"]
    left = C_TRACK * pitch - LANDING_LONG // 2 - METAL1_SPACE
    right = C_TRACK * pitch + LANDING_LONG // 2 + METAL1_SPACE
    canvas.metal(g[2] - WIRE // 2, FEEDBACK - WIRE // 2, left, FEEDBACK + WIRE // 2)
    canvas.metal(left - WIRE, FEEDBACK + RAISE - WIRE // 2, right + WIRE, FEEDBACK + RAISE + WIRE // 2)
    canvas.metal(right, FEEDBACK - WIRE // 2, g[7] + WIRE // 2, FEEDBACK + WIRE // 2)

    # Z along BAND3 past the second chain, down at the B' source and under ZB to the inverter drains
    canvas.hwire(BAND3, g[7], dl[10], ext2=0)
    canvas.vwire(dl[10], BAND1, BAND3, ext1=0, ext2=0)
    canvas.hwire(BAND1, dl[10], d[11], ext1=0, ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin("A", g[0] - CONT // 2, BAND2 - WIRE // 2, g[8] + CONT // 2 + CONT_ENDCAP, BAND2 + WIRE // 2)
    # Run the A landing back to the stub, which would otherwise leave a notch beside it.
    bottom = BAND2 - WIRE // 2
    canvas.landing(g[0] - CONT // 2, bottom, 2 * pitch + LANDING_LONG // 2, bottom + LANDING_NARROW)
    canvas.pin("B", d[7] - WIRE // 2, N_IN - WIRE // 2, g[9] + CONT // 2 + CONT_ENDCAP, N_IN + WIRE // 2)
    canvas.wire_landing(10, N_IN, up=True)
    canvas.pin_on_wire("C", BAND3, g[3], g[6])
    canvas.wire_landing(C_TRACK, BAND3, up=True)
    canvas.pin_strap("Z", d[11], N_OUT, P_OUT)
    canvas.strap_landing(14, N_OUT, N_IN)
    return canvas


class TH23Composite(RowCell):
    base = "erhyst_th23_composite"
    draw = staticmethod(draw)
