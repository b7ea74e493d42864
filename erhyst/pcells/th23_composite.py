# TH23, composite networks: at least two of A, B, C and Z, and its dual

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, WIRE, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# A, B, Z, C, B, A, C, Z, then the output inverter. ZB crosses the gate band at the left
# end and runs along P_MID to the inverter, so the end gap keeps the crossing clear of
# the A gate contact.
COLUMNS = [
    Gap(extra=85), Gate("A", narrow="p"), Gap(ptall=True), Gate("B", narrow="p"), Gap(),
    Gate("Z", narrow="np"), Gap(ntall=True), Gate("C", narrow="p"), Gap(), Gate("B"), Gap(), Gate("A"),
    Gap(ntall=True), Gate("C", narrow="n"), Gap(ptall=True), Gate("Z", narrow="np"),
    Gap(nbreak=True, pbreak=True), Gate("ZB", output=True), Gap(extra=185),
]


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th23_composite: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr

    # ZB: A-B and C drains along N_IN, up at the left end and along P_MID to the inverter gate
    canvas.cont(d[0], N_IN)
    canvas.cont(d[3], N_IN)
    canvas.hwire(N_IN, d[0], d[3])
    canvas.vwire(d[0], N_IN, P_MID, ext1=0, ext2=0)
    canvas.cont(d[1], P_MID)
    canvas.cont(d[7], P_MID)
    canvas.hwire(P_MID, d[0], dl[8], ext1=0, ext2=0)
    canvas.vwire(dl[8], BAND2, P_MID, ext1=0, ext2=0)
    canvas.hwire(BAND2, dl[8], g[8], ext1=-CONT // 2)

    # m1: block junction, under ZB and over VSS
    canvas.cont(d[2], N_OUT)
    canvas.cont(d[4], N_OUT)
    canvas.cont(d[4], N_IN)
    canvas.cont(d[6], N_IN)
    canvas.hwire(N_OUT, d[2], d[4])
    canvas.vwire(d[4], N_OUT, N_IN, ext1=0, ext2=0)
    canvas.hwire(N_IN, d[4], d[6])

    # q2: A'/B' sources to the branch Z' drain, over ZB
    canvas.cont(d[0], P_OUT)
    canvas.cont(d[2], P_OUT)
    canvas.hwire(P_OUT, d[0], d[2])

    # q4: A' drain to the C'/Z' sources, over ZB
    canvas.cont(d[6], P_OUT)
    canvas.cont(dl[8], P_OUT)
    canvas.hwire(P_OUT, d[6], dl[8])

    # rails: B/A and C.Z sources, C'/B' sources, inverter sources
    canvas.cont(d[5], N_OUT)
    canvas.rail_strap(d[5], "n", N_OUT)
    canvas.cont(dl[8], N_OUT)
    canvas.rail_strap(dl[8], "n", N_OUT)
    canvas.cont(d[4], P_OUT)
    canvas.rail_strap(d[4], "p", P_OUT)
    canvas.cont(dr[8], N_OUT)
    canvas.cont(dr[8], N_IN)
    canvas.rail_strap(dr[8], "n", N_IN)
    canvas.cont(dr[8], P_IN)
    canvas.cont(dr[8], P_MID)
    canvas.cont(dr[8], P_OUT)
    canvas.rail_strap(dr[8], "p", P_IN)

    # Z: inverter drains
    for level in (N_OUT, N_IN, P_IN, P_MID, P_OUT):
        canvas.cont(d[9], level)
    canvas.strap(d[9], N_OUT, P_OUT)

    # gate contacts: Z on BAND1, C on BAND2, A and B on BAND3
    levels = (BAND3, BAND3, BAND1, BAND2, BAND3, BAND3, BAND2, BAND1, BAND2)
    for x, level in zip(g, levels):
        canvas.gate_pad(x, level)
        canvas.cont(x, level)

    # A over the gate band along P_IN; B, C and Z feedback in the band
    canvas.vwire(g[0], BAND3, P_IN, ext2=0)
    canvas.hwire(P_IN, g[0], g[5], ext1=0, ext2=0)

    # Draw the second A riser as wide as a contact pad: an endcap under its gate contact would
    # come too close to the C wire. The riser also holds the A landing on the 3.36 um track.
    riser = (g[5] - CONT // 2 - 50, BAND3 - CONT // 2, g[5] + CONT // 2 + 50, P_IN + WIRE // 2)
    canvas.landing(*riser)
    canvas.hwire(BAND3, g[1], g[4])
    canvas.hwire(BAND2, g[3], g[6])
    canvas.hwire(BAND1, g[2], d[9], ext2=0)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin("A", g[0] - WIRE // 2, P_IN - WIRE // 2, g[5] + WIRE // 2, P_IN + WIRE // 2)
    canvas.pin_on_wire("B", BAND3, g[1], g[4])
    canvas.wire_landing(3, BAND3, up=False)
    canvas.pin_on_wire("C", BAND2, g[3], g[6])
    canvas.wire_landing(8, BAND2, up=True)
    canvas.pin_strap("Z", d[9], N_OUT, P_OUT)
    canvas.strap_landing(12, N_OUT, N_IN)
    return canvas


class TH23Composite(RowCell):
    base = "erhyst_th23_composite"
    draw = staticmethod(draw)
