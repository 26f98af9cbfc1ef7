"""A small LEF reader: SITE, MACRO (CLASS/ORIGIN/SIZE/SITE/PIN/PORT/LAYER/RECT/POLYGON/OBS) and,
for technology LEFs, LAYER PITCH/OFFSET/DIRECTION. Enough for cell checks; not a full LEF grammar."""
from __future__ import annotations

import re
from dataclasses import dataclass, field


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    shape: str = ""
    # list of (layer, kind, coords): kind 'rect' -> (x1,y1,x2,y2); 'poly' -> [(x,y),...]
    shapes: list = field(default_factory=list)

    @property
    def is_signal(self) -> bool:
        return self.use.upper() in ("SIGNAL", "CLOCK", "")


@dataclass
class Macro:
    name: str
    cls: str = ""
    origin: tuple = (0.0, 0.0)
    size: tuple | None = None
    site: str = ""
    foreign: str = ""
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)   # (layer, kind, coords)


@dataclass
class Lef:
    path: str
    macros: dict = field(default_factory=dict)
    sites: dict = field(default_factory=dict)       # name -> (w, h)
    tracks: dict = field(default_factory=dict)      # layer -> dict(pitch=(x,y), offset=(x,y), direction=)


_TOK = re.compile(r'"[^"]*"|[^\s;]+|;')


def _tokens(text: str):
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        for m in _TOK.finditer(line):
            yield m.group(0)


