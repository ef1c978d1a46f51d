#!/usr/bin/env python3
# ==============================================================================
# sense_core.py  common-centroid layout of the sense core
# ==============================================================================

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
KIT_PYTHON = str(KIT / "python")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
TGO       = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
M3_PIN    = (30, 2)
M3_TEXT   = (30, 25)
M2_PIN    = (10, 2)
M2_TEXT   = (10, 25)
TM1_PIN   = (126, 2)
TM1_TEXT  = (126, 25)

# ------------------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------------------
CONTACT     = 0.16
COLUMN_M1   = 0.26     # widened so that Via1 fits on every column
BAR_LOW     = 0.25     # bar edge beyond the diffusion
BAR_HIGH    = 0.51
CONTACT_LOW = 0.30
POLY_REACH  = 0.53
TAP_LOW     = 1.0      # tap diffusion below the row
TAP_HIGH    = 1.6
TRACK       = 0.5      # Metal2 track height
ROW_GAP     = 2.6      # row diffusion to the next tap
SEGMENT_GAP = 1.5
VIA         = 0.19
TRUNK       = 0.4
TRUNK_PITCH = 1.0

# ------------------------------------------------------------------------------
# Strap stack over the replica row
# ------------------------------------------------------------------------------
# Every diffusion column of the row carries two fingers, 0.9 mA in a 2.7 A
# short on VOUT (24 mA in the core). The process specification's limits for
# 11 years at 105 C are 0.3 mA a contact, 0.4 mA a cut of Via1 to Via4,
# 1.4 mA a TopVia1, 2 mA/um of Metal2 to Metal5 and 15 mA/um of TopMetal1.
# A column has 7 contacts, 14 cuts of every via level on its path, 0.64 um
# stripes on three metals, and each TopMetal1 strap and the DRN tab carry
# the whole 24 mA alone (2.9 um and wider).
STRAP_M1    = 0.62     # two Via1 columns on every diffusion column
STRIPE      = 0.64     # Metal2 to Metal4 stripe over a column
VIA_OFFSET  = 0.205    # via columns 0.22 apart in a stripe
VIA_PITCH   = 0.48     # rows 0.29 apart, the array space of V1.b1 and Vn.b1
VIA_END     = 0.05
TOP_VIA     = 0.42
TOP_PITCH   = 0.84
TOP_ENCLOSE = 0.42     # TopMetal1 around TopVia1
SRC_ZONE    = 10.0     # source sheets below the row
DRN_ZONE    = 2.5      # drain stripes above the row
STRAP_SPLIT = 1.25     # Metal5 straps meet under the row's middle
M5_GAP      = 0.6      # M5.f, straps wider than 5 um
SHEET_GAP   = 0.24
TM1_GAP     = 1.7      # TopMetal1 space is 1.64
VS_BAR      = 2.0
VS_GAP      = 0.6
TAB         = 2.5      # DRN pin tab beyond the drain strap
LIFT        = 1.0      # gate bar raised for two more Via1 rows on every column


# ==============================================================================
# PCell helper, run by KLayout's Python
# ==============================================================================
def make_pcell(name, params, out):
    sys.path += [KIT_PYTHON, KIT_PYTHON + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", params)
    top = layout.create_cell("device")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)


def render(gds, png, size=(900, 1300)):
    import pya

    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *size)


