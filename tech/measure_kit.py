#!/usr/bin/env python3
# Row template of the SG13G2 standard cells

import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

REFERENCE_CELL = "sg13g2_inv_1"
SECOND_CELL = "sg13g2_nand2_1"
TECH_LEF = "sg13g2_tech.lef"
CELL_LEF = "sg13g2_stdcell.lef"

# Template key and the layer name in the kit's KLayout layer table
LAYER_NAMES = {
    "Metal1": "Metal1.drawing",
    "Metal1_pin": "Metal1.pin",
    "Metal1_text": "Metal1.text",
    "Metal2": "Metal2.drawing",
    "Via1": "Via1.drawing",
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}

LEF_HEADERS = {
    "LAYER", "MACRO", "PIN", "PORT", "OBS", "END", "SITE", "UNITS",
    "PROPERTYDEFINITIONS", "VIA", "VIARULE", "NONDEFAULTRULE",
}


class KitError(Exception):
    pass


# Kit file locations

def kit_paths(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit files cannot be found (give --gds, --lef-dir and --lyp)")
    kit = Path(root, "ihp-sg13g2")
    return {
        "gds": kit / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds",
        "lef_dir": kit / "libs.ref" / "sg13g2_stdcell" / "lef",
        "lyp": kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp",
    }


# LEF reader

class LefBlock:
    def __init__(self, keyword, words, line):
        self.keyword = keyword
        self.name = words[0] if words else keyword
        self.line = line
        self.statements = []
        self.children = []

    def blocks(self, keyword, name=None):
        return [child for child in self.children
                if child.keyword == keyword and (name is None or child.name == name)]

    def statement(self, keyword):
        for words, line in self.statements:
            if words[0].upper() == keyword:
                return words, line
        return None


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: LEF file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read LEF ({error})") from error

    root = LefBlock("FILE", [path.name], 0)
    stack = [root]
    pending = []
    pending_line = 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue

        # Open or close a block
        if not pending and ";" not in words and words[0].upper() in LEF_HEADERS:
            keyword = words[0].upper()
            if keyword != "END":
                block = LefBlock(keyword, words[1:], number)
                stack[-1].children.append(block)
                stack.append(block)
                continue
            if len(stack) == 1:
                if words[1:] == ["LIBRARY"]:
                    break
                raise KitError(f"{path}:{number}: END without an open block")
            block = stack[-1]
            if words[1:2] != [block.name] and not (len(words) == 1 and block.keyword in ("PORT", "OBS")):
                raise KitError(f"{path}:{number}: '{' '.join(words)}' does not close "
                               f"{block.keyword} {block.name} opened on line {block.line}")
            stack.pop()
            continue

        # Collect statements up to their semicolon
        for word in words:
            if not pending:
                pending_line = number
            if word == ";":
                stack[-1].statements.append((pending, pending_line))
                pending = []
            else:
                pending.append(word)

    if pending:
        raise KitError(f"{path}:{pending_line}: statement '{' '.join(pending[:4])}' has no closing ';'")
    if len(stack) > 1:
        raise KitError(f"{path}:{stack[-1].line}: {stack[-1].keyword} {stack[-1].name} is not closed")
    if not root.children and not root.statements:
        raise KitError(f"{path}: no LEF statements found")
    return root


def lef_number(words, index, path, line):
    try:
        return float(words[index])
    except (IndexError, ValueError):
        raise KitError(f"{path}:{line}: expected a number at word {index + 1} of '{' '.join(words)}'") from None


def lef_dbu(value, units, path, line):
    scaled = value * units
    if abs(scaled - round(scaled)) > 1e-6:
        raise KitError(f"{path}:{line}: {value} um is off the {1 / units} um database grid")
    return int(round(scaled))


def required(block, keyword, path):
    found = block.statement(keyword)
    if found is None:
        raise KitError(f"{path}:{block.line}: {block.keyword} {block.name} has no {keyword} statement")
    return found


# KLayout layer table

def read_layer_table(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: layer properties file not found")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise KitError(f"{path}: cannot parse layer properties ({error})") from error

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            sources[name.strip()] = (int(match.group(1)), int(match.group(2)))

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise KitError(f"{path}: layer {name} is not in the layer table")
        layers[key] = sources[name]
    return layers


# GDS access

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise KitError(f"{path}: klayout cannot read the GDS ({reason})") from error
    return layout


def find_cell(layout, gds, name):
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"{gds}: cell {name} not found")
    return cell


def layer_region(layout, gds, cell, layers, key):
    layer, datatype = layers[key]
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise KitError(f"{gds}: cell {cell.name} has no shapes on {key} ({layer}/{datatype})")
    return region.merged()


def layer_texts(layout, cell, layers, key):
    index = layout.find_layer(db.LayerInfo(*layers[key]))
    texts = []
    if index is None:
        return texts
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            texts.append(shape.text.transformed(shapes.trans()))
        shapes.next()
    return texts


def full_width_bands(region, left, right):
    levels = sorted({y for polygon in region.each_merged()
                     for edge in polygon.each_edge() for y in (edge.p1.y, edge.p2.y)})
    bands = []
    for low, high in zip(levels, levels[1:]):
        if (db.Region(db.Box(left, low, right, high)) - region).is_empty():
            if bands and bands[-1][1] == low:
                bands[-1][1] = high
            else:
                bands.append([low, high])
    return [tuple(band) for band in bands]


def band_box(region, band, width, where):
    low, high = band
    extent = region.bbox()
    stripe = db.Region(db.Box(extent.left, low, extent.right, high))
    for polygon in (region & stripe).each_merged():
        if (db.Region(db.Box(0, low, width, high)) - db.Region(polygon)).is_empty():
            if not polygon.is_box():
                raise KitError(f"{where} is not a rectangle at y {low}..{high} dbu")
            return polygon.bbox()
    raise KitError(f"{where} has no shape across the cell at y {low}..{high} dbu")


def side_extension(box, width, where):
    left = -box.left
    right = box.right - width
    if left != right:
        raise KitError(f"{where} extends {left} dbu left and {right} dbu right of the cell")
    return left


# Row figures of one cell, in dbu

def rail_pair(bands, height, where):
    if len(bands) != 2:
        raise KitError(f"{where}: expected 2 full-width strips, found {len(bands)}")
    bottom, top = sorted(bands)
    if bottom[0] + bottom[1] != 0 or top[0] + top[1] != 2 * height:
        raise KitError(f"{where}: strips at y {bottom} and {top} dbu are not centred on y=0 and y={height}")
    if bottom[1] - bottom[0] != top[1] - top[0]:
        raise KitError(f"{where}: strip heights differ ({bottom[1] - bottom[0]} and {top[1] - top[0]} dbu)")
    return bottom, top


def tap_contacts(cont, band, where):
    low, high = band
    boxes = sorted({polygon.bbox() for polygon in cont.each_merged()
                    if polygon.bbox().bottom >= low and polygon.bbox().top <= high},
                   key=lambda box: box.left)
    if len(boxes) < 2:
        raise KitError(f"{where}: {len(boxes)} contacts in the tap strip, at least 2 are needed for a pitch")
    sizes = {(box.width(), box.height()) for box in boxes}
    if len(sizes) != 1 or boxes[0].width() != boxes[0].height():
        raise KitError(f"{where}: tap contacts are not equal squares ({sorted(sizes)} dbu)")
    steps = {second.left - first.left for first, second in zip(boxes, boxes[1:])}
    if len(steps) != 1:
        raise KitError(f"{where}: tap contact pitch is uneven (steps {sorted(steps)} dbu)")
    return {"cont_pitch": steps.pop(), "cont_offset": boxes[0].left, "cont_size": boxes[0].width()}


def measure_row(layout, gds, cell, layers):
    boundary = layer_region(layout, gds, cell, layers, "prBoundary")
    box = boundary.bbox()
    if boundary.count() != 1 or not next(boundary.each()).is_box() or box.left != 0 or box.bottom != 0:
        raise KitError(f"{gds}: cell {cell.name} prBoundary is not one box at the origin ({box})")
    width, height = box.width(), box.height()
    where = f"{gds}: cell {cell.name}"

    # Rails
    metal = layer_region(layout, gds, cell, layers, "Metal1")
    vss, vdd = rail_pair(full_width_bands(metal, 0, width), height, f"{where} Metal1")

    # Tap strips and their contacts
    activ = layer_region(layout, gds, cell, layers, "Activ")
    vss_tap, vdd_tap = rail_pair(full_width_bands(activ, 0, width), height, f"{where} Activ")
    cont = layer_region(layout, gds, cell, layers, "Cont")
    contacts = tap_contacts(cont, vss_tap, f"{where} Cont under VSS")
    if tap_contacts(cont, vdd_tap, f"{where} Cont under VDD") != contacts:
        raise KitError(f"{where}: tap contacts under VSS and VDD are placed differently")

    # NWell
    nwell = layer_region(layout, gds, cell, layers, "NWell")
    nwell_bands = full_width_bands(nwell, 0, width)
    if len(nwell_bands) != 1:
        raise KitError(f"{where} NWell: expected 1 full-width box, found {len(nwell_bands)}")
    nwell_box = band_box(nwell, nwell_bands[0], width, f"{where} NWell")

    # pSD boxes
    psd = layer_region(layout, gds, cell, layers, "pSD")
    psd_bands = full_width_bands(psd, 0, width)
    tap_bands = [band for band in psd_bands if band[0] < 0 < band[1]]
    pmos_bands = [band for band in psd_bands if band not in tap_bands]
    if len(tap_bands) != 1 or len(pmos_bands) != 1:
        raise KitError(f"{where} pSD: expected one box across y=0 and one PMOS box, found {psd_bands} dbu")
    tap_box = band_box(psd, tap_bands[0], width, f"{where} pSD tap box")
    pmos_box = band_box(psd, pmos_bands[0], width, f"{where} pSD PMOS box")
    if tap_box.bottom + tap_box.top != 0:
        raise KitError(f"{where} pSD tap box y {tap_box.bottom}..{tap_box.top} dbu is not centred on y=0")
    if pmos_box.bottom < nwell_box.bottom or pmos_box.top > nwell_box.top:
        raise KitError(f"{where} pSD PMOS box y {pmos_box.bottom}..{pmos_box.top} dbu is not inside NWell")
    psd_side = side_extension(pmos_box, width, f"{where} pSD PMOS box")
    if side_extension(tap_box, width, f"{where} pSD tap box") != psd_side:
        raise KitError(f"{where} pSD: the tap box and the PMOS box extend differently beyond the cell")

    figures = {
        "cell": {"height": height},
        "rails": {
            "width": vss[1] - vss[0],
            "vss_y": 0,
            "vdd_y": height,
            "vss_bottom": vss[0], "vss_top": vss[1],
            "vdd_bottom": vdd[0], "vdd_top": vdd[1],
        },
        "tap": {
            "height": vss_tap[1] - vss_tap[0],
            "vss_bottom": vss_tap[0], "vss_top": vss_tap[1],
            "vdd_bottom": vdd_tap[0], "vdd_top": vdd_tap[1],
            **contacts,
        },
        "nwell": {
            "bottom": nwell_box.bottom,
            "top": nwell_box.top,
            "above_top": nwell_box.top - height,
            "side": side_extension(nwell_box, width, f"{where} NWell"),
        },
        "psd": {
            "pmos_bottom": pmos_box.bottom, "pmos_top": pmos_box.top,
            "tap_bottom": tap_box.bottom, "tap_top": tap_box.top,
            "tap_half_height": tap_box.top,
            "side": psd_side,
        },
    }
    return figures, width


def measure_pins(layout, gds, cell, layers, signal_pins, pitch, offset):
    where = f"{gds}: cell {cell.name}"
    pins = layer_region(layout, gds, cell, layers, "Metal1_pin")
    labels = {}
    for text in layer_texts(layout, cell, layers, "Metal1_text"):
        if text.string in labels:
            raise KitError(f"{where}: pin {text.string} is labelled twice on Metal1_text")
        labels[text.string] = text

    missing = sorted(set(signal_pins) - set(labels))
    if missing:
        raise KitError(f"{where}: signal pins {missing} of the cell LEF have no Metal1_text label")

    found = {}
    for name in signal_pins:
        point = labels[name].position()
        stripe = db.Region(db.Box(pins.bbox().left, point.y - 1, pins.bbox().right, point.y + 1))
        pieces = [polygon.bbox() for polygon in (pins & stripe).each_merged()
                  if polygon.bbox().left <= point.x <= polygon.bbox().right]
        if not pieces:
            raise KitError(f"{where}: label {name} at {point} is not on a Metal1_pin shape")
        left, right = pieces[0].left, pieces[0].right

        # Pick the pin track nearest the pin centre
        first = offset + (left - offset + pitch - 1) // pitch * pitch
        tracks = list(range(first, right + 1, pitch))
        if not tracks:
            raise KitError(f"{where}: signal pin {name} (x {left}..{right} dbu) covers no pin track "
                           f"(pitch {pitch}, offset {offset} dbu)")
        track = min(tracks, key=lambda x: abs(2 * x - left - right))
        found[name] = {"left": left, "right": right, "label_x": point.x, "track": track}
    return found


# Kit measurement

def flatten(table, prefix=""):
    for key, value in table.items():
        if isinstance(value, dict):
            yield from flatten(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}", value


def macro_of(cell_lef, lef_path, name):
    macros = cell_lef.blocks("MACRO", name)
    if not macros:
        raise KitError(f"{lef_path}: MACRO {name} not found")
    return macros[0]


def measure_with_sources(gds_path, lef_dir, cell=REFERENCE_CELL, second_cell=SECOND_CELL, lyp_path=None):
    """Template in um as a nested dict, and rows of (figure, value, cells, source)."""
    gds_path = Path(gds_path)
    lef_dir = Path(lef_dir)
    lyp_path = Path(lyp_path) if lyp_path else kit_paths()["lyp"]
    tech_path = lef_dir / TECH_LEF
    cell_path = lef_dir / CELL_LEF

    # Read every input before measuring
    tech_lef = read_lef(tech_path)
    cell_lef = read_lef(cell_path)
    layers = read_layer_table(lyp_path)
    layout = read_layout(gds_path)
    units = int(round(1 / layout.dbu))
    cells = [find_cell(layout, gds_path, name) for name in (cell, second_cell)]
    macros = [macro_of(cell_lef, cell_path, name) for name in (cell, second_cell)]

    # Site from the tech LEF, else from the cell LEF
    site_words, site_line = required(macros[0], "SITE", cell_path)
    site_name = site_words[1] if len(site_words) > 1 else ""
    site_file, site_block = None, None
    for path, lef in ((tech_path, tech_lef), (cell_path, cell_lef)):
        if lef.blocks("SITE", site_name):
            site_file, site_block = path, lef.blocks("SITE", site_name)[0]
            break
    if site_block is None:
        raise KitError(f"{cell_path}:{site_line}: SITE {site_name} is defined in neither {TECH_LEF} nor {CELL_LEF}")
    site_size, site_line = required(site_block, "SIZE", site_file)
    site_width = lef_dbu(lef_number(site_size, 1, site_file, site_line), units, site_file, site_line)
    site_height = lef_dbu(lef_number(site_size, 3, site_file, site_line), units, site_file, site_line)

    # Tech LEF database units
    database = tech_lef.blocks("UNITS")
    database = database[0].statement("DATABASE") if database else None
    if database is None:
        raise KitError(f"{tech_path}: UNITS DATABASE MICRONS not found")
    lef_units = lef_number(database[0], 2, tech_path, database[1])
    if lef_units % units:
        raise KitError(f"{tech_path}:{database[1]}: DATABASE MICRONS {lef_units:g} is not a multiple of "
                       f"the GDS {units} units per um")

    # Row figures, equal in both cells
    rows = []
    measured = []
    for kit_cell, macro in zip(cells, macros):
        figures, width = measure_row(layout, gds_path, kit_cell, layers)
        size_words, size_line = required(macro, "SIZE", cell_path)
        size = (lef_dbu(lef_number(size_words, 1, cell_path, size_line), units, cell_path, size_line),
                lef_dbu(lef_number(size_words, 3, cell_path, size_line), units, cell_path, size_line))
        if size != (width, figures["cell"]["height"]):
            raise KitError(f"{cell_path}:{size_line}: MACRO {macro.name} SIZE {size} dbu differs from "
                           f"its prBoundary {(width, figures['cell']['height'])} dbu")
        macro_site = required(macro, "SITE", cell_path)
        if macro_site[0][1:2] != [site_name]:
            raise KitError(f"{cell_path}:{macro_site[1]}: MACRO {macro.name} is not on SITE {site_name}")
        if width % site_width:
            raise KitError(f"{gds_path}: cell {macro.name} width {width} dbu is not a multiple of the site width")
        measured.append(figures)
    for (key, first), (_, second) in zip(flatten(measured[0]), flatten(measured[1])):
        if first != second:
            raise KitError(f"{gds_path}: {key} is {first / units} um in {cell} but {second / units} um in {second_cell}")
    if site_height != measured[0]["cell"]["height"]:
        raise KitError(f"{site_file}:{site_line}: SITE {site_name} height {site_height / units} um differs from "
                       f"the prBoundary height {measured[0]['cell']['height'] / units} um")

    # Signal pins of both cells on the site grid
    pitch, offset = site_width, 0
    pin_cells = {}
    for kit_cell, macro in zip(cells, macros):
        signal = []
        for pin in macro.blocks("PIN"):
            use = pin.statement("USE")
            if use is None or use[0][1:2] == ["SIGNAL"]:
                signal.append(pin.name)
        if not signal:
            raise KitError(f"{cell_path}:{macro.line}: MACRO {macro.name} has no signal pin")
        pin_cells[kit_cell.name] = measure_pins(layout, gds_path, kit_cell, layers, signal, pitch, offset)

    # Routing tracks
    tracks = {}
    for layer in tech_lef.blocks("LAYER"):
        kind = layer.statement("TYPE")
        if kind is None or kind[0][1:2] != ["ROUTING"]:
            continue
        entry = {}
        for keyword in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            words, line = required(layer, keyword, tech_path)
            if len(words) != 2:
                raise KitError(f"{tech_path}:{line}: unsupported form '{' '.join(words)}' for {layer.name}")
            if keyword == "DIRECTION":
                entry["direction"] = words[1].upper()
            else:
                entry[keyword.lower()] = lef_dbu(lef_number(words, 1, tech_path, line), units, tech_path, line)
        tracks[layer.name] = entry
    if not tracks:
        raise KitError(f"{tech_path}: no ROUTING layer found")

    # Convert to um and label each figure with its source
    def um(value):
        return value / units

    both = f"{cell}, {second_cell}"
    layer_label = {key: f"{key} {layer}/{datatype}" for key, (layer, datatype) in layers.items()}
    row_source = {
        "cell": layer_label["prBoundary"],
        "rails": layer_label["Metal1"],
        "tap": layer_label["Activ"],
        "nwell": layer_label["NWell"],
        "psd": layer_label["pSD"],
    }

    template = {
        "source": {"reference_cell": cell, "second_cell": second_cell, "site": site_name},
        "cell": {"height": um(measured[0]["cell"]["height"]), "site_width": um(site_width), "dbu": layout.dbu},
    }
    rows.append(("cell.height", template["cell"]["height"], both, row_source["cell"]))
    rows.append(("cell.site_width", template["cell"]["site_width"], both,
                 f"SITE {site_name} SIZE in {site_file.name} and MACRO SITE in {CELL_LEF}"))
    rows.append(("cell.dbu", layout.dbu, "-", f"GDS header, {TECH_LEF} DATABASE MICRONS {lef_units:g}"))
    for group in ("rails", "tap", "nwell", "psd"):
        template[group] = {key: um(value) for key, value in measured[0][group].items()}
        for key, value in template[group].items():
            source = layer_label["Cont"] if key.startswith("cont_") else row_source[group]
            rows.append((f"{group}.{key}", value, both, source))

    template["pins"] = {"pitch": um(pitch), "offset": um(offset), "cells": {}}
    rows.append(("pins.pitch", um(pitch), both, f"SITE {site_name} width, every signal pin covers a track"))
    rows.append(("pins.offset", um(offset), both, "cell origin"))
    for name, pins in pin_cells.items():
        template["pins"]["cells"][name] = {}
        for pin, figures in pins.items():
            template["pins"]["cells"][name][pin] = {key: um(value) for key, value in figures.items()}
            centre = (figures["left"] + figures["right"]) / 2 / units
            rows.append((f"pins.cells.{name}.{pin}",
                         f"x {um(figures['left'])}..{um(figures['right'])}, centre {centre:g}, "
                         f"label {um(figures['label_x'])}, track {um(figures['track'])}",
                         name, f"{layer_label['Metal1_pin']}, {layer_label['Metal1_text']}"))

    template["tracks"] = {}
    for name, entry in tracks.items():
        template["tracks"][name] = {key: value if key == "direction" else um(value) for key, value in entry.items()}
        for key, value in template["tracks"][name].items():
            rows.append((f"tracks.{name}.{key}", value, "-", f"LAYER {name} in {TECH_LEF}"))

    template["layers"] = {key: list(value) for key, value in layers.items()}
    for key, value in layers.items():
        rows.append((f"layers.{key}", f"{value[0]}/{value[1]}", "-", f"{LAYER_NAMES[key]} in the KLayout layer table"))

    return template, rows


def measure(gds_path, lef_dir, cell=REFERENCE_CELL, second_cell=SECOND_CELL, lyp_path=None):
    return measure_with_sources(gds_path, lef_dir, cell, second_cell, lyp_path)[0]


# Output

def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    return "[" + ", ".join(toml_value(item) for item in value) + "]"


def toml_text(template):
    lines = ["# Generated by tech/measure_kit.py --toml from the SG13G2 standard cell kit, do not edit"]

    def emit(path, table):
        scalars = [(key, value) for key, value in table.items() if not isinstance(value, dict)]
        if scalars:
            lines.append("")
            lines.append("[" + ".".join(toml_key(part) for part in path) + "]")
            lines.extend(f"{toml_key(key)} = {toml_value(value)}" for key, value in scalars)
        for key, value in table.items():
            if isinstance(value, dict):
                emit(path + [key], value)

    for key, value in template.items():
        emit([key], value)
    return "\n".join(lines) + "\n"


def table_text(rows):
    headers = ("figure", "value", "cell", "layer or source")
    cells = [tuple(str(item) for item in row) for row in rows]
    widths = [max(len(row[column]) for row in cells + [headers]) for column in range(3)]
    lines = []
    for row in [headers] + cells:
        lines.append("  ".join(item.ljust(width) for item, width in zip(row[:3], widths)) + "  " + row[3])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the row template of the SG13G2 standard cells.")
    parser.add_argument("--gds", help="standard cell GDS (default: the kit's sg13g2_stdcell.gds)")
    parser.add_argument("--lef-dir", help=f"folder with {TECH_LEF} and {CELL_LEF} (default: the kit's)")
    parser.add_argument("--lyp", help="KLayout layer properties (default: the kit's sg13g2.lyp)")
    parser.add_argument("--cell", default=REFERENCE_CELL, help=f"reference cell (default {REFERENCE_CELL})")
    parser.add_argument("--second-cell", default=SECOND_CELL, help=f"cross-check cell (default {SECOND_CELL})")
    parser.add_argument("--toml", action="store_true", help="print the TOML of tech/row_template.toml")
    arguments = parser.parse_args(argv)

    try:
        defaults = None
        if not (arguments.gds and arguments.lef_dir and arguments.lyp):
            defaults = kit_paths()
        template, rows = measure_with_sources(
            arguments.gds or defaults["gds"],
            arguments.lef_dir or defaults["lef_dir"],
            arguments.cell,
            arguments.second_cell,
            arguments.lyp or defaults["lyp"],
        )
    except KitError as error:
        print(f"measure_kit: error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(toml_text(template) if arguments.toml else table_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
