# Conveyor pair cccii_pair
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

OUT = "build/gds/cccii_pair.gds"
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# device sizes: width and length in um, fingers
XMIB = (8.0, 20.0)
XMNP = (8.0, 20.0)
XMNC = (1.0, 1.0)
XMNB = (8.0, 20.0)
XMPC1 = (2.0, 0.4)
XMPC2 = (1.0, 0.4)
XMPCN = (8.0, 20.0)
XMF = (4.0, 0.45)
XME = (16.0, 10.0, 2)
XMS = (4.5, 10.0)
XMTD = (2.0, 4.0)
XMTO = (3.5, 4.0)
XMXC = (3.0, 0.45)
XMIN = (4.0, 0.4, 2)
XMOUT = (4.0, 0.4, 2)
XMSIN = (4.0, 0.45)
XMSOUT = (4.0, 0.45)
XMOC = (2.0, 0.4)
XMZS = (8.0, 20.0)
XMZC = (2.0, 1.0)
XMOFF = (0.5, 0.45)
XMTIE = (0.5, 0.45)
XMTY = (0.3, 0.45)

# layout grid (um)
EDGE = 0.6             # inner and outer margin of a half
GAP = 1.0              # space between large devices in a row
SMALL_GAP = 0.3        # space between small devices in a row
WELL = 0.62            # NWell to thick-oxide N+ and P+ Activ, both ways
RING_X = (-3.15, 3.15) # npn13G2 substrate ring, around its origin
RING_Y = (-3.13, 3.58)
TIE = 1.0              # width of every tie strip

# Gate bars sit 0.16 um beyond the active, so their Metal1 keeps 0.18 um from the
# source and drain strips, which end at the active edge.
BAR_NEAR = 0.16
BAR_POLY = 0.30

GRID = 0.005
STRIP = 0.16           # Metal1 on a source or drain, as wide as the PCell's own
WIRE = 0.28            # Metal2 and Metal3 wires
PAD = 0.145            # half a via pad


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def active_width(length, fingers):
    return 0.68 + fingers * length + (fingers - 1) * 0.38


class Mos:
    """A PCell transistor placed with its active's lower left corner at (x, y)."""

    variants = {}

    def __init__(self, cell, name, kind, size, x, y):
        width, length = size[0], size[1]
        fingers = size[2] if len(size) > 2 else 1
        self.name, self.kind, self.length, self.fingers = name, kind, length, fingers
        self.finger = width / fingers
        self.x, self.y = snap(x), snap(y)
        self.width = active_width(length, fingers)
        self.top = snap(self.y + self.finger)
        self.right = snap(self.x + self.width)
        key = (kind, width, length, fingers)
        if key not in Mos.variants:
            parameters = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
            Mos.variants[key] = draw.pcell(cell.layout(), "pmosHV" if kind == "p" else "nmosHV", parameters)
        variant = Mos.variants[key]
        dbu = cell.layout().dbu
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(round(self.x / dbu), round(self.y / dbu))))

        # read the strips and gates back from the PCell
        metal = pya.Region(variant.begin_shapes_rec(cell.layout().layer(8, 0))).merged()
        poly = pya.Region(variant.begin_shapes_rec(cell.layout().layer(5, 0))).merged()
        self.strips = sorted(snap(self.x + box.center().x * dbu) for box in (p.bbox() for p in metal.each()))
        self.gates = sorted((snap(self.x + p.bbox().left * dbu), snap(self.x + p.bbox().right * dbu)) for p in poly.each())
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"{name}: PCell drew {len(self.strips)} strips and {len(self.gates)} gates for {fingers} fingers")

    def box(self):
        return (self.x, self.y, self.right, self.top)


def gate_bar(cell, mos, side, poly_from=None, poly_to=None):
    """Join the gates beyond the active on one side and contact them; returns the Metal1 bar."""
    left, right = mos.gates[0][0], mos.gates[-1][1]
    if side == "top":
        low, high = mos.top + BAR_NEAR, mos.top + BAR_NEAR + BAR_POLY
    else:
        low, high = mos.y - BAR_NEAR - BAR_POLY, mos.y - BAR_NEAR
    draw.rect(cell, "GatPoly", poly_from if poly_from is not None else left, low,
              poly_to if poly_to is not None else right, high)

    # keep the bar's Metal1 0.18 um from the outer strips
    inset = min(0.2, (mos.length - 0.26) / 2)
    bar = (snap(left + inset), snap(low + 0.02), snap(right - inset), snap(high - 0.02))
    draw.rect(cell, "Metal1", *bar)
    draw.cuts(cell, "Cont", bar[0] + 0.05, low + 0.07, bar[2] - 0.05, high - 0.07)
    return bar


def hbt(cell, master, x, y):
    dbu = cell.layout().dbu
    cell.insert(pya.CellInstArray(master.cell_index(), pya.Trans(round(x / dbu), round(y / dbu))))
    return {"c": (x, y + 1.13), "b": (x, y - 1.14), "e": (x, y)}


