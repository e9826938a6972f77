# Drawing helpers for the palm-phase layouts
import math

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# size and space of each cut layer, at the wider space of large arrays
CUTS = {"Cont": (0.16, 0.2), "Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29),
        "Via4": (0.19, 0.29), "TopVia2": (0.9, 1.06)}


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def pcell(layout, name, parameters):
    """One variant of a PCell of the kit's SG13_dev library; KLAYOUT_PATH must point at the kit."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
    if cell.bbox().empty():
        raise RuntimeError(f"PCell {name} {parameters} drew nothing")
    return cell


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.DBox(x1, y1, x2, y2))


def pin(cell, layer, name, x, y):
    number, _ = LAYERS[layer]
    index = cell.layout().layer(number, 25)
    cell.shapes(index).insert(pya.DText(name, x, y))


def cuts(cell, layer, x1, y1, x2, y2):
    """Fill a box with a centred array of cuts; the box is already inside both enclosures."""
    size, space = CUTS[layer]
    pitch = size + space
    columns = int(math.floor((x2 - x1 + space) / pitch + 1e-6))
    rows = int(math.floor((y2 - y1 + space) / pitch + 1e-6))
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def ptap_ring(cell, x1, y1, x2, y2, width=1.0):
    """Substrate tie ring on Metal1 whose outer Activ edge is the given box."""
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]
    for left, bottom, right, top in sides:
        rect(cell, "Activ", left, bottom, right, top)
        rect(cell, "Metal1", left, bottom, right, top)
        rect(cell, "pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)

    # contacts stay clear of the corners, where the sides overlap
    inset = 0.07
    clear = width + 0.2
    cuts(cell, "Cont", x1 + clear, y1 + inset, x2 - clear, y1 + width - inset)
    cuts(cell, "Cont", x1 + clear, y2 - width + inset, x2 - clear, y2 - inset)
    cuts(cell, "Cont", x1 + inset, y1 + clear, x1 + width - inset, y2 - clear)
    cuts(cell, "Cont", x2 - width + inset, y1 + clear, x2 - inset, y2 - clear)


def write(layout, path):
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
