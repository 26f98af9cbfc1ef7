"""Placing transformed copies of a cell's regions (dbu) for abutment and row checks."""
from __future__ import annotations

import klayout.db as db


def configs(W: int, H: int):
    """(name, transform of the neighbour B, axis) where A sits at the origin (R0).
    axis 'x' = side-by-side join at a vertical edge, 'y' = flipped row sharing a rail."""
    return [
        ("right", db.Trans(db.Trans.R0, db.Vector(W, 0)), "x"),
        ("mirror_right", db.Trans(db.Trans.M90, db.Vector(2 * W, 0)), "x"),   # MY: x -> 2W - x
        ("mirror_left", db.Trans(db.Trans.M90, db.Vector(0, 0)), "x"),        # x -> -x
        ("flip_below", db.Trans(db.Trans.M0, db.Vector(0, 0)), "y"),          # MX: y -> -y (shares VGND at y=0)
        ("flip_above", db.Trans(db.Trans.M0, db.Vector(0, 2 * H)), "y"),      # y -> 2H - y (shares VPWR at y=H)
    ]


def new_space_violations(ra: db.Region, rb: db.Region, d: int) -> db.Region:
    """markers of spacing < d that exist in the abutted pair A+B but in neither cell alone"""
    arr = (ra + rb).merged()
    va = ra.merged().space_check(d, False, db.Metrics.Euclidian).polygons(1)
    vb = rb.merged().space_check(d, False, db.Metrics.Euclidian).polygons(1)
    v = arr.space_check(d, False, db.Metrics.Euclidian).polygons(1)
    return (v - (va + vb)).merged()