def ptap(cell, x1, y1, x2, y2):
    draw.rect(cell, "Activ", x1, y1, x2, y2)
    draw.rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    draw.rect(cell, "Metal1", x1, y1, x2, y2)
    draw.cuts(cell, "Cont", x1 + 0.2, y1 + 0.07, x2 - 0.2, y2 - 0.07)


def ntap(cell, x1, y1, x2, y2):
    draw.rect(cell, "Activ", x1, y1, x2, y2)
    draw.rect(cell, "Metal1", x1, y1, x2, y2)
    draw.cuts(cell, "Cont", x1 + 0.2, y1 + 0.07, x2 - 0.2, y2 - 0.07)


def read_hbt(layout):
    """Copy npn13G2 from the kit's primitive library, which draws it as the deck expects."""
    if not os.path.isfile(KIT_CELLS):
        raise RuntimeError(f"no {KIT_CELLS}: is PDK_ROOT set?")
    kit = pya.Layout()
    kit.read(KIT_CELLS)
    source = kit.cell("npn13G2")
    if source is None:
        raise RuntimeError(f"{KIT_CELLS} has no npn13G2")
    master = layout.create_cell("npn13G2")
    master.copy_tree(source)
    return master


def metal(cell, layer, x1, y1, x2, y2):
    draw.rect(cell, layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def hline(cell, layer, x1, x2, y, width=WIRE):
    """A horizontal wire whose ends cover a via pad at each end point."""
    metal(cell, layer, min(x1, x2) - PAD, y - width / 2, max(x1, x2) + PAD, y + width / 2)


def vline(cell, layer, x, y1, y2, width=WIRE):
    metal(cell, layer, x - width / 2, min(y1, y2) - PAD, x + width / 2, max(y1, y2) + PAD)


def via(cell, cut, x, y):
    """One cut with a pad on the metal below and above it."""
    below, above = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}[cut]
    half = 0.095
    draw.rect(cell, cut, snap(x - half), snap(y - half), snap(x + half), snap(y + half))
    for layer in (below, above):
        metal(cell, layer, x - PAD, y - PAD, x + PAD, y + PAD)


def stack(cell, x, y, cuts, across=False):
    """Cuts over one another; a metal between two cuts gets a pad long enough for its least area."""
    for cut in cuts:
        via(cell, cut, x, y)
    long_side, short_side = 0.25, PAD
    for cut in cuts[1:]:
        layer = {"Via2": "Metal2", "Via3": "Metal3"}[cut]
        if across:
            metal(cell, layer, x - long_side, y - short_side, x + long_side, y + short_side)
        else:
            metal(cell, layer, x - short_side, y - long_side, x + short_side, y + long_side)


def riser(cell, spot, track_y):
    """Via stack at spot, then Metal3 up or down to a track."""
    stack(cell, *spot, ["Via1", "Via2"])
    vline(cell, "Metal3", spot[0], spot[1], track_y)
    via(cell, "Via2", spot[0], track_y)


def extend(cell, mos, index, y):
    """Carry a source or drain strip on in Metal1 from the active's edge to y."""
    x = mos.strips[index]
    end = mos.top if y > mos.top else mos.y
    if mos.y <= y <= mos.top:
        return x
    metal(cell, "Metal1", x - STRIP / 2, end - 0.05 if y > mos.top else end + 0.05, x + STRIP / 2, y)
    return x


def tie_gate(cell, mos, bar, index):
    """Join a gate bar to a strip of the same device, as a diode or a dummy."""
    x = mos.strips[index]
    metal(cell, "Metal1", x - STRIP / 2, bar[1], bar[0] if x < bar[0] else bar[2], bar[3])
    extend(cell, mos, index, bar[3] if bar[1] > mos.top else bar[1])


