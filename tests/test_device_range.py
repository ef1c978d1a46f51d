# ==============================================================================
# test_device_range.py  every MOS inside the hv model card's range
# ==============================================================================

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# header of the kit's hv parameter library: W per finger, L
WIDTH_UM = (0.30, 10.0)
LENGTH_UM = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def micrometres(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)(u|n|m|p)?", text)
    if not match:
        raise ValueError(f"unreadable size '{text}'")
    value = float(match.group(1))
    unit = match.group(2) or ""
    # a bare number is metres in SPICE
    return value * 1e6 if unit == "" else value * SCALE[unit]


def devices(text):
    """(name, model, width per finger, length) of every hv MOS instance."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        models = [f for f in fields if f in LENGTH_UM]
        if not models:
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{fields[0]}: no w or l")
        fingers = int(params.get("ng", "1"))
        found.append((fields[0], models[0], micrometres(params["w"]) / fingers,
                      micrometres(params["l"])))
    return found


def out_of_range(text):
    faults = []
    for name, model, width, length in devices(text):
        low, high = LENGTH_UM[model]
        if not WIDTH_UM[0] - 1e-9 <= width <= WIDTH_UM[1] + 1e-9:
            faults.append(f"{name}: {width:g} um a finger")
        if not low - 1e-9 <= length <= high + 1e-9:
            faults.append(f"{name}: L {length:g} um")
    return faults


# ------------------------------------------------------------------------------
# The project's blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(SPICE.glob("*.spice")), ids=lambda p: p.name)
def test_block_within_card(path):
    assert out_of_range(path.read_text()) == []


def test_blocks_hold_devices():
    assert sum(len(devices(p.read_text())) for p in SPICE.glob("*.spice")) > 100


# ------------------------------------------------------------------------------
# The reader itself
# ------------------------------------------------------------------------------

def test_reader_known_sizes():
    text = ("xa d g s b sg13_hv_pmos w=20u l=0.5u ng=2   ; 10 um fingers\n"
            "xb d g s b sg13_hv_nmos w=300n l=10u\n")
    assert devices(text) == [("xa", "sg13_hv_pmos", 10.0, 0.5), ("xb", "sg13_hv_nmos", 0.3, 10.0)]
    assert out_of_range(text) == []


@pytest.mark.parametrize("line, fault", [
    ("xa d g s b sg13_hv_nmos w=24u l=8u ng=1", "xa: 24 um a finger"),
    ("xa d g s b sg13_hv_nmos w=2u l=60u", "xa: L 60 um"),
    ("xa d g s b sg13_hv_nmos w=2u l=0.4u", "xa: L 0.4 um"),
    ("xa d g s b sg13_hv_pmos w=0.2u l=1u", "xa: 0.2 um a finger"),
    ("xa d g s b\n+ sg13_hv_pmos w=40u l=1u ng=2", "xa: 20 um a finger"),
])
def test_reader_flags_outside(line, fault):
    assert out_of_range(line) == [fault]


def test_reader_fails_on_garbled_size():
    with pytest.raises(ValueError):
        out_of_range("xa d g s b sg13_hv_nmos w=2x l=1u")
    with pytest.raises(ValueError):
        out_of_range("xa d g s b sg13_hv_nmos l=1u")
