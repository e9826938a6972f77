# Folded-cascode amplifier opamp
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

OUT = "build/gds/opamp.gds"
snap = draw.snap

# The n half is the p half turned about the axis x = 0, with these nets exchanged.
PARTNERS = {"foldp": "foldn", "inp": "inn", "fbp": "fbn", "outp": "outn", "sinkp": "sinkn",
            "cmsd_p": "cmsd_n", "senp": "senn"}
PARTNERS.update({n: p for p, n in list(PARTNERS.items())})

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CASC_U = 30.0          # output cascodes, centre to axis
SINK_U = 28.5          # sinks, inner edge to axis
VDD_X = 1.6            # vdd line down the middle
RING = 69.6            # substrate ring, inner edge
BIAS_VCN_X = -46.0     # bias block lines down to the band tracks
BIAS_VBS_X = -47.0
LINES = {"tails": 25.4, "fbp": 26.2, "vsp": 27.0, "fbn": 27.8}   # level corner lines beside the pairs
JUMPER_U = {"fbp": 8.0, "inp": 24.0}   # pair tracks to common-mode amplifier tracks
WELL_TIE_U = 32.0      # vdd straps
SUBSTRATE_TIE_U = 45.0 # vss straps
STRAP = 2.0            # strap width
TRACK = 0.3            # Metal2 track width
PAD = 0.145            # half a via pad


def partner(net):
    return PARTNERS.get(net, net)