def draw_half(layout, half, npn):
    devices = {}

    def place(name, kind, size, x, y):
        devices[name] = Mos(half, name, kind, size, x, y)
        return devices[name]

    def row_of(names, x, y, space):
        for name, kind, size in names:
            place(name, kind, size, x, y)
            x = devices[name].right + space
        return x

    # place the z sinks around their master
    sink_width = active_width(XMZS[1], 1)
    row1 = 2.2
    for index, name in enumerate(["XMzs1", "XMnb", "XMzs2"]):
        size = XMNB if name == "XMnb" else XMZS
        place(name, "n", size, EDGE + index * (sink_width + GAP), row1)
    row1_top = max(devices[name].top for name in ["XMzs1", "XMnb", "XMzs2"])

    # place the emitter and cascode bias sinks
    row2 = snap(row1_top + 1.2)
    place("XMe", "n", XME, EDGE, row2)
    place("XMpcn", "n", XMPCN, devices["XMe"].right + GAP, row2)
    row_of([("XMnc", "n", XMNC), ("XMoff4", "n", XMOFF), ("XMoff5", "n", XMOFF)], devices["XMpcn"].right + GAP, row2, 0.8)
    row2_top = max(devices[name].top for name in ["XMe", "XMpcn", "XMnc"])

    # place the cascode load and the HBT row
    # Q1 and Q4 flank Q2 and Q3, so a linear gradient along the row cancels in Vx - Vy.
    tie_y = snap(row2_top + 0.7)
    ring_bottom = snap(tie_y + TIE + 0.6)
    centre = snap(ring_bottom - RING_Y[0])
    place("XMf", "n", XMF, EDGE, snap(centre - XMF[0] / 2))
    first_ring = snap(devices["XMf"].right + 0.67)
    columns = [snap(first_ring - RING_X[0] + index * (RING_X[1] - RING_X[0])) for index in range(5)]
    q = {name: hbt(half, npn, x, centre) for name, x in zip(["XQ5", "XQ1", "XQ2", "XQ3", "XQ4"], columns)}
    row_right = snap(columns[-1] + RING_X[1])

    # keep the NWell 1.21 um from the HBTs' TRANS marker (npnG2.d)
    well_bottom = snap(centre + 2.88 + 1.25)
    nmos_top = snap(well_bottom - WELL)

    # place the x cascode and ties beside Q4
    place("XMxc", "n", XMXC, row_right + 0.7, nmos_top - XMXC[0])
    place("XMtb", "n", XMTIE, row_right + 0.7, ring_bottom + 0.6)
    place("XMtc", "n", XMTIE, devices["XMtb"].right + 0.8, ring_bottom + 0.6)

    # place the PMOS row over the HBTs
    # XMs and XMto sit with their drains over Q3's base-collector link.
    row4 = snap(well_bottom + WELL)
    jumper = snap(columns[3] + 1.35)
    row_of([("XMtd", "p", XMTD), ("XMty1", "p", XMTY), ("XMty2", "p", XMTY), ("XMty3", "p", XMTY)], EDGE, row4, 0.42)
    place("XMto", "p", XMTO, jumper - 0.15, row4)
    place("XMs", "p", XMS, snap(jumper - 0.72 - active_width(XMS[1], 1) + 0.15), row4)

    # place the z mirror between dummies
    # XMout's two fingers flank XMin, which sits over XMxc's drain to keep colx short.
    pitch = active_width(0.4, 1) + SMALL_GAP
    xmin_x = snap(devices["XMxc"].strips[1] - 0.93)
    half_out = (XMOUT[0] / 2, XMOUT[1])
    place("XMout_a", "p", half_out, xmin_x - pitch, row4)
    place("XMin", "p", XMIN, xmin_x, row4)
    place("XMout_b", "p", half_out, devices["XMin"].right + SMALL_GAP, row4)
    place("dummy_a", "p", half_out, devices["XMout_a"].x - pitch, row4)
    place("dummy_b", "p", half_out, devices["XMout_b"].right + SMALL_GAP, row4)

    # place the z cascode and the row's rest
    x = snap(devices["dummy_b"].right + 0.6)
    place("XMzc", "n", XMZC, x, nmos_top - XMZC[0])
    row_of([("XMoc", "p", XMOC), ("XMpc2", "p", XMPC2), ("XMpc1", "p", XMPC1), ("XMsin", "p", XMSIN),
            ("XMsout", "p", XMSOUT), ("XMoff1", "p", XMOFF), ("XMoff2", "p", XMOFF), ("XMoff3", "p", XMOFF)], x, row4, 0.6)
    row4_top = max(mos.top for mos in devices.values() if mos.y == row4)

    # assign tracks over the PMOS row
    local = [snap(devices["XMin"].top + 0.62 + 0.6 * index) for index in range(3)]
    across = [snap(row4_top + 0.47 + 0.6 * index) for index in range(4)]
    track = dict(zip(["zsrc", "srcout", "srcin"], local)) | dict(zip(["pdb", "pd", "ib", "tr"], across))
    track["casp"] = local[0]

    # place the bias mirror in common centroid
    middle_tie = snap(across[-1] + 0.45)
    row_b = snap(middle_tie + TIE + 0.6)
    mirror_width = active_width(XMIB[1], 1)
    place("XMib_a", "p", (XMIB[0] / 2, XMIB[1]), EDGE, row_b)
    place("XMnp_a", "p", (XMNP[0] / 2, XMNP[1]), EDGE + mirror_width + GAP, row_b)
    row_a = snap(max(devices["XMib_a"].top, devices["XMnp_a"].top) + 1.3)
    place("XMnp_b", "p", (XMNP[0] / 2, XMNP[1]), EDGE, row_a)
    place("XMib_b", "p", (XMIB[0] / 2, XMIB[1]), EDGE + mirror_width + GAP, row_a)
    row_a_top = max(devices["XMnp_b"].top, devices["XMib_b"].top)
    d = devices

    # tie the substrate
    pmos = [mos for mos in d.values() if mos.kind == "p"]
    right = snap(max(mos.right for mos in d.values()) + 0.6)
    ptap(half, 0, 0, right, TIE)
    ptap(half, 0, tie_y, right, tie_y + TIE)

    # tie the well
    rail_y = snap(row_a_top + 0.6)
    ntap(half, 0, middle_tie, right - WELL, middle_tie + TIE)
    ntap(half, 0, rail_y, right - WELL, rail_y + TIE)
    well_top = snap(rail_y + TIE + WELL)
    draw.rect(half, "NWell", -WELL, well_bottom, right, well_top)

    # join each inner tie to its rail on the centre line
    draw.rect(half, "Metal1", 0, 0, 0.4, tie_y + TIE)
    draw.rect(half, "Metal1", 0, middle_tie, 0.4, rail_y + TIE)

    # cover each PMOS group with one implant
    for group in ([mos for mos in pmos if mos.y == row4], [mos for mos in pmos if mos.y >= row_b]):
        draw.rect(half, "pSD", min(m.x for m in group) - 0.18, min(m.y for m in group) - 0.4,
                  max(m.right for m in group) + 0.18, max(m.top for m in group) + 0.4)

    # mark thick oxide outside the HBTs
    dbu = layout.dbu
    oxide = pya.Region(pya.DBox(-WELL, -WELL, right + WELL, well_top).to_itype(dbu))
    oxide -= pya.Region(pya.DBox(first_ring - 0.3, ring_bottom - 0.3, row_right + 0.3, centre + RING_Y[1] + 0.3).to_itype(dbu))
    half.shapes(layout.layer(44, 0)).insert(oxide.merged())

    # wire the sinks to vss and nbias
    for name in ["XMzs1", "XMnb", "XMzs2"]:
        extend(half, d[name], 0, TIE / 2)
        gate_bar(half, d[name], "top")
    extend(half, d["XMnb"], 1, row2 - BAR_NEAR)
    for name in ["XMe", "XMpcn"]:
        gate_bar(half, d[name], "bottom")
    band = (snap(d["XMzs1"].gates[0][0] + 0.2), snap(row1_top + BAR_NEAR + 0.02),
            snap(d["XMzs2"].gates[-1][1] - 0.2), snap(row2 - BAR_NEAR - 0.02))
    metal(half, "Metal1", *band)
    zsink_y = snap(row1 + d["XMzs1"].finger / 2)
    for name in ["XMzs1", "XMzs2"]:
        via(half, "Via1", d[name].strips[1], zsink_y)
    hline(half, "Metal2", d["XMzs1"].strips[1], d["XMzs2"].strips[1], zsink_y)

    # wire the bias sinks
    for name, index in [("XMe", 0), ("XMe", 2), ("XMpcn", 0)]:
        extend(half, d[name], index, tie_y + TIE / 2)
    emit1_y = snap(row2_top - 0.7)
    via(half, "Via1", d["XMe"].strips[1], emit1_y)
    casp_y = snap(row2 + d["XMpcn"].finger / 2)
    via(half, "Via1", d["XMpcn"].strips[1], casp_y)

    # wire the casn diode
    extend(half, d["XMnc"], 0, band[3] - 0.1)
    tie_gate(half, d["XMnc"], gate_bar(half, d["XMnc"], "top"), 1)

    # wire the NMOS bias switches
    pd_bar = gate_bar(half, d["XMoff4"], "top", poly_to=d["XMoff5"].gates[0][1])
    gate_bar(half, d["XMoff5"], "top")
    metal(half, "Metal1", pd_bar[0], pd_bar[1], d["XMoff5"].gates[0][1] - 0.095, pd_bar[3])
    extend(half, d["XMoff4"], 1, band[3] - 0.1)
    extend(half, d["XMoff4"], 0, tie_y + TIE / 2)
    extend(half, d["XMoff5"], 1, tie_y + TIE / 2)
    casn_y = snap(row2 + XMOFF[0] / 2)
    via(half, "Via1", d["XMnc"].strips[1], casn_y)
    via(half, "Via1", d["XMoff5"].strips[0], casn_y)
    casn_x = snap(d["XMoff3"].right + 0.6)
    hline(half, "Metal2", d["XMnc"].strips[1], casn_x, casn_y)
    pd_low = (snap((pd_bar[0] + d["XMoff5"].gates[0][1]) / 2), snap((pd_bar[1] + pd_bar[3]) / 2))

    # name the HBT terminals
    q5, q1, q2, q3, q4 = (q[name] for name in ["XQ5", "XQ1", "XQ2", "XQ3", "XQ4"])
    base_y, collector_y, emitter_y = q1["b"][1], q1["c"][1], centre

    # join Q5's collector to XMf
    metal(half, "Metal1", d["XMf"].strips[1] - STRIP / 2, collector_y - 0.12, q5["c"][0] - 0.9, collector_y + 0.12)
    tie_gate(half, d["XMf"], gate_bar(half, d["XMf"], "top"), 0)
    extend(half, d["XMf"], 0, row4 + 0.1)

    # join Q1's collector to Q5 and XMty1
    metal(half, "Metal1", q1["c"][0] - 0.1, collector_y, q1["c"][0] + 0.1, collector_y + 0.7)
    col1_y = snap(collector_y + 0.59)
    via(half, "Via1", q1["c"][0], col1_y)
    col1_x = snap(q5["e"][0] + 0.35)
    hline(half, "Metal2", col1_x, q1["c"][0], col1_y)
    ty_via = snap(well_bottom - 0.25)
    vline(half, "Metal2", col1_x, emitter_y + 0.5, ty_via)

    # join emit1 to XMe and XMty2
    metal(half, "Metal2", q1["e"][0], emitter_y - 0.2, q2["e"][0], emitter_y + 0.2)
    emit1_x = snap((q1["e"][0] + q2["e"][0]) / 2)
    via(half, "Via2", emit1_x, emitter_y)
    vline(half, "Metal3", emit1_x, emit1_y, emitter_y)
    via(half, "Via2", emit1_x, emit1_y)
    hline(half, "Metal2", d["XMe"].strips[1], emit1_x, emit1_y)

    # join Q2 to Q3's emitter
    mid_x = snap(q2["b"][0] + 1.35)
    metal(half, "Metal1", q2["b"][0] + 0.9, base_y - 0.12, mid_x + 0.1, base_y + 0.12)
    metal(half, "Metal1", q2["c"][0] + 0.9, collector_y - 0.12, mid_x + 0.1, collector_y + 0.12)
    metal(half, "Metal1", mid_x - 0.1, base_y - 0.12, mid_x + 0.1, collector_y + 0.12)
    via(half, "Via1", mid_x, emitter_y)
    hline(half, "Metal2", mid_x, q3["e"][0] - 0.9, emitter_y)
    mid_up = snap((q2["e"][0] + q3["e"][0]) / 2)
    via(half, "Via2", mid_up, emitter_y)

    # join the top node
    metal(half, "Metal1", q3["b"][0] + 0.9, base_y - 0.12, jumper + 0.1, base_y + 0.12)
    metal(half, "Metal1", q3["c"][0] + 0.9, collector_y - 0.12, jumper + 0.1, collector_y + 0.12)
    top_low = snap(base_y - 1.09)
    metal(half, "Metal1", jumper - 0.1, top_low - PAD, jumper + 0.1, row4 + 0.1)
    metal(half, "Metal1", jumper, base_y - 0.12, q4["b"][0] - 0.9, base_y + 0.12)
    link_y = snap(row4 - BAR_NEAR - BAR_POLY - 0.3)
    extend(half, d["XMs"], 1, link_y - 0.1)
    metal(half, "Metal1", d["XMs"].strips[1] - STRIP / 2, link_y - 0.1, jumper, link_y + 0.1)
    q5_base_x = snap(q5["b"][0] - 0.55)
    metal(half, "Metal1", q5_base_x - 0.1, top_low - PAD, q5_base_x + 0.1, base_y)
    via(half, "Via1", q5_base_x, top_low)
    via(half, "Via1", jumper, top_low)
    hline(half, "Metal2", q5_base_x, jumper, top_low)
    metal(half, "Metal1", q4["b"][0] + 0.9, base_y - 0.12, d["XMtb"].strips[0] + STRIP / 2, base_y + 0.12)
    extend(half, d["XMtb"], 0, base_y)

    # run y to XMty and XMzc
    y_low = snap(base_y - 0.34)
    metal(half, "Metal1", q1["b"][0] - PAD, y_low - PAD, q1["b"][0] + PAD, base_y)
    via(half, "Via1", q1["b"][0], y_low)
    y_left = snap(d["XMty2"].strips[0] - 0.4)
    y_right = snap(row_right + 0.1)
    hline(half, "Metal2", y_left, y_right, y_low)
    via(half, "Via2", y_left, y_low)
    ty_track = snap(row4 + XMTY[0] / 2)
    vline(half, "Metal3", y_left, y_low, ty_track)
    via(half, "Via2", y_left, ty_track)
    for name, index in [("XMty1", 1), ("XMty2", 0), ("XMty3", 1)]:
        via(half, "Via1", d[name].strips[index], ty_track)
        extend(half, d[name], index, row4 - 0.25)
    hline(half, "Metal2", d["XMty1"].strips[1], d["XMty3"].strips[1], ty_track, width=2 * PAD)
    via(half, "Via2", y_right, y_low)
    zc_bar = gate_bar(half, d["XMzc"], "bottom")
    zc_gate = (snap((zc_bar[0] + zc_bar[2]) / 2), snap((zc_bar[1] + zc_bar[3]) / 2))
    y_across = snap(zc_gate[1] - 0.6)
    vline(half, "Metal3", y_right, y_low, y_across)
    hline(half, "Metal3", y_right, zc_gate[0], y_across)
    vline(half, "Metal3", zc_gate[0], y_across, zc_gate[1])
    stack(half, zc_gate[0], zc_gate[1], ["Via1", "Via2"])

    # join the XMty drains
    for name, index in [("XMty1", 0), ("XMty2", 1), ("XMty3", 0)]:
        extend(half, d[name], index, ty_via - PAD)
    via(half, "Via1", d["XMty1"].strips[0], ty_via)
    hline(half, "Metal2", col1_x, d["XMty1"].strips[0], ty_via)
    emit1_turn = snap(ty_via - 1.3)
    mid_turn = snap(ty_via - 0.7)
    vline(half, "Metal3", emit1_x, emitter_y, emit1_turn)
    hline(half, "Metal3", d["XMty2"].strips[1], emit1_x, emit1_turn)
    vline(half, "Metal3", d["XMty2"].strips[1], emit1_turn, ty_via)
    stack(half, d["XMty2"].strips[1], ty_via, ["Via1", "Via2"])
    vline(half, "Metal3", mid_up, emitter_y, mid_turn)
    hline(half, "Metal3", d["XMty3"].strips[0], mid_up, mid_turn)
    vline(half, "Metal3", d["XMty3"].strips[0], mid_turn, ty_via)
    stack(half, d["XMty3"].strips[0], ty_via, ["Via1", "Via2"])

    # join Q4's emitter to XMtb and XMtc

    # start the wide join 0.22 um clear of the pd bar below it (M1.e)
    metal(half, "Metal1", d["XMtb"].strips[1] - STRIP / 2, d["XMtb"].y + 0.04, d["XMtc"].strips[0] + STRIP / 2, d["XMtb"].top)
    x_join = snap((d["XMtb"].strips[1] + d["XMtc"].strips[0]) / 2)
    via(half, "Via1", x_join, snap((d["XMtb"].y + d["XMtb"].top) / 2))
    vline(half, "Metal2", x_join, d["XMtb"].y + 0.25, emitter_y)
    hline(half, "Metal2", q4["e"][0] + 0.5, x_join, emitter_y)

    # join Q4's collector to XMxc and XMtc
    metal(half, "Metal1", q4["c"][0] + 0.9, collector_y - 0.12, d["XMxc"].strips[0], collector_y + 0.12)
    colq_y = snap(emitter_y - 0.45)
    extend(half, d["XMxc"], 0, colq_y - 0.1)
    metal(half, "Metal1", d["XMxc"].strips[0] - STRIP / 2, colq_y - 0.1, d["XMtc"].strips[1] + STRIP / 2, colq_y + 0.1)
    extend(half, d["XMtc"], 1, colq_y)

    # join the x tie gates
    tb_bar = gate_bar(half, d["XMtb"], "bottom", poly_to=d["XMtc"].gates[0][1])
    gate_bar(half, d["XMtc"], "bottom")
    pd_mid = (snap(d["XMtc"].right + 0.5), snap((tb_bar[1] + tb_bar[3]) / 2))
    metal(half, "Metal1", tb_bar[0], tb_bar[1], pd_mid[0], tb_bar[3])
    via(half, "Via1", *pd_mid)

    # tie XMxc's gate to vdd
    xc_bar = gate_bar(half, d["XMxc"], "top")
    metal(half, "Metal1", d["dummy_a"].strips[0] - STRIP / 2, xc_bar[1], xc_bar[2], xc_bar[3])
    extend(half, d["dummy_a"], 0, xc_bar[1])

    # join the colx node
    colx_bar = gate_bar(half, d["XMout_a"], "bottom", poly_to=d["XMout_b"].gates[0][1])
    metal(half, "Metal1", colx_bar[0], colx_bar[1], d["XMout_b"].gates[0][1] - 0.07, colx_bar[3])
    for name in ["XMin", "XMout_b"]:
        gate_bar(half, d[name], "bottom")
    extend(half, d["XMin"], 1, colx_bar[1] + 0.05)
    extend(half, d["XMxc"], 1, colx_bar[3] - 0.05)

    # tie the dummies to vdd
    for name, outer in [("dummy_a", 0), ("dummy_b", 1)]:
        tie_gate(half, d[name], gate_bar(half, d[name], "bottom"), outer)
        for index in range(2):
            extend(half, d[name], index, middle_tie + 0.5)

    # run the mirror tracks
    for name, index, net in [("XMout_a", 0, "zsrc"), ("XMout_b", 1, "zsrc"), ("XMout_a", 1, "srcout"), ("XMout_b", 0, "srcout"),
                             ("XMin", 0, "srcin"), ("XMin", 2, "srcin"), ("XMoc", 1, "zsrc"),
                             ("XMsin", 1, "srcin"), ("XMsout", 0, "srcout")]:
        extend(half, d[name], index, track[net] + PAD)
        via(half, "Via1", d[name].strips[index], track[net])
    hline(half, "Metal2", d["XMout_a"].strips[0], d["XMoc"].strips[1], track["zsrc"])
    hline(half, "Metal2", d["XMout_a"].strips[1], d["XMsout"].strips[0], track["srcout"])
    hline(half, "Metal2", d["XMin"].strips[0], d["XMsin"].strips[1], track["srcin"])

    # join the z drains
    extend(half, d["XMzc"], 0, row4 + 0.05)

    # wire the output cascode bias
    oc_bar = gate_bar(half, d["XMoc"], "bottom", poly_to=d["XMpc2"].gates[0][1])
    metal(half, "Metal1", oc_bar[0], oc_bar[1], d["XMpc2"].gates[0][1] - 0.07, oc_bar[3])
    gate_bar(half, d["XMpc2"], "bottom")
    extend(half, d["XMpc2"], 0, oc_bar[1] + 0.05)
    extend(half, d["XMpc2"], 0, track["casp"] + PAD)
    via(half, "Via1", d["XMpc2"].strips[0], track["casp"])
    link = snap(d["XMpc1"].top + 0.3)
    extend(half, d["XMpc2"], 1, link + 0.1)
    tie_gate(half, d["XMpc1"], gate_bar(half, d["XMpc1"], "bottom"), 0)
    extend(half, d["XMpc1"], 0, link + 0.1)
    metal(half, "Metal1", d["XMpc2"].strips[1] - STRIP / 2, link - 0.1, d["XMpc1"].strips[0] + STRIP / 2, link + 0.1)
    extend(half, d["XMpc1"], 1, middle_tie + 0.5)

    # wire the mirror switches
    sin_bar = gate_bar(half, d["XMsin"], "bottom", poly_to=d["XMsout"].gates[0][1])
    gate_bar(half, d["XMsout"], "bottom")
    metal(half, "Metal1", sin_bar[0], sin_bar[1], d["XMsout"].gates[0][1] - 0.095, sin_bar[3])
    extend(half, d["XMsin"], 0, middle_tie + 0.5)
    extend(half, d["XMsout"], 1, middle_tie + 0.5)
    pd_high = (snap((d["XMsin"].strips[1] + d["XMsout"].strips[0]) / 2), snap((sin_bar[1] + sin_bar[3]) / 2))
    riser(half, pd_high, track["pd"])

    # wire the PMOS bias switches
    off_bar = gate_bar(half, d["XMoff1"], "bottom", poly_to=d["XMoff3"].gates[0][1])
    for name in ["XMoff2", "XMoff3"]:
        gate_bar(half, d[name], "bottom")
    metal(half, "Metal1", off_bar[0], off_bar[1], d["XMoff3"].gates[0][1] - 0.095, off_bar[3])
    for name, net in [("XMoff1", "ib"), ("XMoff2", "tr"), ("XMoff3", "casp")]:
        extend(half, d[name], 0, middle_tie + 0.5)
        extend(half, d[name], 1, track[net] + PAD)
        via(half, "Via1", d[name].strips[1], track[net])
    hline(half, "Metal2", d["XMpc2"].strips[0], d["XMoff3"].strips[1], track["casp"])
    pdb_high = (snap((d["XMoff2"].strips[0] + d["XMoff2"].strips[1]) / 2), snap((off_bar[1] + off_bar[3]) / 2))
    riser(half, pdb_high, track["pdb"])

    # take casp down to XMpcn
    vline(half, "Metal3", d["XMpcn"].strips[1], casp_y, track["casp"])
    via(half, "Via2", d["XMpcn"].strips[1], casp_y)
    via(half, "Via2", d["XMpcn"].strips[1], track["casp"])
    hline(half, "Metal2", d["XMpcn"].strips[1] - 0.25, d["XMpcn"].strips[1], casp_y)

    # take zsink up to XMzc
    zc_source = (d["XMzc"].strips[1], snap((d["XMzc"].y + d["XMzc"].top) / 2))
    stack(half, *zc_source, ["Via1", "Via2"])
    vline(half, "Metal3", zc_source[0], zsink_y, zc_source[1])
    via(half, "Via2", zc_source[0], zsink_y)

    # take pd down to the NMOS switches
    pd_x = snap(casn_x - 1.0)
    vline(half, "Metal3", pd_x, pd_low[1], track["pd"])
    via(half, "Via2", pd_x, track["pd"])
    via(half, "Via2", pd_x, pd_mid[1])
    hline(half, "Metal2", pd_mid[0], pd_x, pd_mid[1])
    stack(half, pd_low[0], pd_low[1], ["Via1"])
    via(half, "Via2", pd_x, pd_low[1])
    hline(half, "Metal2", pd_low[0], pd_x, pd_low[1])

    # wire the stack sources
    s_bar = gate_bar(half, d["XMs"], "bottom")
    to_bar = gate_bar(half, d["XMto"], "bottom")
    extend(half, d["XMs"], 0, middle_tie + 0.5)
    extend(half, d["XMto"], 1, middle_tie + 0.5)
    for bar, net in [(s_bar, "ib"), (to_bar, "tr")]:
        spot = (snap((bar[0] + bar[2]) / 2), snap((bar[1] + bar[3]) / 2))
        riser(half, spot, track[net])

    # wire the tr diode
    td_bar = gate_bar(half, d["XMtd"], "bottom")
    tie_gate(half, d["XMtd"], td_bar, 1)
    extend(half, d["XMtd"], 0, middle_tie + 0.5)
    td_spot = (snap((td_bar[0] + td_bar[2]) / 2), snap((td_bar[1] + td_bar[3]) / 2))
    riser(half, td_spot, track["tr"])

    # join the XMty gates
    ty_bar = gate_bar(half, d["XMty1"], "top", poly_to=d["XMty3"].gates[0][1])
    for name in ["XMty2", "XMty3"]:
        gate_bar(half, d[name], "top")
    metal(half, "Metal1", ty_bar[0], ty_bar[1], d["XMty3"].gates[0][1] - 0.095, ty_bar[3])

    # lift the bar's via off the y wire below it
    ty_spot = (snap((d["XMty2"].strips[0] + d["XMty2"].strips[1]) / 2), snap(ty_bar[3] + 0.1))
    metal(half, "Metal1", ty_spot[0] - PAD, ty_bar[1], ty_spot[0] + PAD, ty_spot[1] + PAD)
    riser(half, ty_spot, track["pdb"])

    # run the tracks across the half
    # pd and pdb reach the inner edge, where the other half's tracks meet them.
    inner = {"pd": 0.0, "pdb": 0.0, "ib": 0.5, "tr": 0.5}
    for net in ["pdb", "pd", "ib", "tr"]:
        metal(half, "Metal2", inner[net], track[net] - WIRE / 2, d["XMoff3"].right, track[net] + WIRE / 2)

    # wire the bias mirror
    for name, side in [("XMib_a", "top"), ("XMnp_a", "top"), ("XMnp_b", "bottom"), ("XMib_b", "bottom")]:
        gate_bar(half, d[name], side)
        extend(half, d[name], 0, middle_tie + 0.5 if side == "top" else rail_y + 0.5)
    ib_bar = (snap(d["XMib_a"].gates[0][0] + 0.2), snap(d["XMib_a"].top + BAR_NEAR + 0.02),
              snap(d["XMib_b"].strips[1] + STRIP / 2), snap(row_a - BAR_NEAR - 0.02))
    metal(half, "Metal1", *ib_bar)
    extend(half, d["XMib_a"], 1, ib_bar[1] + 0.05)
    extend(half, d["XMib_b"], 1, ib_bar[3] - 0.05)
    ib_x = snap(d["XMib_a"].strips[0] + 10.0)
    stack(half, ib_x, snap((ib_bar[1] + ib_bar[3]) / 2), ["Via1", "Via2"])
    vline(half, "Metal3", ib_x, track["ib"], snap((ib_bar[1] + ib_bar[3]) / 2))
    via(half, "Via2", ib_x, track["ib"])

    # take casn down to XMnc and XMoff5
    casn_b = snap(row_b + d["XMnp_a"].finger / 2)
    casn_a = snap(row_a + d["XMnp_b"].finger / 2)
    via(half, "Via1", d["XMnp_a"].strips[1], casn_b)
    via(half, "Via1", d["XMnp_b"].strips[1], casn_a)
    casn_turn = snap(d["XMnp_a"].strips[1] - 0.6)
    hline(half, "Metal2", casn_turn, casn_x, casn_b)
    hline(half, "Metal2", d["XMnp_b"].strips[1], casn_turn, casn_a)
    vline(half, "Metal3", casn_turn, casn_b, casn_a)
    via(half, "Via2", casn_turn, casn_b)
    via(half, "Via2", casn_turn, casn_a)
    vline(half, "Metal3", casn_x, casn_y, casn_b)
    via(half, "Via2", casn_x, casn_y)
    via(half, "Via2", casn_x, casn_b)

    ports = {
        "y": ("Metal2", y_left, y_low), "x": ("Metal2", x_join, emitter_y), "z": ("Metal1", d["XMzc"].strips[0], row4 - 0.4),
        "tr": ("Metal2", 1.0, track["tr"]), "ib": ("Metal2", 1.0, track["ib"]),
        "pd": ("Metal2", 0.3, track["pd"]), "pdb": ("Metal2", 0.3, track["pdb"]),
        "vdd": ("Metal1", 0.3, rail_y + TIE / 2), "vss": ("Metal1", 0.3, TIE / 2),
    }
    return d, ports


def main():
    layout = draw.new_layout()
    top = layout.create_cell("cccii_pair")
    half = layout.create_cell("cccii_half")
    npn = read_hbt(layout)
    devices, ports = draw_half(layout, half, npn)
    print(f"cccii_pair: half drawn, {len(devices)} MOS and 5 HBT")

    # place the halves back to back, P mirrored on the left
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.R0, 0, 0)))

    # label the ports in the top cell
    for net, (layer, x, y) in ports.items():
        if net in ("pd", "pdb", "vdd", "vss"):
            draw.pin(top, layer, net, x, y)
        else:
            draw.pin(top, layer, net + "p", -x, y)
            draw.pin(top, layer, net + "n", x, y)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    draw.write(layout, OUT)
    box = top.dbbox()
    print(f"cccii_pair: wrote {OUT}, {box.width():.2f} x {box.height():.2f} um")


main()
