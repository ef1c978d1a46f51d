#!/usr/bin/env python3
# ==============================================================================
# unit.py  run one block testbench at one corner
# ==============================================================================
"""Run a block testbench (benches/unit/*.sp) in plain ngspice at one corner.

The deck names the block files it needs on a line '* uses: ota sense_core'.
The run folder is build/unit/<deck>_<corner>/, and the ngspice log is printed.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {
    "tt":      ("tt", "typ", 3.3, 27, 1.2),
    "ss_hot":  ("ss", "wcs", 3.0, 85, 1.08),
    "ss_cold": ("ss", "wcs", 3.0, -40, 1.08),
    "ff_cold": ("ff", "bcs", 3.6, -40, 1.32),
    "ff_hot":  ("ff", "bcs", 3.6, 85, 1.32),
}


def header(corner, mismatch_seed):
    process, passive, vdd, temp, dvdd = CORNERS[corner]
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    suffix = "_mismatch" if mismatch_seed else ""
    lines = [
        f"* unit run at {corner}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{passive}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{passive}{suffix}",
        f".option seed={mismatch_seed or 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param dvdd={dvdd}",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed, 0 for none")
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("unit: PDK_ROOT is not set")

    deck = pathlib.Path(args.deck).resolve()
    text = deck.read_text()
    title, _, body = text.partition("\n")
    uses = re.findall(r"^\*[ \t]*uses:[ \t]*(.*)$", text, re.MULTILINE)
    blocks = " ".join(uses).split()

    tag = f"{deck.stem}_{args.corner}" + (f"_s{args.seed}" if args.seed else "")
    folder = ROOT / "build" / "unit" / tag
    folder.mkdir(parents=True, exist_ok=True)
    init = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")

    # Project-relative includes, as signoff resolves them
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: match[1] + str(ROOT / match[2]),
                  body, flags=re.MULTILINE | re.IGNORECASE)
    lines = [title] + header(args.corner, args.seed)
    lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in blocks]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + body)
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    print(result.stdout[-6000:])
    failed = r"^\s*Error|simulation\(s\) aborted|doAnalyses|^\s*meas\S*\s.*failed"
    if result.returncode != 0 or re.search(failed, result.stdout + result.stderr,
                                           re.MULTILINE | re.IGNORECASE):
        sys.exit(f"unit: ngspice failed, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
