#!/usr/bin/env python3
# ==============================================================================
# sense_core.py  common-centroid layout of the sense core
# ==============================================================================

import argparse
import json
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


def render(gds, png):
    import pya

    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1300)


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
    def __init__(self, cache):
        import gdstk
        self.gdstk = gdstk
        self.cache = cache
        self.cell = gdstk.Cell("sense_core")
        self.exports = []          # (net, y, layer, x_left_of_row)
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
            bottom=None, tap=None):
        """Segments of shared-diffusion fingers, with the net of every column and gate."""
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
                self.rect(METAL1, centre - COLUMN_M1 / 2, low, centre + COLUMN_M1 / 2, y + width)
                if net != bottom:
                    self.square(VIA1, centre, y + tracks[net], VIA)

            for index, net in enumerate(gates):
                x0 = x + 0.34 + index * pitch
                if net == top:
                    self.rect(GATPOLY, x0, y + width, x0 + length, y + width + POLY_REACH)
                    self.poly_contacts(x0, length, y + width + CONTACT_LOW)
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
            self.rect(METAL1, left, y + width + BAR_LOW, right, y + width + BAR_HIGH)
            self.exports.append((top, y + width + (BAR_LOW + BAR_HIGH) / 2, METAL1, left))
        if bottom and bottom != tap:
            self.rect(METAL1, left, y - BAR_HIGH, right, y - BAR_LOW)
            self.exports.append((bottom, y - (BAR_LOW + BAR_HIGH) / 2, METAL1, left))
        if tap:
            self.tap(kind, left, right, y, tap, merged=(bottom == tap))
        return right

    def poly_contacts(self, x0, length, y0):
        count = max(1, int((length - 0.14 + 0.2) // 0.36))
        span = count * CONTACT + (count - 1) * 0.2
        start = x0 + (length - span) / 2
        for k in range(count):
            cx = start + k * 0.36
            self.rect(CONT, cx, y0, cx + CONTACT, y0 + CONTACT)

    def tap(self, kind, left, right, y, net, merged):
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
        self.exports.append((net, centre, METAL1, left))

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
    import gdstk

    cache = out.parent / "pcells"
    cache.mkdir(parents=True, exist_ok=True)
    core = Core(cache)

    nets = ["VSS", "VIN", "SRC", "GATE", "DRN", "VS", "SNS", "MCG", "OUT", "IB",
            "NB", "PC", "TAIL", "FOLDP", "FOLDN", "MIRC", "MIRP", "MIRN"]
    ports = {"VIN": "VIN", "VSS": "VSS", "SRC": "SRC", "DRN": "DRN", "GATE": "GATE",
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
    core.row("p", 5, 0.5, [(["VS", "SNS", "VS"], ["MCG", "MCG"])], x, y,
             {"VS": 1.5, "SNS": 3.5}, top="MCG", tap="VIN")
    advance(5)
    boxes["pmos"] = ((x, start - TAP_HIGH), (right, y - ROW_GAP - TAP_HIGH + POLY_REACH))

    # --------------------------------------------------------------------------
    # Replica among its main units, with edge dummies
    # --------------------------------------------------------------------------
    # The row has 27 drain-sharing pairs. The replica holds pairs 4, 13 and 22,
    # so its centroid is the row's centre. Two dummies tied to SRC close each end.
    y += 4.0
    start = y
    pattern = ["R" if k in (4, 13, 22) else "M" for k in range(27)]
    columns = ["SRC", "SRC"] + interleave(pattern, {"R": "VS", "M": "DRN"}, "SRC") + ["SRC", "SRC"]
    gates = ["SRC", "SRC"] + ["GATE"] * 54 + ["SRC", "SRC"]
    right = core.row("p", 2.5, 0.5, [(columns, gates)], x, y,
                     {"DRN": 0.75, "VS": 1.75}, top="GATE", bottom="SRC", tap="SRC")
    advance(2.5)
    boxes["switch"] = ((x, start - TAP_HIGH), (right, y - ROW_GAP - TAP_HIGH + POLY_REACH))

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

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core.cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (xa, ya), (xb, yb) = core.cell.bounding_box()
    print(f"sense_core: {xb - xa:.1f} x {yb - ya:.1f} um -> {out}")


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
