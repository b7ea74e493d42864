# Row template and the vertical plan of a cell

import functools
import pathlib
import tomllib

TEMPLATE = pathlib.Path(__file__).resolve().parents[2] / "tech" / "row_template.toml"


class TemplateError(Exception):
    pass


def _um(value):
    return int(round(value * 1000))


@functools.lru_cache(maxsize=None)
def template(path=TEMPLATE):
    """Row figures in dbu (1 nm), read from tech/row_template.toml."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: row template not found (run tech/measure_kit.py --toml)")
    try:
        data = tomllib.loads(path.read_text())
        figures = {
            "height": _um(data["cell"]["height"]),
            "site_width": _um(data["cell"]["site_width"]),
            "rail_width": _um(data["rails"]["width"]),
            "tap_height": _um(data["tap"]["height"]),
            "tap_cont_offset": _um(data["tap"]["cont_offset"]),
            "tap_cont_pitch": _um(data["tap"]["cont_pitch"]),
            "nwell_bottom": _um(data["nwell"]["bottom"]),
            "nwell_above": _um(data["nwell"]["above_top"]),
            "nwell_side": _um(data["nwell"]["side"]),
            "psd_bottom": _um(data["psd"]["pmos_bottom"]),
            "psd_top": _um(data["psd"]["pmos_top"]),
            "psd_tap_half": _um(data["psd"]["tap_half_height"]),
            "psd_side": _um(data["psd"]["side"]),
            "pin_pitch": _um(data["pins"]["pitch"]),
        }
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"{path}: unreadable row template ({error!r})") from error
    return figures


# Vertical plan inside the row, in dbu. Each level is the centre of a contact row.
#
# The NMOS and PMOS rows each have an outer contact level (next to the rail) and an
# inner one (next to the gate band), so a net can pass over a contact of another net
# in the same row. Three gate-contact tracks share the band between the rows.
# Gate edges stay 0.30 um clear of pSD (pSD.i, pSD.j), which leaves 2.82 um for
# both rows and the band, so the network devices are narrower than the output stage.
NMOS_ACTIV = (480, 1120)
PMOS_ACTIV = (2240, 3300)
NMOS_OUTPUT_ACTIV = (480, 1220)      # output inverter, sg13g2_inv_1 widths
PMOS_OUTPUT_ACTIV = (2180, 3300)
NMOS_NARROW = (480, 780)             # hold devices, one contact high, next to the rail
PMOS_NARROW = (3000, 3300)
POLY_ENDCAP = 180            # Gat.c

N_OUT = 630
N_IN = 970
BAND1 = 1340
BAND2 = 1680
BAND3 = 2020
P_IN = 2390
P_MID = 2770
P_OUT = 3150
