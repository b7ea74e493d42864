# TH22n, composite networks with an active-high reset

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CONT, CellCanvas
from erhyst.layout.rows import BAND1, BAND2, BAND3, N_IN, N_OUT, P_IN, P_MID, P_OUT
from erhyst.pcells.cell import RowCell

# output inverter, then A, B, Z, Z, B, the reset cut and the RST inverter; only the inverter
# has a break. The break is 0.20 um wider to hold the A landing, and the end gap keeps the
# RSTB riser clear of the RST gate contact.
COLUMNS = [
    Gap(extra=185), Gate("ZB", output=True), Gap(extra=200, nbreak=True, pbreak=True), Gate("A"),
    Gap(ntall=True), Gate("B", narrow="n"), Gap(), Gate("Z", narrow="np"), Gap(ntall=True),
    Gate("Z", narrow="np"), Gap(), Gate("B", narrow="p"), Gap(), Gate("RSTB", narrow="p"), Gap(),
    Gate("RST", narrow="np"), Gap(extra=80),
]

# Gate contacts off their gate columns. A and B move away from the ZB riser at the A drain,
# RST away from the RSTB riser; each poly head still overlaps its gate.
A_OFFSET = -155
B_OFFSET = 110
RST_OFFSET = -85


def draw(layout, cell, drive=1):
    if drive != 1:
        raise ValueError(f"erhyst_th22n_composite: drive {drive} is not drawn yet")
    place = Placement(COLUMNS)
    canvas = CellCanvas(layout, cell, place.width)
    canvas.frame()
    place.draw_devices(canvas)
    g, d, dl, dr = place.g, place.d, place.dl, place.dr
    pitch = canvas.template["pin_pitch"]

    # Z: inverter drains
    canvas.output_drain(d[0])

    # rails: inverter sources, the B'/Z' sources, the reset devices' sources
    canvas.output_source(dl[1])
    canvas.rail_contact(d[3], "p", P_OUT)
    canvas.rail_contact(d[7], "n", N_OUT)
    canvas.rail_contact(d[7], "p", P_OUT)

    # m1: A source to the B/Z junction, under ZB and f
    canvas.link(N_OUT, dr[1], d[5])

    # f: Z pair to the B source and the reset cut, over m1
    canvas.link(N_IN, d[4], d[6])
    canvas.cont(d[6], N_OUT)
    canvas.vwire(d[6], N_OUT, N_IN, ext2=0)

    # q1: A'/B' junction to the Z' pair, above ZB and under VDD
    canvas.cont(d[2], P_MID)
    canvas.hwire(P_MID, d[2], d[4], ext2=-CONT // 2)
    canvas.cont(d[4], P_OUT)
    canvas.vwire(d[4], P_MID, P_OUT, ext1=0)

    # ZB: A' drain along P_IN to the B' and reset drains, down to BAND2, up from the A drain
    canvas.cont(dr[1], P_IN)
    canvas.cont(dr[1], P_MID)
    canvas.vwire(dr[1], P_IN, P_MID, ext1=0)
    canvas.hwire(P_IN, dr[1], d[6], ext2=-CONT // 2)
    canvas.cont(d[6], P_OUT)
    canvas.vwire(d[6], BAND2, P_OUT, ext1=0)
    canvas.cont(d[2], N_IN)
    canvas.contact_pad(d[2], N_IN)
    canvas.vwire(d[2], N_IN, BAND2, ext1=0, ext2=0)

    # RSTB: RST inverter drains
    canvas.cont(d[8], N_OUT)
    canvas.cont(d[8], P_OUT)
    canvas.vwire(d[8], N_OUT, P_OUT)

    # gate contacts
    contacts = (
        (g[0], BAND2), (g[1] + A_OFFSET, BAND1), (g[2] + B_OFFSET, BAND1), (g[3], BAND3),
        (g[4], BAND3), (g[5], BAND1), (g[6], BAND1), (g[7] + RST_OFFSET, BAND3),
    )
    for x, level in contacts:
        canvas.gate_contact(x, level)
    a, b = contacts[1][0], contacts[2][0]
    rst = contacts[7][0]

    # ZB to the inverter gate, Z feedback, B, RSTB, and A and RST to their landing tracks
    canvas.hwire(BAND2, g[0], d[6], ext2=0)
    canvas.hwire(BAND3, d[0], g[4], ext1=0)
    canvas.hwire(BAND1, b, g[5])
    canvas.hwire(BAND1, g[6], d[8], ext2=0)
    canvas.hwire(BAND1, 3 * pitch, a)
    canvas.hwire(BAND3, 10 * pitch, rst)

    # pins, each with a Via1 landing on a Metal2 track
    canvas.pin_on_wire("A", BAND1, 3 * pitch, a)
    canvas.wire_landing(3, BAND1, up=False)
    canvas.pin_on_wire("B", BAND1, b, g[5])
    canvas.wire_landing(6, BAND1, up=False)
    canvas.pin_on_wire("RST", BAND3, 10 * pitch, rst)
    canvas.wire_landing(10, BAND3, up=True)
    canvas.pin_strap("Z", d[0], N_OUT, P_OUT)
    canvas.strap_landing(1, N_OUT, N_IN)
    return canvas


class TH22NComposite(RowCell):
    base = "erhyst_th22n_composite"
    draw = staticmethod(draw)
