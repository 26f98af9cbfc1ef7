"""Technology description the checks need: manufacturing grid, sites, router tracks, optional pin
grid and template numbers, tap-cell policy and relaxed rules.

Sources: a cell-template TOML (tech/template.toml of this project), a technology LEF (.tlef/.lef:
SITE and LAYER PITCH/OFFSET), plus SITE statements of the cell LEF itself."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field

from .lef import parse_lef, LefError


class TechError(Exception):
    pass


@dataclass
class Tech:
    source: str = "(defaults)"
    grid: float = 0.005
    sites: dict = field(default_factory=dict)           # name -> (w, h)
    tracks: dict = field(default_factory=dict)          # layer -> (xoff, xpitch, yoff, ypitch)
    pin_grid: dict | None = None                        # layer, x_offset, x_pitch, y_offset, y_pitch, landing, j_min, j_max
    relaxed: dict | None = None                         # layer-group -> um
    double_contacts: bool = False
    tap_pattern: str = r"tap(vpwrvgnd)?_\d+$|__tap_\d+$|_tap$"
    tap_pitch: float = 14.0                             # tap cells placed every tap_pitch um
    tap_reach: float = 15.0                             # Magic sky130A LU.2/LU.3: diffusion within 15 um of a tap
    template: dict = field(default_factory=dict)        # [well]/[implant]/[rails] numbers when known
    cell_height: float | None = None

    def default_site(self):
        if len(self.sites) == 1:
            return next(iter(self.sites.values()))
        return None


def load_tech(path: str | None, cell_lef=None) -> Tech:
    t = Tech()
    if cell_lef is not None:
        t.sites.update(cell_lef.sites)
        for k, v in cell_lef.tracks.items():
            t.tracks[k] = (v["offset"][0], v["pitch"][0], v["offset"][1], v["pitch"][1])
    if not path:
        return t
    t.source = path
    if path.endswith(".toml"):
        try:
            with open(path, "rb") as f:
                d = tomllib.load(f)
        except OSError as e:
            raise TechError(f"{path}: cannot read technology file ({e.strerror})")
        except tomllib.TOMLDecodeError as e:
            raise TechError(f"{path}: not valid TOML ({e})")
        lib = d.get("library", {})
        cell = d.get("cell", {})
        t.grid = float(lib.get("grid", t.grid))
        if "site_width" in cell and "height" in cell:
            t.sites[lib.get("site", "site")] = (float(cell["site_width"]), float(cell["height"]))
            t.cell_height = float(cell["height"])
        pg = d.get("pin_grid")
        if pg:
            t.pin_grid = dict(pg)
            t.tracks[pg.get("layer", "li1")] = (pg["x_offset"], pg["x_pitch"], pg["y_offset"], pg["y_pitch"])
        if "met1_pitch" in cell:
            off = cell.get("met1_offset", cell["met1_pitch"] / 2)
            t.tracks["met1"] = (off, cell["met1_pitch"], off, cell["met1_pitch"])
        rel = d.get("relaxed")
        if rel:
            t.relaxed = {k: float(v) for k, v in rel.items() if isinstance(v, (int, float)) and not isinstance(v, bool)}
            t.double_contacts = bool(rel.get("double_contacts", False))
        tap = d.get("tap", {})
        t.tap_pitch = float(tap.get("row_tap_pitch", t.tap_pitch))
        t.tap_reach = float(tap.get("magic_max_distance", t.tap_reach))
        if "cell_pattern" in tap:
            t.tap_pattern = tap["cell_pattern"]
        for sec in ("well", "implant", "rails", "npc", "bias", "tap"):
            if sec in d:
                t.template[sec] = d[sec]
    else:
        try:
            tl = parse_lef(path)
        except LefError as e:
            raise TechError(str(e))
        t.sites.update(tl.sites)
        for k, v in tl.tracks.items():
            t.tracks[k] = (v["offset"][0], v["pitch"][0], v["offset"][1], v["pitch"][1])
    return t