def parse_lef(path: str) -> Lef:
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise LefError(f"{path}: cannot read LEF ({e.strerror})")
    toks = list(_tokens(text))
    lef = Lef(path)
    i, n = 0, len(toks)

    def stmt(j):
        """tokens up to ';' from j; returns (list, next index)"""
        k = j
        while k < n and toks[k] != ";":
            k += 1
        if k >= n:
            raise LefError(f"{path}: unterminated statement near '{' '.join(toks[j:j+6])}'")
        return toks[j:k], k + 1

    def num(s, ctx):
        try:
            return float(s)
        except ValueError:
            raise LefError(f"{path}: expected a number in {ctx}, got '{s}'")

    def geom(words, layer, ctx):
        kw = words[0].upper()
        if kw == "RECT":
            v = [num(w, ctx) for w in words[1:] if w.upper() != "MASK" ]
            if len(v) == 5:   # MASK n
                v = v[1:]
            if len(v) != 4:
                raise LefError(f"{path}: bad RECT in {ctx}")
            x1, y1, x2, y2 = v
            return (layer, "rect", (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if kw == "POLYGON":
            v = [num(w, ctx) for w in words[1:]]
            if len(v) % 2 or len(v) < 6:
                raise LefError(f"{path}: bad POLYGON in {ctx}")
            return (layer, "poly", list(zip(v[0::2], v[1::2])))
        return None

    while i < n:
        t = toks[i].upper()
        if t == "MACRO":
            name = toks[i + 1]
            m = Macro(name)
            i += 2
            while True:
                if i >= n:
                    raise LefError(f"{path}: MACRO {name} has no END")
                t = toks[i].upper()
                if t == "END" and i + 1 < n and toks[i + 1] == name:
                    i += 2
                    break
                if t == "PIN":
                    pin = Pin(toks[i + 1])
                    i += 2
                    layer = None
                    while True:
                        if i >= n:
                            raise LefError(f"{path}: PIN {pin.name} of {name} has no END")
                        t = toks[i].upper()
                        if t == "END" and toks[i + 1] == pin.name:
                            i += 2
                            break
                        if t in ("PORT",):
                            i += 1
                            continue
                        if t == "END":
                            i += 1
                            continue
                        words, i = stmt(i)
                        k = words[0].upper()
                        if k == "DIRECTION":
                            pin.direction = words[1].upper()
                        elif k == "USE":
                            pin.use = words[1].upper()
                        elif k == "SHAPE":
                            pin.shape = words[1].upper()
                        elif k == "LAYER":
                            layer = words[1]
                        elif k in ("RECT", "POLYGON"):
                            if layer is None:
                                raise LefError(f"{path}: {k} before LAYER in PIN {pin.name} of {name}")
                            pin.shapes.append(geom(words, layer, f"PIN {pin.name} of {name}"))
                    m.pins[pin.name] = pin
                    continue
                if t == "OBS":
                    i += 1
                    layer = None
                    while toks[i].upper() != "END":
                        words, i = stmt(i)
                        k = words[0].upper()
                        if k == "LAYER":
                            layer = words[1]
                        elif k in ("RECT", "POLYGON"):
                            m.obs.append(geom(words, layer, f"OBS of {name}"))
                        if i >= n:
                            raise LefError(f"{path}: OBS of {name} has no END")
                    i += 1
                    continue
                words, i = stmt(i)
                k = words[0].upper()
                if k == "CLASS":
                    m.cls = " ".join(words[1:]).upper()
                elif k == "ORIGIN":
                    m.origin = (num(words[1], name), num(words[2], name))
                elif k == "SIZE":
                    if len(words) < 4 or words[2].upper() != "BY":
                        raise LefError(f"{path}: bad SIZE in MACRO {name}")
                    m.size = (num(words[1], name), num(words[3], name))
                elif k == "SITE":
                    m.site = words[1]
                elif k == "FOREIGN":
                    m.foreign = words[1]
            lef.macros[name] = m
        elif t == "SITE":
            name = toks[i + 1]
            i += 2
            while not (toks[i].upper() == "END" and toks[i + 1] == name):
                words, i = stmt(i)
                if words[0].upper() == "SIZE":
                    lef.sites[name] = (num(words[1], name), num(words[3], name))
            i += 2
        elif t == "LAYER" and i + 2 < n and toks[i + 2] != ";":
            name = toks[i + 1]
            i += 2
            info = {}
            while not (toks[i].upper() == "END" and i + 1 < n and toks[i + 1] == name):
                if toks[i].upper() == "END":   # nested blocks (PROPERTY ... etc.)
                    i += 1
                    continue
                words, i = stmt(i)
                k = words[0].upper()
                try:
                    if k == "PITCH":
                        v = [float(w) for w in words[1:3]]
                        info["pitch"] = (v[0], v[-1])
                    elif k == "OFFSET":
                        v = [float(w) for w in words[1:3]]
                        info["offset"] = (v[0], v[-1])
                    elif k == "DIRECTION":
                        info["direction"] = words[1].upper()
                except (ValueError, IndexError):
                    pass
                if i >= n:
                    raise LefError(f"{path}: LAYER {name} has no END")
            i += 2
            if "pitch" in info:
                info.setdefault("offset", (info["pitch"][0] / 2, info["pitch"][1] / 2))
                lef.tracks[name] = info
        elif t in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NOWIREEXTENSIONATPIN", "UNITS", "NAMESCASESENSITIVE",
                   "MAXVIASTACK", "FIXEDMASK",
                   "MANUFACTURINGGRID", "CLEARANCEMEASURE", "USEMINSPACING", "PROPERTYDEFINITIONS",
                   "VIA", "VIARULE", "SPACING", "NONDEFAULTRULE"):
            # skip the statement or block
            if t in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
                j = i + 1
                while j < n and toks[j].upper() != "END":
                    j += 1
                i = j + 2 if t != "SPACING" else j + 2
            elif t in ("VIA", "VIARULE", "NONDEFAULTRULE"):
                name = toks[i + 1]
                j = i + 2
                while j < n - 1 and not (toks[j].upper() == "END" and toks[j + 1] == name):
                    j += 1
                i = j + 2
            else:
                _, i = stmt(i)
        elif t == "LAYER":
            _, i = stmt(i)
        elif t == "END":
            i += 2 if i + 1 < n and toks[i + 1].upper() == "LIBRARY" else 1
        else:
            raise LefError(f"{path}: unexpected '{toks[i]}' at token {i}")
    return lef
