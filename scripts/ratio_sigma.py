#!/usr/bin/env python3
# ==============================================================================
# ratio_sigma.py  replica-to-main ratio spread from sense_dc samples
# ==============================================================================
"""Print the spread of the sense slope over the mismatch samples of a run.

Usage: ratio_sigma.py RUN_SPEC_FOLDER

RUN_SPEC_FOLDER is a sign-off run's spec folder. Every sense_dc/*_sample_*
folder must hold a post.log with a slope_ua_per_ma line. The slope is the
replica-to-main current ratio times 1000, so its relative sigma is the
ratio's.
"""

import math
import pathlib
import re
import sys

LINE = re.compile(r"^slope_ua_per_ma = ([-+0-9.eE]+)$", re.M)


class RatioError(Exception):
    """The samples cannot give a spread."""


def slope(post_log):
    if not post_log.exists():
        raise RatioError(f"{post_log}: missing")
    found = LINE.findall(post_log.read_text())
    if len(found) != 1:
        raise RatioError(f"{post_log}: {len(found)} slope lines where one was expected")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise RatioError(f"{post_log}: slope {value}")
    return value


def spread(spec_folder):
    folders = sorted(pathlib.Path(spec_folder).glob("sense_dc/*_sample_*"))
    if len(folders) < 2:
        raise RatioError(f"{spec_folder}: {len(folders)} sense_dc samples, at least 2 needed")
    slopes = [slope(folder / "post.log") for folder in folders]
    mean = sum(slopes) / len(slopes)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in slopes) / (len(slopes) - 1))
    return len(slopes), mean, sigma


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        count, mean, sigma = spread(argv[0])
    except (RatioError, ValueError) as error:
        print(f"ratio_sigma: {error}", file=sys.stderr)
        return 1
    print(f"samples = {count}")
    print(f"slope_mean_ua_per_ma = {mean:.6g}")
    print(f"ratio_sigma_pct = {100 * sigma / mean:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