# ==============================================================================
# Layout, run by the project's Python with gdstk
# ==============================================================================
def compensation_size():
    """Side of the OTA's MIM capacitor, read from its schematic."""
    text = (ROOT / "spice" / "ota.spice").read_text()
    match = re.search(r"^xcc\s.*cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text, re.M)
    if not match:
        raise SystemExit("ota.spice: no cap_cmim xcc with w and l in um")
    return float(match.group(1)), float(match.group(2))


class Core:
    def __init__(self, cache, name="sense_core"):
        import gdstk
        self.gdstk = gdstk
        self.cache = cache
        self.cell = gdstk.Cell(name)
        self.exports = []          # (net, y, layer, x_left_of_row)
        self.columns = []          # (net, x) of strapped diffusion columns
        self.trunk_x = {}

    # --------------------------------------------------------------------------
    # Drawing primitives
    # --------------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)),
                                           (max(x0, x1), max(y0, y1)),
                                           layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def device(self, name, params, x, y):
        path = self.cache / f"{name}.gds"
        if not path.exists():
            helper = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
            subprocess.run([helper, __file__, "--pcell", params["cell"],
                            json.dumps(params["values"]), str(path)], check=True)
        library = self.gdstk.read_gds(str(path))
        source = [c for c in library.top_level() if c.name == "device"][0]
        for polygon in source.polygons:
            # pins and labels of the kit cell are dropped; ports are labelled here
            if polygon.datatype == 2:
                continue
            copy = polygon.copy()
            copy.translate(x, y)
            self.cell.add(copy)

    # --------------------------------------------------------------------------
    # Row of fingers
    # --------------------------------------------------------------------------
    def row(self, kind, width, length, segments, x, y, tracks, top=None,
            bottom=None, tap=None, strapped=(), lift=0.0):
        """Segments of shared-diffusion fingers, with the net of every column and gate.

        Columns of a strapped net get wide Metal1 and are listed in
        self.columns for their via stack; their bars and taps are not routed
        to the channel. Lift moves the top gate bar up, so that strapped
        columns reach past the diffusion for more Via1 cuts.
        """
        pitch = length + 0.38
        left = x
        for columns, gates in segments:
            fingers = len(gates)
            assert len(columns) == fingers + 1
            name = f"{kind}_{width:g}_{length:g}_{fingers}"
            self.device(name, {"cell": "pmosHV" if kind == "p" else "nmosHV",
                               "values": {"w": f"{width * fingers:g}u",
                                          "l": f"{length:g}u", "ng": fingers}}, x, y)

            for index, net in enumerate(columns):
                centre = x + 0.15 + index * pitch
                low = y - BAR_HIGH if net == bottom else y
                if net in strapped:
                    self.rect(METAL1, centre - STRAP_M1 / 2, low, centre + STRAP_M1 / 2,
                              y + width + lift)
                    self.columns.append((net, centre))
                    continue
                self.rect(METAL1, centre - COLUMN_M1 / 2, low, centre + COLUMN_M1 / 2, y + width)
                if net != bottom:
                    self.square(VIA1, centre, y + tracks[net], VIA)

            for index, net in enumerate(gates):
                x0 = x + 0.34 + index * pitch
                if net == top:
                    self.rect(GATPOLY, x0, y + width, x0 + length, y + width + lift + POLY_REACH)
                    self.poly_contacts(x0, length, y + width + lift + CONTACT_LOW)
                elif net == bottom:
                    self.rect(GATPOLY, x0, y - POLY_REACH, x0 + length, y)
                    self.poly_contacts(x0, length, y - CONTACT_LOW - CONTACT)
                else:
                    raise SystemExit(f"gate net {net} has no bar")
            x += fingers * pitch + 0.30 + SEGMENT_GAP
        right = x - SEGMENT_GAP

        for net, offset in tracks.items():
            self.rect(METAL2, left, y + offset - TRACK / 2, right, y + offset + TRACK / 2)
            self.exports.append((net, y + offset, METAL2, left))
        if top:
            self.rect(METAL1, left, y + width + lift + BAR_LOW, right, y + width + lift + BAR_HIGH)
            if top not in strapped:
                self.exports.append((top, y + width + lift + (BAR_LOW + BAR_HIGH) / 2, METAL1, left))
        if bottom and bottom != tap:
            self.rect(METAL1, left, y - BAR_HIGH, right, y - BAR_LOW)
            if bottom not in strapped:
                self.exports.append((bottom, y - (BAR_LOW + BAR_HIGH) / 2, METAL1, left))
        if tap:
            self.tap(kind, left, right, y, tap, merged=(bottom == tap),
                     routed=(tap not in strapped))
        return right

    def poly_contacts(self, x0, length, y0):
        count = max(1, int((length - 0.14 + 0.2) // 0.36))
        span = count * CONTACT + (count - 1) * 0.2
        start = x0 + (length - span) / 2
        for k in range(count):
            cx = start + k * 0.36
            self.rect(CONT, cx, y0, cx + CONTACT, y0 + CONTACT)

    def tap(self, kind, left, right, y, net, merged, routed=True):
        """Well or substrate tie strip under a row, with its Metal1."""
        low, high = y - TAP_HIGH, y - TAP_LOW
        self.rect(ACTIV, left, low, right, high)
        if kind == "n":
            self.rect(PSD, left - 0.03, low - 0.03, right + 0.03, high + 0.03)
        centre = (low + high) / 2
        cx = left + 0.12
        while cx + 0.12 + CONTACT <= right:
            self.rect(CONT, cx, centre - CONTACT / 2, cx + CONTACT, centre + CONTACT / 2)
            cx += 0.5
        if merged:
            self.rect(METAL1, left, centre - 0.15, right, y - BAR_LOW)
        else:
            self.rect(METAL1, left, centre - 0.15, right, centre + 0.15)
        if routed:
            self.exports.append((net, centre, METAL1, left))

    # --------------------------------------------------------------------------
    # Via arrays and straps
    # --------------------------------------------------------------------------
    def via_pair(self, layer, centre, low, high):
        """Two via columns between low and high, on rows shared by every stripe."""
        row = math.ceil((low + VIA_END) / VIA_PITCH - 1e-6)
        while row * VIA_PITCH + VIA + VIA_END <= high + 1e-6:
            bottom = row * VIA_PITCH
            for side in (-VIA_OFFSET, VIA_OFFSET):
                self.rect(layer, centre + side - VIA / 2, bottom, centre + side + VIA / 2, bottom + VIA)
            row += 1

    def stripe(self, centre, low, high, layers=(METAL2, METAL3, METAL4)):
        """Column stripe on several metals, joined along its whole length."""
        cuts = {METAL3: VIA2, METAL4: VIA3, METAL5: VIA4}
        for index, layer in enumerate(layers):
            self.rect(layer, centre - STRIPE / 2, low, centre + STRIPE / 2, high)
            if index:
                self.via_pair(cuts[layer], centre, low, high)

    def top_vias(self, x0, y0, x1, y1):
        """TopVia1 array joining a Metal5 strap to the TopMetal1 strap over it."""
        low = x0 + TOP_ENCLOSE
        columns = int((x1 - TOP_ENCLOSE - low - TOP_VIA) // TOP_PITCH) + 1
        rows = int((y1 - TOP_ENCLOSE - (y0 + TOP_ENCLOSE) - TOP_VIA) // TOP_PITCH) + 1
        start_x = low + (x1 - TOP_ENCLOSE - low - TOP_VIA - (columns - 1) * TOP_PITCH) / 2
        start_y = y0 + TOP_ENCLOSE
        for i in range(columns):
            for j in range(rows):
                cx = round(start_x + i * TOP_PITCH, 2)
                cy = start_y + j * TOP_PITCH
                self.rect(TOPVIA1, cx, cy, cx + TOP_VIA, cy + TOP_VIA)

    def pin(self, layer, text, label, x0, y0, x1, y1, at):
        self.rect(layer, x0, y0, x1, y1)
        self.cell.add(self.gdstk.Label(label, at, layer=text[0], texttype=text[1]))

    # --------------------------------------------------------------------------
    # Trunks in the routing channel
    # --------------------------------------------------------------------------
    def trunks(self, nets, ports, x0):
        for index, net in enumerate(nets):
            self.trunk_x[net] = x0 + index * TRUNK_PITCH
        span = {}
        for net, y, layer, left in self.exports:
            xt = self.trunk_x[net]
            if layer == METAL1:
                self.rect(METAL1, xt - 0.25, y - 0.13, left, y + 0.13)
                self.square(VIA1, xt, y, VIA)
                self.square(METAL2, xt, y, 0.4)
                self.square(VIA2, xt, y, VIA)
            elif layer == METAL2:
                self.rect(METAL2, xt - 0.25, y - TRACK / 2, left, y + TRACK / 2)
                self.square(VIA2, xt, y, VIA)
            else:
                self.square(VIA3, xt, y, VIA)
                self.square(METAL4, xt, y, 0.5)
                self.square(VIA4, xt, y, VIA)
                if layer == METAL5:
                    self.rect(METAL5, xt - 0.3, y - 0.5, left, y + 0.5)
                else:
                    # top plate: TopMetal1 out of the MIM, down to a Metal5 island
                    self.square(METAL5, xt, y, 0.8)
                    self.square(TOPVIA1, xt, y, 0.42)
                    self.rect(TOPMETAL1, xt - 1.0, y - 1.0, left + 1.0, y + 1.0)
            low, high = span.get(net, (y, y))
            span[net] = (min(low, y), max(high, y))
        for net, (low, high) in span.items():
            xt = self.trunk_x[net]
            self.rect(METAL3, xt - TRUNK / 2, low - 0.3, xt + TRUNK / 2, max(high + 0.3, low + 0.7))
        for net, label in ports.items():
            xt = self.trunk_x[net]
            low, _ = span[net]
            self.rect(M3_PIN, xt - TRUNK / 2, low - 0.3, xt + TRUNK / 2, low + 0.7)
            self.cell.add(self.gdstk.Label(label, (xt, low + 0.2),
                                           layer=M3_TEXT[0], texttype=M3_TEXT[1]))
        return span

    def region(self, layer, box, margin):
        (x0, y0), (x1, y1) = box
        self.rect(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def write(self, out):
        library = self.gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        out.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(out))
        (xa, ya), (xb, yb) = self.cell.bounding_box()
        print(f"{self.cell.name}: {xb - xa:.1f} x {yb - ya:.1f} um -> {out}")


# ==============================================================================
# Floorplan
# ==============================================================================
def interleave(pattern, drains, source):
    """Diffusion columns of a row of finger pairs that share their drains."""
    columns = [source]
    for key in pattern:
        columns += [drains[key], source]
    return columns


def build(out):
    cache = out.parent / "pcells"
    cache.mkdir(parents=True, exist_ok=True)
    core = Core(cache)

    nets = ["VSS", "VIN", "GATE", "DRN", "VS", "SNS", "MCG", "OUT", "IB",
            "NB", "PC", "TAIL", "FOLDP", "FOLDN", "MIRC", "MIRP", "MIRN"]
    ports = {"VIN": "VIN", "VSS": "VSS", "GATE": "GATE",
             "SNS": "SNS", "IB": "IOTA", "OUT": "OTAOUT", "MCG": "MCG"}
    x = len(nets) * TRUNK_PITCH + 3.0
    y = 2.0
    boxes = {}

    def advance(width):
        nonlocal y
        y += width + ROW_GAP + TAP_HIGH

    # --------------------------------------------------------------------------
    # NMOS: mirror, cascodes, bias, tail, input pair
    # --------------------------------------------------------------------------
    y += TAP_HIGH
    start = y

    # mirror pair around a shared source
    right = core.row("n", 6, 8, [(["MIRP", "VSS", "MIRN"], ["MIRP", "MIRP"])], x, y,
                     {"MIRP": 1.5, "MIRN": 4.0}, top="MIRP", bottom="VSS", tap="VSS")
    advance(6)
    core.row("n", 10, 4, [(["MIRP", "MIRC"], ["MIRC"]), (["MIRN", "OUT"], ["MIRC"])], x, y,
             {"MIRP": 1.5, "MIRC": 3.8, "MIRN": 6.1, "OUT": 8.4}, top="MIRC", tap="VSS")
    advance(10)
    core.row("n", 3, 4, [(["NB", "VSS", "PC"], ["NB", "NB"])], x, y,
             {"NB": 0.9, "PC": 2.1}, top="NB", bottom="VSS", tap="VSS")
    advance(3)
    core.row("n", 6, 4, [(["VSS", "TAIL", "VSS"], ["NB", "NB"])], x, y,
             {"TAIL": 3.0}, top="NB", bottom="VSS", tap="VSS")
    advance(6)

    # input pair in common centroid over four rows of ten drain-sharing pairs
    pair = {"A": "FOLDP", "B": "FOLDN"}
    gate = {"A": "DRN", "B": "VS"}
    for pattern in ["ABBAABBAAB", "BAABBAABBA", "BAABBAABBA", "ABBAABBAAB"]:
        columns = interleave(pattern, pair, "TAIL")
        gates = [gate[key] for key in pattern for _ in range(2)]
        right = max(right, core.row("n", 10, 4, [(columns, gates)], x, y,
                                    {"TAIL": 2.0, "FOLDP": 5.0, "FOLDN": 8.0},
                                    top="DRN", bottom="VS", tap="VSS"))
        advance(10)
    boxes["nmos"] = ((x, start - TAP_HIGH), (right, y - ROW_GAP - TAP_HIGH + POLY_REACH))

    # --------------------------------------------------------------------------
    # PMOS on VIN: fold sources, cascodes, bias diode, MC
    # --------------------------------------------------------------------------
    y += 4.0
    start = y
    right = x
    drains = {"P": "FOLDP", "N": "FOLDN", "B": "IB", "C": "NB"}
    for pattern in ["BPNPCNPNB", "BNPNCPNPB"]:
        columns = interleave(pattern, drains, "VIN")
        right = max(right, core.row("p", 10, 8, [(columns, ["IB"] * len(columns[1:]))], x, y,
                                    {"FOLDP": 1.5, "FOLDN": 3.8, "IB": 6.1, "NB": 8.4},
                                    top="IB", bottom="VIN", tap="VIN"))
        advance(10)
    core.row("p", 10, 2, [(["FOLDP", "MIRC", "FOLDP"], ["PC", "PC"]),
                          (["FOLDN", "OUT", "FOLDN"], ["PC", "PC"])], x, y,
             {"FOLDP": 1.5, "FOLDN": 3.8, "MIRC": 6.1, "OUT": 8.4}, top="PC", tap="VIN")
    advance(10)
    core.row("p", 4, 8, [(["PC", "VIN"], ["PC"])], x, y,
             {"PC": 2.0}, top="PC", bottom="VIN", tap="VIN")
    advance(4)
    boxes["pmos"] = ((x, start - TAP_HIGH), (right, y - ROW_GAP - TAP_HIGH + POLY_REACH))

    # --------------------------------------------------------------------------
    # Replica among its main units, with edge dummies
    # --------------------------------------------------------------------------
    # The row has 27 drain-sharing pairs. The replica holds pairs 4, 13 and 22,
    # so its centroid is the row's centre. Two dummies tied to SRC close each end.
    pattern = ["R" if k in (4, 13, 22) else "M" for k in range(27)]
    columns = ["SRC", "SRC"] + interleave(pattern, {"R": "VS", "M": "DRN"}, "SRC") + ["SRC", "SRC"]
    gates = ["SRC", "SRC"] + ["GATE"] * 54 + ["SRC", "SRC"]

    src_low = y - 1.0
    row_y = src_low + SRC_ZONE
    split = row_y + STRAP_SPLIT
    drn_high = row_y + 2.5 + DRN_ZONE
    right = core.row("p", 2.5, 0.5, [(columns, gates)], x, row_y, {},
                     top="GATE", bottom="SRC", tap="SRC", strapped={"SRC", "DRN", "VS"},
                     lift=LIFT)
    boxes["switch"] = ((x, row_y - TAP_HIGH), (right, row_y + 2.5 + LIFT + POLY_REACH))
    lanes = [column for _, column in core.columns]
    replica = [column for net, column in core.columns if net == "VS"]
    centre = replica[len(replica) // 2]
    left_edge, right_edge = x - 0.5, right + 0.5

    # Every column: Via1 pairs over the diffusion, then stripes on Metal2 to
    # Metal4. SRC stripes end in the source sheets below the row, DRN stripes
    # run up to the drain strap, and VS stripes pass it to bars of their own.
    vs_low = drn_high + VS_GAP
    vs_high = vs_low + VS_BAR
    for net, column in core.columns:
        core.via_pair(VIA1, column, row_y, row_y + 2.5 + LIFT)
        if net == "SRC":
            core.stripe(column, src_low, row_y + 2.5 + LIFT)
            core.via_pair(VIA4, column, src_low, split - M5_GAP / 2)
        elif net == "DRN":
            core.stripe(column, row_y, drn_high)
            core.via_pair(VIA4, column, split + M5_GAP / 2, drn_high)
        else:
            core.stripe(column, row_y, vs_high)

    # Source sheets on Metal2 to Metal5 under the whole row. The bottom bar
    # and the tap Metal1 give the source columns a second set of Via1 cuts.
    sheet_high = row_y - SHEET_GAP
    for layer in (METAL2, METAL3, METAL4):
        core.rect(layer, left_edge, src_low, right_edge, sheet_high)
    for lane in lanes:
        if lanes[0] < lane < lanes[-1]:
            core.via_pair(VIA1, lane, row_y - TAP_HIGH + 0.15, row_y - BAR_LOW)
        for cut in (VIA2, VIA3, VIA4):
            core.via_pair(cut, lane, src_low, sheet_high)

    # Metal5 and TopMetal1 straps of SRC and DRN
    core.rect(METAL5, left_edge, src_low, right_edge, split - M5_GAP / 2)
    core.rect(METAL5, left_edge, split + M5_GAP / 2, right_edge, drn_high)
    src_top = split - TM1_GAP / 2
    drn_bottom = split + TM1_GAP / 2
    for low, high in [(src_low, src_top), (drn_bottom, drn_high)]:
        core.rect(TOPMETAL1, left_edge, low, right_edge, high)
        core.top_vias(left_edge, low, right_edge, high)

    # SRC pin on the Metal2 sheet under the replica's middle column
    pin_y = sheet_high - 0.6
    core.pin(M2_PIN, M2_TEXT, "SRC", centre - 0.5, pin_y - 0.3, centre + 0.5, pin_y + 0.3,
             (centre, pin_y))

    # The DRN pin ends a tab off the drain strap's left end. The OTA's + input
    # is taken from the tab's end through one TopVia1, so no drain current
    # runs in its line.
    tab_end = left_edge - TAB
    sense = (drn_bottom + drn_high) / 2
    via_x = tab_end + TOP_ENCLOSE + TOP_VIA / 2
    core.rect(TOPMETAL1, tab_end, drn_bottom, left_edge, drn_high)
    core.square(TOPVIA1, via_x, sense, TOP_VIA)
    core.rect(METAL5, via_x - 0.5, sense - 0.5, via_x + 0.5, sense + 0.5)
    core.exports.append(("DRN", sense, METAL5, via_x))
    core.pin(TM1_PIN, TM1_TEXT, "DRN", tab_end, drn_bottom, tab_end + 1.0, drn_high,
             (via_x, sense))

    # VS bars over the drain strap join the replica's drain columns. MC's
    # source stripes and the OTA's - input meet the bars at the middle column
    # on wires of their own.
    pitch = 0.5 + 0.38
    bar_left = min(replica[0], centre - pitch) - STRIPE / 2
    bar_right = max(replica[-1], centre + pitch) + STRIPE / 2
    for layer in (METAL2, METAL3, METAL4):
        core.rect(layer, bar_left, vs_low, bar_right, vs_high)
    vs_sense = (vs_low + vs_high) / 2
    core.via_pair(VIA4, centre, vs_sense - 0.5, vs_sense + 0.5)
    core.rect(METAL5, centre - 0.5, vs_sense - 0.5, centre + 0.5, vs_sense + 0.5)
    core.exports.append(("VS", vs_sense, METAL5, centre))

    # --------------------------------------------------------------------------
    # MC over the replica's middle drain column, its sources strapped down
    # --------------------------------------------------------------------------
    mc_x = centre - 0.15 - pitch
    mc_y = vs_high + 3.0
    core.columns.clear()
    core.row("p", 5, 0.5, [(["VS", "SNS", "VS"], ["MCG", "MCG"])], mc_x, mc_y,
             {"SNS": 3.8}, top="MCG", tap="VIN", strapped={"VS"})
    for _, column in core.columns:
        core.via_pair(VIA1, column, mc_y, mc_y + 2.6)
        core.stripe(column, vs_low, mc_y + 2.6)
    boxes["mc"] = ((mc_x, mc_y - TAP_HIGH), (mc_x + 2 * pitch + 0.3, mc_y + 5 + POLY_REACH))
    y = mc_y + 5 + POLY_REACH

    # --------------------------------------------------------------------------
    # Compensation capacitor, VIN plate on Metal5
    # --------------------------------------------------------------------------
    side_w, side_l = compensation_size()
    y += 3.0
    cap_x = x + 2.0
    core.device(f"cmim_{side_w:g}_{side_l:g}",
                {"cell": "cmim", "values": {"w": f"{side_w:g}u", "l": f"{side_l:g}u"}},
                cap_x, y)
    core.exports.append(("VIN", y + 2.0, METAL5, cap_x))
    core.exports.append(("OUT", y + side_l - 3.0, TOPMETAL1, cap_x))

    # --------------------------------------------------------------------------
    # Wells, thick oxide and channel
    # --------------------------------------------------------------------------
    for name, box in boxes.items():
        core.region(TGO, box, 1.0)
        if name != "nmos":
            core.region(NWELL, box, 1.0)

    core.trunks(nets, ports, 1.0)

    core.write(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pcell", nargs=3, metavar=("CELL", "PARAMS", "OUT"))
    parser.add_argument("--png", nargs=2, metavar=("GDS", "PNG"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "sense_core.gds"))
    args = parser.parse_args()
    if args.pcell:
        make_pcell(args.pcell[0], json.loads(args.pcell[1]), args.pcell[2])
    elif args.png:
        render(*args.png)
    else:
        build(pathlib.Path(args.out))


if __name__ == "__main__":
    main()
