import klayout.db as db

from layout.kit_layers import layer_table


def draw(path, shapes, cell="bank"):
    """Writes shapes into one cell of a GDS and returns its path.

    shapes is [(kit layer name, (x1, y1, x2, y2) in um)] in drawing order, or
    {kit layer name: [boxes]}.
    """
    if isinstance(shapes, dict):
        shapes = [(name, box) for name, boxes in shapes.items() for box in boxes]
    layers = layer_table()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*layers[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)