def box(layer, x1, y1, x2, y2):
    draw.rect(TOP, layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def cuts(layer, x1, y1, x2, y2):
    return draw.cuts(TOP, layer, snap(x1), snap(y1), snap(x2), snap(y2))


def via(level, x1, y1, x2, y2):
    """Cuts from Metal(level) up to the next metal in a box, both metals 0.05 um around it."""
    box(METALS[level - 1], x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    box(METALS[level], x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    cuts(f"Via{level}", x1, y1, x2, y2)


def stack(x, y, low, high):
    """One cut on each level from Metal(low) to Metal(high), on pads of 0.39 um that meet the area rules."""
    for level in range(low, high):
        via(level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        box(METALS[level - 1], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def track_span(y):
    return y - TRACK / 2, y + TRACK / 2


def hwire(layer, x1, x2, y, width=TRACK):
    box(layer, min(x1, x2) - PAD, y - width / 2, max(x1, x2) + PAD, y + width / 2)


def vwire(layer, x, y1, y2, width=TRACK):
    box(layer, x - width / 2, min(y1, y2) - PAD, x + width / 2, max(y1, y2) + PAD)


def riser(x, y1, y2, taps, width=0.3):
    """A Metal3 wire from y1 to y2 at x, with Via2 onto each Metal2 span (low, high) that it crosses."""
    box("Metal3", x - width / 2, min(y1, y2) - PAD, x + width / 2, max(y1, y2) + PAD)
    for low, high in taps:
        via(2, x - width / 2 + 0.05, low + 0.05, x + width / 2 - 0.05, high - 0.05)


def stub(x, y_from, y_to, width=0.29):
    """A Metal1 lead from a gate bar to a Metal2 track at y_to, with its via."""
    box("Metal1", x - width / 2, y_from, x + width / 2, y_to)
    via(1, x - 0.095, y_to - 0.095, x + 0.095, y_to + 0.095)


def bar_via(x, bar):
    """Via1 into a gate bar at x; the bar's length gives the Metal1 end cap."""
    y = (bar[1] + bar[3]) / 2
    cuts("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def tap(kind, x1, y1, x2, y2):
    """A substrate tie (p) or well tie (n) strip with Metal1 over it."""
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    if kind == "p":
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    cuts("Cont", x1 + 0.2, y1 + 0.07, x2 - 0.2, y2 - 0.07)


class Row:
    """One PCell transistor with a net on each source/drain strip and each gate; active's lower left at (x, y)."""

    variants = {}

    def __init__(self, kind, finger, length, strips, gates, x, y):
        fingers = len(gates)
        if len(strips) != fingers + 1:
            raise ValueError(f"{fingers} gates need {fingers + 1} strips, not {len(strips)}")
        self.kind, self.finger, self.length = kind, finger, length
        self.strips, self.gates = list(strips), list(gates)
        self.pitch = snap(length + 0.38)
        self.x, self.y = snap(x), snap(y)
        self.width = snap(0.68 + fingers * length + (fingers - 1) * 0.38)
        self.right = snap(self.x + self.width)
        self.top = snap(self.y + finger)
        self.strip_x = [snap(self.x + 0.15 + i * self.pitch) for i in range(fingers + 1)]
        self.gate_x = [(snap(self.x + 0.34 + j * self.pitch), snap(self.x + 0.34 + j * self.pitch + length))
                       for j in range(fingers)]

        key = (kind, finger, length, fingers)
        if key not in Row.variants:
            parameters = {"w": f"{round(finger * fingers, 3):g}u", "l": f"{length:g}u", "ng": str(fingers)}
            variant = draw.pcell(LAYOUT, "pmosHV" if kind == "p" else "nmosHV", parameters)
            self.check(variant)
            Row.variants[key] = variant
        dbu = LAYOUT.dbu
        TOP.insert(pya.CellInstArray(Row.variants[key].cell_index(),
                                     pya.Trans(round(self.x / dbu), round(self.y / dbu))))

    def check(self, variant):
        """Compare the strips and gates that the PCell drew with the ones computed here."""
        dbu = LAYOUT.dbu
        metal = pya.Region(variant.begin_shapes_rec(LAYOUT.layer(8, 0))).merged()
        poly = pya.Region(variant.begin_shapes_rec(LAYOUT.layer(5, 0))).merged()
        strips = sorted(snap(self.x + p.bbox().center().x * dbu) for p in metal.each())
        gates = sorted((snap(self.x + p.bbox().left * dbu), snap(self.x + p.bbox().right * dbu)) for p in poly.each())
        if strips != self.strip_x or gates != self.gate_x:
            raise RuntimeError(f"PCell {self.kind} {self.finger}/{self.length} x {len(self.gates)} "
                               f"drew strips or gates off the expected grid")

    def xs(self, net):
        return [x for x, strip in zip(self.strip_x, self.strips) if strip == net]

    def vias(self, net, y1, y2):
        """Via1 on every strip of a net between y1 and y2, on Metal1 pads."""
        found = self.xs(net)
        for x in found:
            box("Metal1", x - PAD, y1, x + PAD, y2)
            cuts("Via1", x - 0.095, y1 + 0.05, x + 0.095, y2 - 0.05)
        return found

    def extend(self, net, y, width=0.16):
        """Carry every strip of a net on in Metal1 from the active's edge to y."""
        for x in self.xs(net):
            edge = self.top if y > self.top else self.y
            box("Metal1", x - width / 2, edge, x + width / 2, y)

    def groups(self, nets):
        """Runs of neighbouring gates on one net, for the nets given: (net, first, last)."""
        found = []
        for index, net in enumerate(self.gates):
            if net not in nets:
                continue
            if found and found[-1][0] == net and found[-1][2] == index - 1:
                found[-1] = (net, found[-1][1], index)
            else:
                found.append((net, index, index))
        return found

    def bar(self, first, last, side):
        """Join gates first to last with poly beyond the active on one side; returns the Metal1 box."""
        left, right = self.gate_x[first][0], self.gate_x[last][1]
        if side == "top":
            low, high = self.top + 0.16, self.top + 0.46
        else:
            low, high = self.y - 0.46, self.y - 0.16
        box("GatPoly", left, low, right, high)
        metal = (left, snap(low + 0.02), right, snap(high - 0.02))
        box("Metal1", *metal)
        cuts("Cont", left + 0.07, low + 0.07, right - 0.07, high - 0.07)
        return metal

    def tie(self, bar, index):
        """Join a gate bar in Metal1 to one strip, making a diode."""
        x = self.strip_x[index]
        below = bar[1] < self.y
        box("Metal1", x - 0.08, bar[1] if below else self.top, x + 0.08, self.y if below else bar[3])
        box("Metal1", x - 0.08, bar[1], bar[0] if x < bar[0] else bar[2], bar[3])

    def tie_dummy(self, index, side, reach):
        """Contact a dummy gate and join it in Metal1 to the strips on both sides, up to y = reach."""
        left, right = self.gate_x[index]
        if side == "top":
            low, high = self.top + 0.16, self.top + 0.46
        else:
            low, high = self.y - 0.46, self.y - 0.16
        box("GatPoly", left, low, right, high)
        cuts("Cont", left + 0.07, low + 0.07, right - 0.07, high - 0.07)
        near = low + 0.02 if side == "top" else high - 0.02
        box("Metal1", self.strip_x[index] - 0.08, near, self.strip_x[index + 1] + 0.08, reach)


def halves(kind, finger, length, strips, gates, gap, y):
    """The p half left of the axis and the n half right of it; nets listed from the axis outwards for the p half."""
    width = 0.68 + len(gates) * length + (len(gates) - 1) * 0.38
    p_half = Row(kind, finger, length, strips[::-1], gates[::-1], -gap / 2 - width, y)
    n_half = Row(kind, finger, length, [partner(net) for net in strips], [partner(net) for net in gates], gap / 2, y)
    return p_half, n_half


def strap(rows, net, y1, y2):
    """A Metal2 bus across every strip of a net in the rows, on Via1 pads."""
    found = []
    for row in rows:
        found += row.vias(net, y1, y2)
    if not found:
        raise ValueError(f"no strip of {net} to strap")
    box("Metal2", min(found) - PAD, y1, max(found) + PAD, y2)


def dummy(kind, finger, length, fingers, x, y, side, reach, net="vss"):
    """A row of dummy fingers with every terminal on one net, joined in Metal1 on one side up to y = reach."""
    row = Row(kind, finger, length, [net] * (fingers + 1), [net] * fingers, x, y)
    if side == "top":
        low, high = row.top + 0.16, row.top + 0.46
        edge = row.top
    else:
        low, high = row.y - 0.46, row.y - 0.16
        edge = row.y
    box("GatPoly", row.gate_x[0][0], low, row.gate_x[-1][1], high)
    cuts("Cont", row.gate_x[0][0] + 0.07, low + 0.07, row.gate_x[-1][1] - 0.07, high - 0.07)
    box("Metal1", row.strip_x[0] - 0.08, edge, row.strip_x[-1] + 0.08, reach)
    return row


def gate_tracks(rows, side, tracks, reach=None):
    """Bar each run of gates on a tracked net, lead it to its Metal2 track, and draw each track
    from its first lead to its last, or on to the x positions listed for it in reach."""
    leads = {net: list((reach or {}).get(net, [])) for net in tracks}
    for row in rows:
        for net, first, last in row.groups(tracks):
            bar = row.bar(first, last, side)
            x = (bar[0] + bar[2]) / 2
            stub(x, bar[1] if side == "top" else bar[3], tracks[net])
            leads[net].append(x)
    for net, xs in leads.items():
        hwire("Metal2", min(xs), max(xs), tracks[net])


def fold_pattern(fingers, inner_drain, drains):
    """Strips from the axis outwards for one half of a fold row, drains taken in turn from a list."""
    strips = []
    queue = list(drains)
    for index in range(fingers + 1):
        drain = (index % 2 == 0) == inner_drain
        strips.append(queue.pop(0) if drain else "vdd")
    return strips


def fold_block(y_top):
    """Three rows of fold sources, 77 unit fingers a half, with the reference units in the middle row."""
    finger, length = 4.0, 1.0
    rail = (y_top - 1.0, y_top)
    row_a_y = rail[0] - 0.6 - finger
    row_b_y = row_a_y - 1.2 - finger
    rail_mid = (row_b_y - 0.6 - 1.0, row_b_y - 0.6)
    row_c_y = rail_mid[0] - 0.6 - finger

    # alternate foldp and foldn in pairs
    order = ["foldp", "foldn", "foldn", "foldp"] * 20
    row_a = fold_pattern(26, False, order[0:13]) + ["vdd"]
    row_b = fold_pattern(25, True, order[2:15]) + ["vdd"]
    row_c = fold_pattern(26, False, order[1:14]) + ["vdd"]
    gates_a = ["ibias"] * 26 + ["vdd"]
    gates_b = ["ibias"] * 25 + ["vdd"]
    rows = {}
    rows["a"] = halves("p", finger, length, row_a, gates_a, 0.6, row_a_y)
    centre_b = ["ref_mid", "vdd", "nb_mid", "vdd", "nb_mid", "vdd", "sb_mid"]
    centre_width = 0.68 + 6 * length + 5 * 0.38
    rows["b"] = halves("p", finger, length, row_b, gates_b, centre_width + 1.2, row_b_y)
    rows["b_centre"] = (Row("p", finger, length, centre_b, ["ibias"] * 6, -centre_width / 2, row_b_y),)
    cn_width = 0.68 + length
    rows["c"] = halves("p", finger, length, row_c, gates_a, cn_width + 1.2, row_c_y)
    rows["c_centre"] = (Row("p", finger, length, ["vdd", "vcn"], ["ibias"], -cn_width / 2, row_c_y),)
    report_centroid(rows)
    every = [row for group in rows.values() for row in group]
    left = min(row.x for row in every)
    right = max(row.right for row in every)

    # tie the well, run sources in
    tap("n", left - 0.3, rail[0], right + 0.3, rail[1])
    tap("n", left - 0.3, rail_mid[0], right + 0.3, rail_mid[1])
    for key, edge, side in [("a", rail[0] + 0.5, "top"), ("b", rail_mid[1] - 0.5, "bottom"),
                            ("b_centre", rail_mid[1] - 0.5, "bottom"), ("c", rail_mid[0] + 0.5, "top"),
                            ("c_centre", rail_mid[0] + 0.5, "top")]:
        for row in rows[key]:
            row.extend("vdd", edge)
            for index, net in enumerate(row.gates):
                if net == "vdd":
                    row.tie_dummy(index, side, edge)

    # bar the ibias gates
    for key, side in [("a", "bottom"), ("b", "top"), ("b_centre", "top"), ("c", "bottom"), ("c_centre", "bottom")]:
        for row in rows[key]:
            for net, first, last in row.groups(["ibias"]):
                row.bar(first, last, side)
    band = (left - 1.3, rows["b"][0].top + 0.18, right + 1.3, rows["a"][0].y - 0.18)
    box("Metal1", *band)
    c_bar = (left - 1.3, row_c_y - 0.44, right + 1.3, row_c_y - 0.18)
    box("Metal1", *c_bar)

    # join band and row C bar
    for x in (left - 1.0, right + 1.0):
        via(1, x - 0.095, (band[1] + band[3]) / 2 - 0.095, x + 0.095, (band[1] + band[3]) / 2 + 0.095)
        via(1, x - 0.095, (c_bar[1] + c_bar[3]) / 2 - 0.095, x + 0.095, (c_bar[1] + c_bar[3]) / 2 + 0.095)
        vwire("Metal2", x, (band[1] + band[3]) / 2, (c_bar[1] + c_bar[3]) / 2)

    # strap the drains
    for key in ("a", "b", "c"):
        y = rows[key][0].y
        for net, span in [("foldp", (y + 0.3, y + 1.4)), ("foldn", (y + 2.6, y + 3.7))]:
            strap(rows[key], net, *span)
            rows[key, net] = span

    # implant the row groups
    box("pSD", left - 0.18, rows["b"][0].y - 0.4, right + 0.18, rows["a"][0].top + 0.4)
    box("pSD", left - 0.18, row_c_y - 0.4, right + 0.18, row_c_y + finger + 0.4)
    rows["bounds"] = (left, right, rail[1], row_c_y - 0.46)
    rows["rail_top"], rows["rail_mid"] = rail, rail_mid
    rows["gap_y"] = {key: rows[key][0].y + 2.0 for key in ("a", "b", "c")}
    rows["c_bar"] = c_bar

    # drop reference drains to Metal3
    centre = rows["b_centre"][0]
    y = rows["gap_y"]["b"]
    for net in ("ref_mid", "nb_mid", "sb_mid"):
        centre.vias(net, y - 0.2, y + 0.2)
    hwire("Metal2", centre.xs("nb_mid")[0], centre.xs("nb_mid")[1], y, 0.4)
    for x in (centre.xs("ref_mid")[0], centre.xs("nb_mid")[0], centre.xs("sb_mid")[0]):
        stack(x, y, 2, 3)
    rows["c_centre"][0].vias("vcn", rows["gap_y"]["c"] - 0.2, rows["gap_y"]["c"] + 0.2)
    stack(rows["c_centre"][0].xs("vcn")[0], rows["gap_y"]["c"], 2, 3)
    return rows


def report_centroid(rows):
    """Print where the foldp fingers of both halves centre; foldn sits mirrored."""
    sums = {"foldp": 0.0, "foldn": 0.0}
    counts = {"foldp": 0, "foldn": 0}
    for key in ("a", "b", "c"):
        row = rows[key][0]
        for index, net in enumerate(row.strips):
            if net not in sums:
                continue
            for finger in (index - 1, index):
                if 0 <= finger < len(row.gates) and row.gates[finger] == "ibias":
                    centre = (row.gate_x[finger][0] + row.gate_x[finger][1]) / 2
                    sums[net] += centre
                    counts[net] += 1
    total = counts["foldp"] + counts["foldn"]
    centroid = (sums["foldp"] - sums["foldn"]) / total
    print(f"opamp: fold sources, {total} fingers each, foldp centroid at x = {centroid:.3f} um")


def cascode_band(fold):
    """Output cascodes at the sides and the bias cascodes, mirror switches and vcp diode in the middle."""
    c_y = fold["c"][0].y
    vcp_y = snap(c_y - 1.0)
    top = snap(c_y - 1.6)
    rows = {}

    # place output cascodes
    casc = ["foldp", "outp"] * 3 + ["foldp"]
    rows["casc"] = (Row("p", 10.0, 0.4, casc, ["vcp"] * 6, -CASC_U - 4.98 / 2, top - 10.0),
                    Row("p", 10.0, 0.4, [partner(net) for net in casc], ["vcp"] * 6, CASC_U - 4.98 / 2, top - 10.0))

    # place bias cascodes
    ref_x = fold["b_centre"][0].xs("ref_mid")[0]
    d_y = top - 4.0
    rows["refc"] = Row("p", 4.0, 0.4, ["ref_mid", "ibias"], ["vcp"], ref_x - 0.15, d_y)
    rows["nbc"] = Row("p", 4.0, 0.4, ["nb_mid", "vbn", "nb_mid", "vbn", "nb_mid"], ["vcp"] * 4, -1.71, d_y)
    rows["sbc"] = Row("p", 4.0, 0.4, ["vbs", "sb_mid"], ["vcp"], -ref_x - 0.93, d_y)

    # place diode and switches
    e_top = snap(d_y - 1.4)
    ibias_x = rows["refc"].xs("ibias")[0]
    rows["cp"] = Row("p", 1.0, 1.0, ["vcp", "vdd"], ["vcp"], -8.0, e_top - 1.0)
    rows["off"] = Row("p", 1.0, 0.45, ["vcp", "vdd", "ibias"], ["pdb", "pdb"], ibias_x - 1.81, e_top - 1.0)
    rail = (snap(top - 11.6), snap(top - 10.6))
    every = [rows["casc"][0], rows["casc"][1]]
    tap("n", every[0].x - 0.6, rail[0], every[1].right + 0.6, rail[1])

    # lead vcp gates to track
    hwire("Metal2", every[0].strip_x[0], every[1].strip_x[-1], vcp_y)
    for row in (rows["casc"][0], rows["casc"][1]):
        bar = row.bar(0, 5, "top")
        stub((bar[0] + bar[2]) / 2, bar[1], vcp_y)
    left = rows["refc"].bar(0, 0, "top")
    rows["nbc"].bar(0, 3, "top")
    right = rows["sbc"].bar(0, 0, "top")
    box("Metal1", left[0], left[1], right[2], left[3])
    stub(0.0, left[1], vcp_y)

    # strap cascodes, raise foldp
    for row in rows["casc"]:
        y = row.y
        strap([row], row.strips[1], y + 0.5, y + 3.5)
        strap([row], row.strips[0], y + 6.5, y + 9.5)
        x = (row.x + row.right) / 2
        net = row.strips[0]
        taps = [fold[key, net] for key in ("a", "b", "c")] + [(y + 6.5, y + 9.5)]
        riser(x, y + 8.0, fold["a"][0].top - 0.5, taps, 1.0)

    # join the reference legs
    d_y = rows["refc"].y
    upper = (d_y + 2.7, d_y + 3.5)
    lower = (d_y + 0.5, d_y + 1.3)
    rows["refc"].vias("ref_mid", *upper)
    rows["sbc"].vias("sb_mid", *upper)
    strap([rows["nbc"]], "nb_mid", *upper)
    centre = fold["b_centre"][0]
    for net, row in [("ref_mid", rows["refc"]), ("sb_mid", rows["sbc"])]:
        x = row.xs(net)[0]
        box("Metal2", x - PAD, upper[0], x + PAD, upper[1])
        riser(x, fold["gap_y"]["b"], sum(upper) / 2, [upper])
    riser(centre.xs("nb_mid")[0], fold["gap_y"]["b"], sum(upper) / 2, [upper])
    rows["refc"].vias("ibias", *lower)
    strap([rows["nbc"]], "vbn", *lower)
    rows["sbc"].vias("vbs", *lower)

    # join ibias to row C bar
    c_bar = fold["c_bar"]
    e_mid = rows["off"].y + 0.5
    rows["off"].vias("ibias", e_mid - 0.15, e_mid + 0.15)
    stack(ibias_x, e_mid, 2, 3)
    box("Metal2", ibias_x - PAD, lower[0], ibias_x + PAD, lower[1])
    riser(ibias_x, e_mid, (c_bar[1] + c_bar[3]) / 2, [lower])
    bar_via(ibias_x, c_bar)
    stack(ibias_x, (c_bar[1] + c_bar[3]) / 2, 2, 3)

    # join vcp diode and switch
    rows["cp"].vias("vcp", e_mid - 0.15, e_mid + 0.15)
    rows["off"].vias("vcp", e_mid - 0.15, e_mid + 0.15)
    cp_x = rows["cp"].xs("vcp")[0]
    hwire("Metal2", cp_x, rows["off"].xs("vcp")[0], e_mid)
    stack(cp_x, e_mid, 2, 3)
    riser(cp_x, e_mid, vcp_y, [])
    stack(cp_x, vcp_y, 2, 3)
    rows["cp"].tie(rows["cp"].bar(0, 0, "top"), 0)
    rows["off"].bar(0, 1, "top")
    for key in ("cp", "off"):
        rows[key].extend("vdd", rail[1] - 0.5)

    # implant the band
    box("pSD", every[0].x - 0.18, rail[1] + 0.2, every[1].right + 0.18, top + 0.4)
    return {"rows": rows, "well_bottom": snap(rail[0] - 0.62), "rail": rail, "vcp_y": vcp_y,
            "vbn": (rows["nbc"].xs("vbn")[0], sum(lower) / 2), "vbs": (rows["sbc"].xs("vbs")[0], sum(lower) / 2),
            "pdb": rows["off"]}


# Pairs S and F in each half, from the axis outwards: blocks of A B C D D C B A share
# diffusion and put the four devices on one centroid, then the spare pair's four fingers.
# A is sp (foldp, inp, tails), B sn, C fp (foldn, fbp, tailf), D fn, E the spare ap.
QUAD_STRIPS = ["foldp"] + ["tails", "foldn", "tailf", "foldp", "tailf", "foldn", "tails", "foldp"] * 3 \
    + ["tailf", "foldp", "tailf", "foldp"]
QUAD_GATES = ["inp", "inn", "fbp", "fbn", "fbn", "fbp", "inn", "inp"] * 3 + ["vsp"] * 4


def nmos_band(band):
    """Output cascodes and sinks at the sides, pairs S and F in the middle, and their gate tracks."""
    top = band["well_bottom"]
    rows = {}
    tracks = {"vcn": snap(top + 0.22), "vbs": snap(top - 0.38)}

    # set rail, pairs and tracks
    rail = (snap(top - 14.6), snap(top - 13.6))
    quad_y = snap(rail[1] + 2.9)
    quad_top = snap(quad_y + 6.0)
    tracks.update({"inp": snap(quad_top + 0.9), "inn": snap(quad_top + 1.5)})
    tracks.update({"fbp": snap(quad_y - 0.95), "vsp": snap(quad_y - 1.75), "fbn": snap(quad_y - 2.55)})

    # place pairs and dummies
    quad = halves("n", 6.0, 0.45, QUAD_STRIPS, QUAD_GATES, 2.96, quad_y)
    rows["quad"] = quad
    rows["quad_dummies"] = [dummy("n", 6.0, 0.45, 2, x, quad_y, "bottom", rail[1] - 0.5)
                            for x in (-0.98, quad[1].right + 0.5, quad[0].x - 2.46)]
    reach = {"inp": [-JUMPER_U["inp"]], "inn": [JUMPER_U["inp"]], "fbp": [-JUMPER_U["fbp"], LINES["fbp"]],
             "fbn": [JUMPER_U["fbp"], LINES["fbn"]], "vsp": [LINES["vsp"]]}
    gate_tracks(quad, "top", {"inp": tracks["inp"], "inn": tracks["inn"]}, reach)
    gate_tracks(quad, "bottom", {net: tracks[net] for net in ("fbp", "vsp", "fbn")}, reach)

    # Tail buses sit between the fold buses, which keeps foldp off foldn.
    spans = {"foldp": (0.3, 1.3), "tailf": (1.75, 2.75), "tails": (3.2, 4.2), "foldn": (4.65, 5.65)}
    for net, (low, high) in spans.items():
        strap(quad, net, quad_y + low, quad_y + high)
    rows["quad_spans"] = {net: (quad_y + low, quad_y + high) for net, (low, high) in spans.items()}

    # place output cascodes
    casc_top = snap(top - 0.78)
    casc = ["outp", "sinkp", "outp", "sinkp"]
    rows["casc"] = (Row("n", 7.0, 0.45, casc[::-1], ["vcn"] * 3, -CASC_U - 1.395, casc_top - 7.0),
                    Row("n", 7.0, 0.45, [partner(net) for net in casc], ["vcn"] * 3, CASC_U - 1.395, casc_top - 7.0))
    for row, upper in zip(rows["casc"], band["rows"]["casc"]):
        bar = row.bar(0, 2, "top")
        stub((bar[0] + bar[2]) / 2, bar[1], tracks["vcn"])
        out, sink = ("outp", "sinkp") if row.x < 0 else ("outn", "sinkn")
        strap([row], out, row.y + 4.5, row.y + 6.5)
        strap([row], sink, row.y + 0.5, row.y + 2.5)
        x = (row.x + row.right) / 2
        riser(x, upper.y + 2.0, row.y + 5.5, [(upper.y + 0.5, upper.y + 3.5), (row.y + 4.5, row.y + 6.5)], 1.0)

    # place sinks, dummy outside
    sink_y = snap(rail[1] + 0.6)
    sink = ["sinkp", "vss"] * 8 + ["vss"]
    rows["sink"] = halves("n", 4.0, 2.0, sink, ["vbs"] * 15 + ["vss"], 2 * SINK_U, sink_y)
    for row, casc_row in zip(rows["sink"], rows["casc"]):
        net = "sinkp" if row.x < 0 else "sinkn"
        row.extend("vss", rail[1] - 0.5)
        for index, gate in enumerate(row.gates):
            if gate == "vss":
                row.tie_dummy(index, "bottom", rail[1] - 0.5)
        bar = row.bar(*[(first, last) for gate, first, last in row.groups(["vbs"])][0], "top")
        strap([row], net, sink_y + 1.0, sink_y + 3.0)
        x = (casc_row.x + casc_row.right) / 2
        taps = [(casc_row.y + 0.5, casc_row.y + 2.5), (sink_y + 1.0, sink_y + 3.0)]
        riser(x, casc_row.y + 1.5, sink_y + 2.0, taps, 1.0)

        # drop vbs onto the bar
        side = -1 if row.x < 0 else 1
        vbs_x = side * (SINK_U + 16.0)
        bar_via(vbs_x, bar)
        stack(vbs_x, (bar[1] + bar[3]) / 2, 2, 3)
        riser(vbs_x, tracks["vbs"], (bar[1] + bar[3]) / 2, [track_span(tracks["vbs"])])

        # add trim on sink bar
        trim_x = side * (SINK_U + 31.0) - (2.68 if side < 0 else 0.0)
        strips = [net, "vss"] if side < 0 else ["vss", net]
        trim = Row("n", 1.0, 2.0, strips, ["vbs"], trim_x, snap(row.top + 0.88))

        # Join the trim gate to the sink bar in poly alone; contacts of its own would clash with the bar's.
        box("GatPoly", trim.gate_x[0][0], bar[1], trim.gate_x[0][1], trim.y)
        mid = trim.y + 0.5
        for strip_net, target in [(net, sink_y + 2.0), ("vss", (rail[0] + rail[1]) / 2)]:
            x = trim.xs(strip_net)[0]
            trim.vias(strip_net, mid - 0.15, mid + 0.15)
            stack(x, mid, 2, 3)
            riser(x, mid, target, [(sink_y + 1.0, sink_y + 3.0)] if strip_net == net else [])
            if strip_net == "vss":
                stack(x, target, 1, 3)

    # draw bias tracks
    hwire("Metal2", BIAS_VCN_X, CASC_U, tracks["vcn"])
    hwire("Metal2", BIAS_VBS_X, SINK_U + 16.0, tracks["vbs"])

    # tie the substrate
    tap("p", -RING, rail[0], RING, rail[1])
    return {"rows": rows, "tracks": tracks, "rail": rail}


def vertical_lines(fold, band, nmos):
    """Metal3 lines between the regions: folds up from the pairs, bias lines down from the middle."""
    quad = nmos["rows"]["quad_spans"]
    tracks = nmos["tracks"]

    # raise the folds from the pairs
    for u in (9.5, 19.5):
        for side, net in ((-1, "foldp"), (1, "foldn")):
            taps = [fold[key, net] for key in ("a", "b", "c")] + [quad[net]]
            riser(side * u, sum(quad[net]) / 2, fold["a"][0].top - 0.5, taps, 1.0)

    # drop vcn and vbs
    vcn_x = fold["c_centre"][0].xs("vcn")[0]
    riser(vcn_x, fold["gap_y"]["c"], tracks["vcn"], [track_span(tracks["vcn"])])
    vbs_x, vbs_y = band["vbs"]
    box("Metal2", vbs_x - PAD, vbs_y - 0.4, vbs_x + PAD, vbs_y + 0.4)
    riser(vbs_x, vbs_y, tracks["vbs"], [(vbs_y - 0.4, vbs_y + 0.4), track_span(tracks["vbs"])])


# Common-mode amplifier, p half from the axis outwards in units of two fingers about one
# drain: X cms_p, Y cms_n, R a reference pair on inp and inn, F one on fbp and fbn. X and
# Y positions sum alike, so with the mirrored n half every device centres on the axis.
# The F units sit nearest the cascodes, which keeps the summing-node tracks short.
CMFB_UNITS = "FFFYFXFXYRXYRXRYRYRX"


def cmfb_pattern():
    """Strips and gates of the p half from the axis outwards."""
    strips, gates = ["tailc"], []
    turned = {"R": False, "F": False}
    for unit in CMFB_UNITS:
        if unit in "XY":
            strips += ["cmsd_p" if unit == "X" else "cmsd_n", "tailc"]
            gates += ["cms", "cms"]
        else:
            pair = ["inp", "inn"] if unit == "R" else ["fbp", "fbn"]
            gates += pair[::-1] if turned[unit] else pair
            turned[unit] = not turned[unit]
            strips += ["refd", "tailc"]
    return strips, gates


def cmfb_block(nmos):
    """Common-mode sense pair and its references in one row, cascodes in the middle, tracks above."""
    rail = nmos["rail"]

    # Keep cms between the summing-node tracks: coupling from fbp to fbn counts twice in the differential loop.
    offsets = {"fbp": 0.5, "cms": 1.3, "fbn": 2.1, "inp": 2.9, "inn": 3.5}
    tracks = {net: snap(rail[0] - offset) for net, offset in offsets.items()}
    top = snap(tracks["inn"] - 0.9)
    y = snap(top - 2.0)
    rows = {}
    strips, gates = cmfb_pattern()
    rows["pair"] = halves("n", 2.0, 0.45, strips, gates, 9.94, y)
    reach = {"inp": [-JUMPER_U["inp"]], "inn": [JUMPER_U["inp"]], "fbp": [-JUMPER_U["fbp"]],
             "fbn": [JUMPER_U["fbp"]], "cms": [-38.0, 38.0]}
    gate_tracks(rows["pair"], "top", tracks, reach)
    spans = {"cmsd_p": (0.25, 0.55), "refd": (0.85, 1.15), "cmsd_n": (1.45, 1.75)}

    # place cascodes, gates on vdd
    c_y = snap(top - 5.0)
    rows["cmsc"] = (Row("n", 5.0, 0.45, ["foldp", "cmsd_p", "foldp"], ["vdd"] * 2, -4.37, c_y),
                    Row("n", 5.0, 0.45, ["foldn", "cmsd_n", "foldn"], ["vdd"] * 2, 2.41, c_y))
    rows["refc"] = Row("n", 5.0, 0.45, ["vdd", "refd", "vdd", "refd", "vdd"], ["vdd"] * 4, -1.81, c_y)
    every = list(rows["pair"]) + list(rows["cmsc"]) + [rows["refc"]]
    for net, (low, high) in spans.items():
        strap(every, net, y + low, y + high)
    plate = (rows["cmsc"][0].gate_x[0][0], c_y - 0.44, rows["cmsc"][1].gate_x[-1][1], c_y - 0.18)
    for row in every[2:]:
        row.bar(0, len(row.gates) - 1, "bottom")
    box("Metal1", *plate)
    rows["refc"].extend("vdd", plate[3])
    fold_y = snap(c_y + 1.5)
    for row in rows["cmsc"]:
        net = row.strips[0]
        row.vias(net, fold_y - 0.2, fold_y + 0.2)
        hwire("Metal2", row.strip_x[0], row.strip_x[2], fold_y, 0.4)

    # bar the tailc sources
    tail_bar = (snap(y - 1.1), snap(y - 0.4))
    for row in rows["pair"]:
        row.extend("tailc", tail_bar[1])
        xs = row.xs("tailc")
        box("Metal1", min(xs) - PAD, tail_bar[0], max(xs) + PAD, tail_bar[1])
        box("Metal2", min(xs) - PAD, tail_bar[0], max(xs) + PAD, tail_bar[1])
        for x in xs:
            cuts("Via1", x - 0.095, tail_bar[0] + 0.05, x + 0.095, tail_bar[1] - 0.05)

    # add dummies at both ends
    rows["dummies"] = [dummy("n", 2.0, 0.45, 2, x, y, "top", rail[0] + 0.5)
                       for x in (rows["pair"][0].x - 2.46, rows["pair"][1].right + 0.5)]

    # place sense resistors
    resistors = []
    for side in (-1, 1):
        resistors.append(sense_resistor(side, rows["dummies"][0 if side < 0 else 1], tracks["cms"], rail))
    return {"rows": rows, "tracks": tracks, "fold_y": fold_y, "plate": plate, "tail_bar": tail_bar,
            "bottom": snap(c_y - 0.46), "resistors": resistors}


def sense_resistor(side, dummy_row, cms_y, rail):
    """A 14 um rhigh bar along x beside the row; its inner contact meets the cms track."""
    cell = draw.pcell(LAYOUT, "rhigh", {"w": "1u", "l": "14u", "b": "0"})
    dbu = LAYOUT.dbu
    inner = snap(dummy_row.right + 1.5) if side > 0 else snap(dummy_row.x - 1.5)

    # Turned by 90 degrees about its origin the PCell spans x0 - 14.61 to x0 + 0.61 and
    # y0 - 0.2 to y0 + 1.2, with contacts centred 0.28 um right of x0 and 14.28 um left of it.
    x0 = inner - 0.61 if side < 0 else inner + 14.61
    y0 = snap(rail[0] - 1.6)
    TOP.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(1, False, round(x0 / dbu), round(y0 / dbu))))
    near = snap(inner + side * 0.33)
    outer = snap(inner + side * 14.89)
    mid = snap(y0 + 0.5)
    cuts("Via1", near - 0.095, mid - 0.095, near + 0.095, mid + 0.095)
    box("Metal2", near - PAD, mid + PAD, near + PAD, cms_y)
    hwire("Metal2", near, side * 37.0, cms_y)
    return outer, mid


# Tail mirror rows from the top: the net on the middle drain strip, then on the strip pairs
# 1 to 4 places out from it (s tails, f tailf, c tailc, n the diode nb). Tails and tailf
# share one centroid; the 33rd tailc finger replaces the right-hand dummy of row 4.
MIRROR_ROWS = [("f", "cfsf"), ("f", "sfsf"), ("s", "ccss"), ("c", "scfs"),
               ("s", "fsfn"), ("c", "ssfc"), ("f", "fcfc"), ("s", "fsfs")]
MIRROR_NETS = {"s": "tails", "f": "tailf", "c": "tailc", "n": "vbn"}
MIRROR_SPANS = {"tails": (1.0, 2.6), "tailf": (3.4, 5.0), "tailc": (5.8, 7.2), "vbn": (8.0, 9.0)}


def mirror_pattern(centre, pairs):
    """Strips and gates of one mirror row, left to right, with a dummy at each end."""
    side = [MIRROR_NETS[letter] for letter in pairs]
    strips = ["vss", "vss"]
    for net in side[::-1]:
        strips += [net, "vss"]
    strips += [MIRROR_NETS[centre], "vss"]
    for net in side:
        strips += [net, "vss"]
    return strips + ["vss"], ["vss"] + ["vbn"] * 18 + ["vss"]


def mirror_block(top_y):
    """Eight rows of 12/6 um fingers for tails, tailf, tailc and nb; substrate ties and vbn bands alternate."""
    finger, length = 12.0, 6.0
    width = 0.68 + 20 * length + 19 * 0.38
    rails, bands, rows = [], [], []

    # stack rows, ties between pairs
    y = snap(top_y - 0.8)
    for index, (centre, pairs) in enumerate(MIRROR_ROWS):
        if index % 2 == 0:
            if index:
                y = snap(y - 0.6)
            rails.append((snap(y - 1.0), y))
            y = snap(y - 1.6)
        else:
            y = snap(y - 1.2)
        strips, gates = mirror_pattern(centre, pairs)
        if index == 3:
            strips[-1], gates[-1] = "tailc", "vbn"
        rows.append(Row("n", finger, length, strips, gates, -width / 2, y - finger))
        y = snap(y - finger)
    rails.append((snap(y - 1.6), snap(y - 0.6)))

    # count fingers per net
    counts = {}
    for row in rows:
        for index, net in enumerate(row.strips):
            fingers = sum(1 for gate in (index - 1, index) if 0 <= gate < len(row.gates) and row.gates[gate] == "vbn")
            counts[net] = counts.get(net, 0) + fingers
    print("opamp: mirror fingers " + ", ".join(f"{net} {counts[net]}" for net in ("tails", "tailf", "tailc", "vbn")))

    # run sources to the rails
    for index, row in enumerate(rows):
        up = index % 2 == 0
        edge = rails[index // 2][0] + 0.5 if up else rails[index // 2 + 1][1] - 0.5
        row.extend("vss", edge)
        for gate, net in enumerate(row.gates):
            if net == "vss":
                row.tie_dummy(gate, "top" if up else "bottom", edge)
    for low, high in rails:
        tap("p", -RING, low, RING, high)

    # bar vbn gates in pairs
    for index in range(0, len(rows), 2):
        upper, lower = rows[index], rows[index + 1]
        for row, side in ((upper, "bottom"), (lower, "top")):
            for net, first, last in row.groups(["vbn"]):
                row.bar(first, last, side)
        band = (upper.gate_x[1][0], lower.top + 0.18, upper.gate_x[-2][1], upper.y - 0.18)
        box("Metal1", *band)
        bands.append(band)

    # Buses span the whole row, so every riser meets its net in every row.
    spans = []
    for row in rows:
        found = {}
        for net, (low, high) in MIRROR_SPANS.items():
            xs = row.vias(net, row.y + low, row.y + high)
            if xs:
                left = min(xs + [row.strip_x[2]]) - PAD
                right = max(xs + [row.strip_x[-3]]) + PAD
                box("Metal2", left, row.y + low, right, row.y + high)
                found[net] = (row.y + low, row.y + high)
        spans.append(found)
    return {"rows": rows, "rails": rails, "bands": bands, "spans": spans}


def tail_lines(band, nmos, cmfb, mirror):
    """Tails, tailf and tailc down to the mirror, vbn through every band, jumpers between tracks."""
    quad = nmos["rows"]["quad_spans"]
    bottom = mirror["rows"][-1].y

    # drop the tails to the mirror
    for net, u in (("tails", 6.5), ("tailf", 14.0)):
        for side in (-1, 1):
            taps = [quad[net]] + [spans[net] for spans in mirror["spans"] if net in spans]
            riser(side * u, sum(quad[net]) / 2, bottom + 2.0, taps, 1.0)
    for side in (-1, 1):
        taps = [cmfb["tail_bar"]] + [spans["tailc"] for spans in mirror["spans"] if "tailc" in spans]
        riser(side * 20.0, sum(cmfb["tail_bar"]) / 2, bottom + 6.0, taps, 1.0)

    # run vbn through the bands
    vbn_x, vbn_y = band["vbn"]
    last = mirror["bands"][-1]
    taps = [(vbn_y - 0.4, vbn_y + 0.4)] + [spans["vbn"] for spans in mirror["spans"] if "vbn" in spans]
    riser(vbn_x, vbn_y, (last[1] + last[3]) / 2, taps)
    for low_band in mirror["bands"]:
        bar_via(vbn_x, low_band)
        stack(vbn_x, (low_band[1] + low_band[3]) / 2, 2, 3)

    # jump pair tracks to amplifier tracks
    for net, u in JUMPER_U.items():
        for side, name in ((-1, net), (1, partner(net))):
            upper = nmos["tracks"][name]
            lower = cmfb["tracks"][name]
            riser(side * u, upper, lower, [track_span(upper), track_span(lower)])

    # raise cascode drains to folds
    for side, net in ((-1, "foldp"), (1, "foldn")):
        taps = [(cmfb["fold_y"] - 0.2, cmfb["fold_y"] + 0.2), quad[net]]
        riser(side * 3.39, cmfb["fold_y"], sum(quad[net]) / 2, taps)

    # bring vdd to cascode gates
    plate = cmfb["plate"]
    rail = band["rail"]
    stack(VDD_X, sum(rail) / 2, 1, 3)
    riser(VDD_X, sum(rail) / 2, (plate[1] + plate[3]) / 2, [])
    bar_via(VDD_X, plate)
    stack(VDD_X, (plate[1] + plate[3]) / 2, 2, 3)


def bias_block(fold, band, nmos):
    """Sink and cascode bias and the n-channel power-down switches, left of the p-channel rows."""
    bottom = -25.4
    rail = (snap(bottom - 1.6), snap(bottom - 0.6))
    vcp_y = band["vcp_y"]
    tracks = {"vcp": vcp_y, "vbs": snap(vcp_y - 0.6), "vcn": snap(vcp_y - 1.2), "pd": snap(vcp_y - 1.8)}

    # place the bias devices
    sb = Row("n", 4.0, 2.0, ["vss", "sb_low"], ["vbs"], -67.5, bottom)
    sbc = Row("n", 1.4, 0.45, ["sb_low", "vbs"], ["vcn"], -63.8, bottom)
    pair = Row("n", 1.0, 2.5, ["vcp", "vss", "vcn"], ["vcn", "vcn"], -61.5, bottom)
    offs = Row("n", 1.0, 0.45, ["vbn", "vss", "vbs"], ["pd", "pd"], -54.3, bottom)
    off_cn = Row("n", 1.0, 0.45, ["vss", "vcn"], ["pd"], -51.3, bottom)
    tap("p", -RING, rail[0], off_cn.right + 0.6, rail[1])
    for row in (sb, sbc, pair, offs, off_cn):
        row.extend("vss", rail[1] - 0.5)

    # join sb_low
    low = bottom + 0.5
    box("Metal1", sb.xs("sb_low")[0] - 0.08, low, sbc.xs("sb_low")[0] + 0.08, low + 0.3)

    # lead gates to tracks
    for row in (sb, sbc):
        bar = row.bar(0, 0, "top")
        stub((bar[0] + bar[2]) / 2, bar[3], tracks[row.gates[0]])
    bar = pair.bar(0, 1, "top")
    pair.tie(bar, 2)
    stub((bar[0] + bar[2]) / 2, bar[3], tracks["vcn"])
    left = offs.bar(0, 1, "top")
    right = off_cn.bar(0, 0, "top")
    box("Metal1", left[2], left[1], right[0], left[3])
    stub((left[0] + left[2]) / 2, left[3], tracks["pd"])

    # raise drains to tracks
    for row, net in [(sbc, "vbs"), (pair, "vcp"), (offs, "vbs"), (off_cn, "vcn")]:
        x = row.xs(net)[0]
        y = bottom + 0.5
        row.vias(net, y - 0.15, y + 0.15)
        stack(x, y, 2, 3)
        riser(x, y, tracks[net], [track_span(tracks[net])])
    for net in tracks:
        hwire("Metal2", sb.x + 0.3, -44.5 if net != "vcp" else band["rows"]["casc"][0].strip_x[0], tracks[net])

    # drop vcn and vbs
    band_tracks = nmos["tracks"]
    for net, x in (("vcn", BIAS_VCN_X), ("vbs", BIAS_VBS_X)):
        riser(x, tracks[net], band_tracks[net], [track_span(tracks[net]), track_span(band_tracks[net])])

    # carry vbn over on Metal4
    vbn_x, vbn_y = band["vbn"]
    x = offs.xs("vbn")[0]
    offs.vias("vbn", bottom + 0.35, bottom + 0.65)
    stack(x, bottom + 0.5, 2, 3)
    riser(x, bottom + 0.5, vbn_y, [])
    stack(x, vbn_y, 3, 4)
    stack(vbn_x, vbn_y, 3, 4)
    hwire("Metal4", x, vbn_x, vbn_y)

    # start the pd line
    pd_x = -44.5
    stack(pd_x, tracks["pd"], 2, 4)
    return {"pd": (pd_x, tracks["pd"]), "pd_line": tracks["pd"]}


# Level divider from lvtop down to tails, in rhigh bars of 0.5 um laid along x and joined
# end to end: three of lv1, three of lv2 and nine of lv3, each series sum within 0.01 um.
DIVIDER = [("lv1", 20.665)] * 3 + [("lv2", 19.335)] * 3 + [("lv3", 20.89)] * 9
DIVIDER_RIGHT = 67.9
DIVIDER_TOP = -14.5


def level_corner(fold, nmos, bias):
    """Level follower, divider and summing-node lift in the top right corner, easy to redraw alone."""
    rows = {}
    right = fold["bounds"][1]
    tap("n", right + 0.3, -1.0, 68.3, 0.0)
    box("NWell", right + 1.0, -4.3, 68.92, 0.62)

    # place replica and divider feeds
    rows["lrb"] = Row("p", 1.0, 16.0, ["vdd", "vlift"], ["ibias"], 44.8, -2.6)
    rows["lvb"] = Row("p", 2.0, 4.0, ["lvtop", "vdd"], ["ibias"], 62.4, -3.6)
    box("pSD", 44.62, -4.0, rows["lvb"].right + 0.18, -1.2)
    for key in ("lrb", "lvb"):
        rows[key].extend("vdd", -0.5)
    bars = {key: rows[key].bar(0, 0, "bottom") for key in ("lrb", "lvb")}
    band_y = (fold["b"][0].top + fold["a"][0].y) / 2
    ibias_y = -4.9
    vwire("Metal2", right + 1.0, band_y, ibias_y)
    hwire("Metal2", right + 1.0, 64.74, ibias_y)
    for key, x in (("lrb", 53.0), ("lvb", 64.74)):
        bar_via(x, bars[key])
        vwire("Metal2", x, ibias_y, (bars[key][1] + bars[key][3]) / 2)

    # place follower in own well
    lvf = Row("p", 4.0, 1.0, ["vss", "lvtop"], ["tails"], 62.12, -12.4)
    rows["lvf"] = lvf
    tap("n", lvf.x, -7.8, lvf.right, -6.8)
    box("NWell", lvf.x - 0.62, -13.02, lvf.right + 0.62, -6.18)
    box("pSD", lvf.x - 0.18, lvf.y - 0.4, lvf.right + 0.18, lvf.top + 0.4)
    lvf.extend("lvtop", -7.3)
    lvf_bar = lvf.bar(0, 0, "bottom")

    # place lift devices and switch
    lr = Row("n", 2.0, 1.0, ["vref", "vlift"], ["vlift"], 46.0, -10.4)
    lift = Row("n", 2.0, 1.0, ["fbp", "vdd", "fbn"], ["vlift", "vlift"], 48.4, -10.4)
    off = Row("n", 0.5, 0.45, ["vlift", "vss"], ["pd"], 52.2, -10.4)
    rows.update({"lr": lr, "lift": lift, "off": off})
    left = lr.bar(0, 0, "top")
    far = lift.bar(0, 1, "top")
    box("Metal1", left[2], left[1], far[0], left[3])
    lr.tie(left, 1)
    tap("p", 58.5, -10.4, 60.0, -8.4)

    # tie sources to the ring
    box("Metal1", off.xs("vss")[0] - 0.08, -10.35, 58.5, -10.05)
    hwire("Metal2", 59.25, RING + 0.5, -9.0)
    for x in (59.25, RING + 0.5):
        via(1, x - 0.095, -9.095, x + 0.095, -8.905)
    lvf.vias("vss", -9.15, -8.85)

    # join vlift
    vlift_y = -6.5
    x = rows["lrb"].xs("vlift")[0]
    rows["lrb"].vias("vlift", -2.35, -1.85)
    stack(x, -2.1, 2, 3)
    riser(x, -2.1, vlift_y, [])
    stack(x, vlift_y, 2, 3)
    hwire("Metal2", 47.0, x, vlift_y)
    bar_via(47.0, left)
    vwire("Metal2", 47.0, vlift_y, (left[1] + left[3]) / 2)
    off.vias("vlift", -10.3, -10.0)
    vwire("Metal2", off.xs("vlift")[0], -10.15, vlift_y)

    # join lvtop to follower well
    x = rows["lvb"].xs("lvtop")[0]
    rows["lvb"].vias("lvtop", -2.85, -2.35)
    stack(x, -2.6, 2, 3)
    riser(x, -2.6, -7.3, [])
    stack(x, -7.3, 1, 3)

    # feed lift drains from vdd
    x = lift.xs("vdd")[0]
    lift.vias("vdd", -9.55, -9.25)
    stack(x, -9.4, 2, 3)
    riser(x, -9.4, -0.5, [])
    stack(x, -0.5, 1, 3)

    # bring pd to switch gate
    off_bar = off.bar(0, 0, "top")
    box("Metal1", off_bar[0], off_bar[1], 54.1, off_bar[3])
    pd_y = (off_bar[1] + off_bar[3]) / 2
    stack(53.9, pd_y, 1, 3)
    riser(53.9, pd_y, bias["pd_line"], [])
    stack(53.9, bias["pd_line"], 3, 4)
    hwire("Metal4", bias["pd"][0], 53.9, bias["pd_line"])

    ends = divider()

    # join lvtop and vref to divider
    x = lvf.xs("lvtop")[0]
    lvf.vias("lvtop", -11.65, -11.35)
    top_end = ends["lvtop"]
    hwire("Metal2", x, top_end[0], -11.5)
    vwire("Metal2", top_end[0], -11.5, top_end[1])
    via(1, top_end[0] - 0.095, top_end[1] - 0.095, top_end[0] + 0.095, top_end[1] + 0.095)
    x = lr.xs("vref")[0]
    lr.vias("vref", -10.15, -9.85)
    vref = ends["vref"]
    vwire("Metal2", x, -10.0, vref[1])
    hwire("Metal2", x, vref[0], vref[1])
    via(1, vref[0] - 0.095, vref[1] - 0.095, vref[0] + 0.095, vref[1] + 0.095)

    # Run the level lines on Metal4 with vsp between fbp and fbn, which shields one summing node from the other.
    levels = {"tails": -14.8, "fbp": -15.6, "vsp": -16.4, "fbn": -17.2}
    starts = {}
    for net in ("fbp", "fbn"):
        x = lift.xs(net)[0]
        lift.vias(net, -10.05, -9.75)
        stack(x, -9.9, 2, 3)
        starts[net] = [(x, -9.9)]
    bar_via(62.96, lvf_bar)
    stack(62.96, (lvf_bar[1] + lvf_bar[3]) / 2, 2, 3)
    starts["tails"] = [(62.96, (lvf_bar[1] + lvf_bar[3]) / 2), ends["tails"]]
    starts["vsp"] = [ends["vsp"]]
    for net, level in levels.items():
        xs = [LINES[net]]
        for x, y in starts[net]:
            riser(x, y, level, [])
            stack(x, level, 3, 4)
            xs.append(x)
        stack(LINES[net], level, 3, 4)
        hwire("Metal4", min(xs), max(xs), level)

    # drop them beside the pairs
    quad = nmos["rows"]["quad_spans"]
    tracks = nmos["tracks"]
    targets = {"tails": quad["tails"]}
    box("Metal2", nmos["rows"]["quad"][1].right - 5.0, quad["tails"][0], LINES["tails"] + PAD, quad["tails"][1])
    for net in ("vsp", "fbp", "fbn"):
        targets[net] = track_span(tracks[net])
    for net, level in levels.items():
        riser(LINES[net], level, sum(targets[net]) / 2, [targets[net]])


def divider():
    """Draw the divider bars with their joins; returns where each tapped node can be met on Metal1."""
    cells = {}
    dbu = LAYOUT.dbu
    contacts = []
    for index, (_, length) in enumerate(DIVIDER):
        if length not in cells:
            cells[length] = draw.pcell(LAYOUT, "rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": "0"})
        y = snap(DIVIDER_TOP - 1.5 * index)
        TOP.insert(pya.CellInstArray(cells[length].cell_index(),
                                     pya.Trans(1, False, round(DIVIDER_RIGHT / dbu), round(y / dbu))))
        left = snap(DIVIDER_RIGHT - length - 0.28)
        contacts.append({"L": (left, y + 0.25), "R": (snap(DIVIDER_RIGHT + 0.28), y + 0.25)})

    # join bars end to end
    for index in range(len(DIVIDER) - 1):
        side = "L" if index % 2 == 0 else "R"
        upper, lower = contacts[index][side], contacts[index + 1][side]
        box("Metal1", upper[0] - 0.13, lower[1] - 0.23, upper[0] + 0.13, upper[1] + 0.23)
        box("Metal1", min(upper[0], lower[0]) - 0.13, lower[1] - 0.23, max(upper[0], lower[0]) + 0.13, lower[1] + 0.23)
    ends = {"lvtop": contacts[0]["R"], "vref": contacts[2]["L"]}

    # tap vsp and tails
    join = contacts[5]["R"]
    vsp = (snap(join[0] + 0.5), snap(join[1] - 0.75))
    box("Metal1", join[0], vsp[1] - 0.195, vsp[0] + 0.195, vsp[1] + 0.195)
    stack(vsp[0], vsp[1], 1, 3)
    last = contacts[-1]["L"]
    tails = (snap(last[0] - 0.25), last[1])
    stack(tails[0], tails[1], 1, 3)
    ends.update({"vsp": vsp, "tails": tails})
    return ends


def labels(fold, band, nmos, cmfb, bias):
    """Name every port on its metal in the top cell."""
    tracks = nmos["tracks"]
    for net in ("inp", "fbp"):
        draw.pin(TOP, "Metal2", net, -JUMPER_U[net], tracks[net])
        draw.pin(TOP, "Metal2", partner(net), JUMPER_U[net], tracks[partner(net)])
    for row in nmos["rows"]["casc"]:
        net = "outp" if row.x < 0 else "outn"
        draw.pin(TOP, "Metal2", net, row.xs(net)[0], row.y + 5.5)
    for (x, y), net in zip(cmfb["resistors"], ("senp", "senn")):
        draw.pin(TOP, "Metal1", net, x, y)
    band_y = (fold["b"][0].top + fold["a"][0].y) / 2
    draw.pin(TOP, "Metal1", "ibias", fold["bounds"][0] - 1.0, band_y)
    off = band["pdb"]
    draw.pin(TOP, "Metal1", "pdb", (off.gate_x[0][0] + off.gate_x[1][1]) / 2, off.top + 0.31)
    draw.pin(TOP, "Metal2", "pd", bias["pd"][0], bias["pd"][1])
    draw.pin(TOP, "Metal1", "vdd", 0.0, -0.5)
    draw.pin(TOP, "Metal1", "vss", 0.0, sum(nmos["rail"]) / 2)


def power(fold, band, nmos, mirror):
    """Wide Metal3 straps down the well ties and the substrate ties, and the ring that the tie rows run into."""
    bottom = mirror["rails"][-1][0]
    draw.ptap_ring(TOP, -RING - 1.0, snap(bottom - 1.0), RING + 1.0, 2.5)
    wells = [fold["rail_top"], fold["rail_mid"], band["rail"]]
    substrate = [nmos["rail"]] + mirror["rails"]
    for ties, u in ((wells, WELL_TIE_U), (substrate, SUBSTRATE_TIE_U)):
        for side in (-1, 1):
            x = side * u
            box("Metal3", x - STRAP / 2, ties[-1][0] + 0.1, x + STRAP / 2, ties[0][1] - 0.1)
            for low, high in ties:
                for level in (1, 2):
                    via(level, x - STRAP / 2 + 0.1, low + 0.15, x + STRAP / 2 - 0.1, high - 0.15)


def main():
    global LAYOUT, TOP
    print("opamp: drawing on the kit's SG13_dev PCells")
    LAYOUT = draw.new_layout()
    TOP = LAYOUT.create_cell("opamp")

    fold = fold_block(0.0)
    band = cascode_band(fold)

    # wrap the p-channel rows in one well
    box("NWell", fold["bounds"][0] - 2, band["well_bottom"], fold["bounds"][1] + 2, fold["bounds"][2] + 0.62)

    nmos = nmos_band(band)
    vertical_lines(fold, band, nmos)
    cmfb = cmfb_block(nmos)
    mirror = mirror_block(cmfb["bottom"])
    tail_lines(band, nmos, cmfb, mirror)
    bias = bias_block(fold, band, nmos)
    level_corner(fold, nmos, bias)
    labels(fold, band, nmos, cmfb, bias)
    power(fold, band, nmos, mirror)

    # cover all with thick oxide
    area = TOP.dbbox()
    box("ThickGateOx", area.left - 0.6, area.bottom - 0.6, area.right + 0.6, area.top + 0.6)

    # write the cell
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    draw.write(LAYOUT, OUT)
    area = TOP.dbbox()
    print(f"opamp: wrote {OUT}, {area.width():.2f} x {area.height():.2f} um")


main()
