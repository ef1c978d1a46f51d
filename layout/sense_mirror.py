#!/usr/bin/env python3
# ==============================================================================
# sense_mirror.py  common-centroid layout of the sense mirror
# ==============================================================================

import argparse
import pathlib

from sense_core import (METAL2, METAL3, M3_PIN, M3_TEXT, POLY_REACH, ROOT, ROW_GAP,
                        SEGMENT_GAP, TAP_HIGH, TGO, TRUNK_PITCH, VIA, VIA1, VIA2, Core,
                        interleave, render)

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# A input, B ISENSE, C CMP. Every row is a palindrome and the outer rows are
# equal, so the three branches share the centre of the array. The cascode rows
# repeat the pattern of the mirror rows.
#
# Every unit has a diffusion of its own. A three-finger unit ends on VSS at one
# side and on its drain at the other, so units could share diffusion only in
# pairs of one branch, and 15 pairs a branch have no common centroid.
ROWS = ["BABABAB", "ABACABA", "BABABAB"]

MIRROR_DRAIN   = {"A": "XIN", "B": "XIS", "C": "XCM"}
CASCODE_SOURCE = {"A": "XIN", "B": "XIS", "C": "XCM"}
CASCODE_DRAIN  = {"A": "SNS", "B": "XPR", "C": "CMP"}

FINGER      = 8.0      # finger width of mirror and cascode
MIRROR_L    = 8.0
MIRROR_NG   = 3
CASCODE_L   = 4.0
CASCODE_NG  = 6

# ------------------------------------------------------------------------------
# VSS strap of the mirror rows
# ------------------------------------------------------------------------------
STRAP_LOW   = 0.4      # M2 strap over the lower part of every mirror row
STRAP_HIGH  = 3.2
VIA_FIRST   = 0.6
VIA_PITCH   = 0.48     # array spacing V1.b1 and Vn.b1
VIA_COUNT   = 6

NETS = ["VSS", "VIN", "SNS", "NCAS", "ISENSE", "CMP", "XIN", "XIS", "XCM", "XPR"]
PORTS = {"VIN": "VIN", "SNS": "SNS", "NCAS": "NCAS", "ISENSE": "ISENSE", "CMP": "CMP"}


# ==============================================================================
# Segments
# ==============================================================================
def mirror_segments(pattern):
    """Units of one mirror row, drawn as mirror images on either side of the centre."""
    middle = len(pattern) // 2
    segments = [(["VSS", "VSS"], ["VSS"])]
    for index, key in enumerate(pattern):
        drain = MIRROR_DRAIN[key]
        columns = ["VSS", drain] * 2
        if index > middle:
            columns.reverse()
        segments.append((columns, ["SNS"] * MIRROR_NG))
    segments.append((["VSS", "VSS"], ["VSS"]))
    return segments


def cascode_segments(pattern):
    segments = [(["VSS", "VSS"], ["VSS"])]
    for key in pattern:
        columns = interleave(key * (CASCODE_NG // 2), {key: CASCODE_DRAIN[key]},
                             CASCODE_SOURCE[key])
        segments.append((columns, ["NCAS"] * CASCODE_NG))
    segments.append((["VSS", "VSS"], ["VSS"]))
    return segments


def present(tracks, segments):
    """The tracks of the nets that a row's columns hold. A track runs the whole row, so
    a row without the CMP unit carries no CMP or XCM track, which keeps the
    comparator's input light."""
    nets = {name for columns, _ in segments for name in columns}
    return {net: offset for net, offset in tracks.items() if net in nets}


def column_x(x, length, segments, net):
    """Centres of the diffusion columns of one net, at the PCell's finger pitch."""
    pitch = length + 0.38
    found = []
    for columns, gates in segments:
        found += [x + 0.15 + k * pitch for k, name in enumerate(columns) if name == net]
        x += len(gates) * pitch + 0.30 + SEGMENT_GAP
    return found


# ==============================================================================
# Floorplan
# ==============================================================================
def build(out):
    import gdstk

    cache = out.parent / "pcells"
    cache.mkdir(parents=True, exist_ok=True)
    mirror = Core(cache, "sense_mirror")

    x = len(NETS) * TRUNK_PITCH + 3.0
    y = 2.0 + TAP_HIGH
    start = y
    right = x

    def advance(width):
        nonlocal y
        y += width + ROW_GAP + TAP_HIGH

    # --------------------------------------------------------------------------
    # Mirror rows on the VSS strap
    # --------------------------------------------------------------------------
    straps = []
    for pattern in ROWS:
        segments = mirror_segments(pattern)
        right = max(right, mirror.row("n", FINGER, MIRROR_L, segments, x, y,
                                      present({"XIN": 4.2, "XIS": 5.6, "XCM": 7.0}, segments),
                                      top="SNS", bottom="VSS", tap="VSS"))
        for column in column_x(x, MIRROR_L, segments, "VSS"):
            for k in range(VIA_COUNT):
                mirror.square(VIA1, column, y + VIA_FIRST + k * VIA_PITCH, VIA)
                mirror.square(VIA2, column, y + VIA_FIRST + k * VIA_PITCH, VIA)
        straps.append((y + STRAP_LOW, y + STRAP_HIGH))
        mirror.exports.append(("VSS", y + (STRAP_LOW + STRAP_HIGH) / 2, METAL2, x))
        advance(FINGER)

    for low, high in straps:
        mirror.rect(METAL2, x, low, right, high)
    plate = (straps[0][0], straps[-1][1])
    mirror.rect(METAL3, x, plate[0], right, plate[1])

    # --------------------------------------------------------------------------
    # Cascode rows
    # --------------------------------------------------------------------------
    for pattern in ROWS:
        segments = cascode_segments(pattern)
        right = max(right, mirror.row("n", FINGER, CASCODE_L, segments, x, y,
                                      present({"XIN": 0.6, "XIS": 1.9, "XCM": 3.2,
                                               "SNS": 4.5, "XPR": 5.8, "CMP": 7.1}, segments),
                                      top="NCAS", bottom="VSS", tap="VSS"))
        advance(FINGER)

    # --------------------------------------------------------------------------
    # ISENSE protection device
    # --------------------------------------------------------------------------
    mirror.row("n", 10, 1, [(["ISENSE", "XPR", "ISENSE"], ["VIN", "VIN"])], x, y,
               {"ISENSE": 3.0, "XPR": 6.0}, top="VIN", tap="VSS")
    advance(10)

    mirror.region(TGO, ((x, start - TAP_HIGH), (right, y - ROW_GAP - TAP_HIGH + POLY_REACH)), 1.0)
    mirror.trunks(NETS, PORTS, 1.0)

    # VSS pin on the plate
    mirror.rect(M3_PIN, x + 1.0, plate[0], x + 3.0, plate[0] + 2.0)
    mirror.cell.add(gdstk.Label("VSS", (x + 2.0, plate[0] + 1.0),
                                layer=M3_TEXT[0], texttype=M3_TEXT[1]))

    mirror.write(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", nargs=2, metavar=("GDS", "PNG"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "sense_mirror.gds"))
    args = parser.parse_args()
    if args.png:
        render(*args.png, size=(1300, 560))
    else:
        build(pathlib.Path(args.out))


if __name__ == "__main__":
    main()
