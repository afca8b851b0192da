"""Reading a GDS against the SG13G2 layer table, shared by the project's own rule measurements."""

import argparse
import os
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class RuleError(Exception):
    pass


def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise RuleError(f"{path} is missing")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def read_top(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, pick one with --cell")
        top = layout.cell(tops[0])
    return layout, top


def check_mapping(layout, top, kit):
    known = set(kit.values())
    unknown = sorted(
        (info.layer, info.datatype)
        for index, info in zip(layout.layer_indexes(), layout.layer_infos())
        if not top.bbox_per_layer(index).empty() and (info.layer, info.datatype) not in known
    )
    if unknown:
        listed = ", ".join(f"{layer}/{datatype}" for layer, datatype in unknown)
        raise RuleError(f"layers not in the SG13G2 layer table: {listed}")


def shapes(layout, top, kit, name):
    index = layout.find_layer(*kit[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the file has more than one")
    return parser.parse_args()

