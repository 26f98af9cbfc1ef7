"""The Finding record every check returns."""
from __future__ import annotations

from dataclasses import dataclass, asdict, field

SEVERITIES = ("hard", "relaxed", "info")


@dataclass(frozen=True)
class Finding:
    cell: str
    check: str          # module name: grid, lef_vs_layout, contacts, pin_access, abutment, wells, relaxed, input
    rule: str           # e.g. "grid.vertex", "contacts.single_cut", "abutment.space:m1.2"
    layer: str          # kit layer name (li1, met1, ...) or "" when not layer bound
    x: float | None     # location in um, cell coordinates (None for cell-level findings)
    y: float | None
    severity: str       # 'hard' | 'relaxed' | 'info'
    message: str

    def __post_init__(self):
        if self.severity not in SEVERITIES:
            raise ValueError(f"bad severity {self.severity!r}")

    def as_dict(self) -> dict:
        return asdict(self)

    def loc(self) -> str:
        return "" if self.x is None else f"({self.x:.3f}, {self.y:.3f})"
