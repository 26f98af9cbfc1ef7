"""GDS loading (klayout.db) and the per-cell geometry and connectivity model the checks share."""
from __future__ import annotations

import os
from dataclasses import dataclass, field

import klayout.db as db
import networkx as nx

from .layers import LAYERS, LABEL_LAYERS, BOUNDARY_LAYERS


class GdsError(Exception):
    pass


def load_gds(path: str) -> db.Layout:
    if not os.path.exists(path):
        raise GdsError(f"{path}: GDS file does not exist")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError with its own text
        raise GdsError(f"{path}: unreadable GDS ({str(e).splitlines()[0]})")
    return ly


def um(v_dbu: int, dbu: float) -> float:
    return round(v_dbu * dbu, 6)


class CellGeom:
    """Flattened per-layer Regions (dbu) and text labels of one cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.dbu = layout.dbu
        self._r = {}
        self.raw = {}          # unmerged (for grid checks)
        for name, (l, d) in LAYERS.items():
            li = layout.find_layer(l, d)
            if li is None:
                r = db.Region()
            else:
                r = db.Region(cell.begin_shapes_rec(li))
            self.raw[name] = r
        self.labels = []       # (text, layer name, x dbu, y dbu)
        self.label_top = []    # parallel to labels: True when the label is a shape of this cell itself
        for metal, lds in LABEL_LAYERS.items():
            for (l, d) in lds:
                li = layout.find_layer(l, d)
                if li is None:
                    continue
                it = cell.begin_shapes_rec(li)
                it.shape_flags = db.Shapes.STexts
                while not it.at_end():
                    s = it.shape()
                    tr = it.trans()
                    p = tr * s.text.trans.disp
                    self.labels.append((s.text.string, metal, p.x, p.y))
                    self.label_top.append(it.cell_index() == cell.cell_index())
                    it.next()
        self.boundary = None
        for b in BOUNDARY_LAYERS:
            r = self.raw[b]
            if not r.is_empty():
                self.boundary = r.bbox()
                self.boundary_layer = b
                break

    def r(self, name) -> db.Region:
        if name not in self._r:
            if name == "difftap":
                self._r[name] = (self.raw["diff"] + self.raw["tap"]).merged()
            elif name == "sd":          # source/drain conductor: diff outside gates
                self._r[name] = (self.raw["diff"] - self.raw["poly"]).merged()
            else:
                self._r[name] = self.raw[name].merged()
        return self._r[name]

    def u(self, v: float) -> int:
        return int(round(v / self.dbu))

    def xy(self, p) -> tuple:
        return (um(p.x, self.dbu), um(p.y, self.dbu))


# conductors and the cuts between them
CONDUCTORS = ["sd", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "met5"]
CUT_LINKS = {"licon1": (["sd", "tap", "poly"], "li1"), "mcon": (["li1"], "met1"), "via": (["met1"], "met2"),
             "via2": (["met2"], "met3"), "via3": (["met3"], "met4"), "via4": (["met4"], "met5")}


@dataclass
class Net:
    graph: nx.Graph
    polys: dict               # node -> klayout Polygon ; node = (layer, index)
    cuts: dict                # cut id -> (cut layer, Box)
    label_nets: dict          # label text -> set of components (frozenset of nodes)
    comp_of: dict             # node -> component index
    components: list


def _index(polys):
    return [(p.bbox(), p) for p in polys]


def connectivity(g: CellGeom) -> Net:
    G = nx.Graph()
    polys = {}
    idx = {}
    for L in CONDUCTORS:
        lst = list(g.r(L).each())
        idx[L] = _index(lst)
        for k, p in enumerate(lst):
            polys[(L, k)] = p
            G.add_node((L, k))
    cuts = {}
    cid = 0
    for cut, (lows, up) in CUT_LINKS.items():
        for cp in g.r(cut).each():
            cb = cp.bbox()
            cr = db.Region(cp)
            hit_low, hit_up = [], []
            for L in lows:
                for k, (bb, p) in enumerate(idx[L]):
                    if bb.overlaps(cb) and not (db.Region(p) & cr).is_empty():
                        hit_low.append((L, k))
            for k, (bb, p) in enumerate(idx[up]):
                if bb.overlaps(cb) and not (db.Region(p) & cr).is_empty():
                    hit_up.append((up, k))
            cuts[cid] = (cut, cb)
            G.add_node(("cut", cid))
            for n in hit_low + hit_up:
                G.add_edge(("cut", cid), n)
            cid += 1
    comps = list(nx.connected_components(G))
    comp_of = {n: i for i, c in enumerate(comps) for n in c}
    label_nets = {}
    for text, metal, x, y in g.labels:
        pt = db.Point(x, y)
        for k, (bb, p) in enumerate(idx.get(metal, [])):
            if bb.contains(pt) and (p.inside(pt) or db.Region(p).interacting(db.Region(db.Box(pt, pt).enlarged(1, 1))).count()):
                label_nets.setdefault(text, set()).add(comp_of[(metal, k)])
    return Net(G, polys, cuts, label_nets, comp_of, comps)
