"""Load tech/template.toml (the single source of truth for template numbers)."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TECH = ROOT / "tech"


def load(path=TECH / "template.toml"):
    with open(path, "rb") as f:
        return tomllib.load(f)


T = load()
GRID = T["library"]["grid"]


def snap(v):
    """Round to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


def on_grid(v):
    return abs(v / GRID - round(v / GRID)) < 1e-6


HEIGHT = T["cell"]["height"]
SITE = T["cell"]["site_width"]

# GDS layer map of sky130 (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16),
    "nsdm": (93, 44), "psdm": (94, 20),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
}
