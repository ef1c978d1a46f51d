#!/usr/bin/env python3
# ==============================================================================
# double_straps.py  doubles every strap resistor of a switch_array copy
# ==============================================================================
"""Rewrite a copy of switch_array.spice with each rsrc and rdrn value doubled.

Fails unless it finds and doubles exactly the 34 strap segments.
"""

import pathlib
import re
import sys

SEGMENTS = 34
LINE = re.compile(r"^(r(?:src|drn)\w*\s+\S+\s+\S+\s+)([0-9.]+)m(\s)", re.MULTILINE)


def double(text):
    count = 0

    def twice(match):
        nonlocal count
        count += 1
        return f"{match.group(1)}{2 * float(match.group(2)):.4g}m{match.group(3)}"

    result = LINE.sub(twice, text)
    if count != SEGMENTS:
        raise ValueError(f"found {count} strap segments, expected {SEGMENTS}")
    return result


def main():
    path = pathlib.Path(sys.argv[1])
    path.write_text(double(path.read_text()))


if __name__ == "__main__":
    main()
