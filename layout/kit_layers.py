"""Layer numbers and rule values of the IHP SG13G2 kit, and the flattened layers of a drawn cell."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class LayoutError(Exception):
    """An input that a measurement needs is missing."""


def tech_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech")
    if not os.path.isdir(folder):
        raise LayoutError(f"no KLayout tech folder of ihp-sg13g2 under PDK_ROOT ({folder})")
    return folder


# layer numbers from the kit's layer properties, e.g. "Activ.drawing" -> (1, 0)
def layer_table():
    path = os.path.join(tech_folder(), "sg13g2.lyp")
    if not os.path.isfile(path):
        raise LayoutError(f"the kit's layer properties are missing ({path})")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return table


# rule values in um from the kit's default rule table, read by its KLayout DRC deck
def rule_values():
    path = os.path.join(tech_folder(), "drc", "rule_decks", "sg13g2_tech_default.json")
    if not os.path.isfile(path):
        raise LayoutError(f"the kit's rule table is missing ({path})")
    with open(path) as source:
        return json.load(source)["drc_rules"]


def open_cell(gds, cell_name=None):
    if not os.path.isfile(gds):
        raise LayoutError(f"no such layout file: {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from None
    if cell_name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise LayoutError(f"{gds} has {len(tops)} top cells, so a cell must be named")
        return layout, layout.cell(tops[0])
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"no cell {cell_name} in {gds}")
    return layout, cell


class FlatCell:
    """One cell's layers flattened into merged regions, looked up by the kit's layer names."""

    def __init__(self, gds, cell_name=None):
        self.layout, self.cell = open_cell(gds, cell_name)
        self.name = self.cell.name
        self.dbu = self.layout.dbu
        self.layers = layer_table()

    def region(self, name):
        if name not in self.layers:
            raise LayoutError(f"the kit's layer table has no layer {name}")
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def extent(self):
        return db.Region(self.cell.bbox())

    def microns(self, value):
        return value * self.dbu

    def units(self, microns):
        return int(round(microns / self.dbu))
