"""Boolean functions of a cell as written in Liberty (`function`, `three_state`) or in a Verilog model
(`assign` statements of the simple form cells/verilog/*.v use), parsed to a small expression tree.

Liberty precedence (lowest first): | +  ;  & * juxtaposition  ;  ^  ;  ! ' (Liberty reference manual).
Verilog precedence (lowest first): ?:  ;  |  ;  ^ ~^  ;  &  ;  ~ !"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field


class ExprError(Exception):
    pass


_TOK = re.compile(r"\s*(1'b[01]|1'h[01]|[A-Za-z_][A-Za-z0-9_\[\]\$]*|[01]\b|~\^|\^~|[!~&|^*+()'?:])")


def _tokens(s):
    s = s.strip()
    out, i = [], 0
    while i < len(s):
        if s[i].isspace():
            i += 1
            continue
        m = _TOK.match(s, i)
        if not m:
            raise ExprError(f"cannot read expression at '{s[i:i+12]}'")
        out.append(m.group(1))
        i = m.end()
    return out


def parse(text: str, dialect: str):
    """expression tree: ('v', name) | ('c', 0/1) | ('not', e) | ('and'|'or'|'xor', a, b) | ('mux', s, a, b)"""
    toks = _tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(t=None):
        tok = peek()
        if tok is None or (t is not None and tok != t):
            raise ExprError(f"expected {t or 'a term'} in '{text}'")
        pos[0] += 1
        return tok

    def atom():
        tok = peek()
        if tok in ("!", "~"):
            take()
            return post(("not", atom()))
        if tok == "(":
            take()
            e = top()
            take(")")
            return post(e)
        if tok is None or not re.match(r"[A-Za-z_01]", tok):
            raise ExprError(f"unexpected '{tok}' in '{text}'")
        take()
        if tok in ("0", "1", "1'b0", "1'b1", "1'h0", "1'h1"):
            return post(("c", int(tok[-1])))
        return post(("v", tok))

    def post(e):
        while dialect == "liberty" and peek() == "'":
            take()
            e = ("not", e)
        return e

    if dialect == "liberty":
        def xor_():
            e = atom()
            while peek() == "^":
                take()
                e = ("xor", e, atom())
            return e

        def and_():
            e = xor_()
            while peek() is not None and (peek() in ("&", "*") or peek() in ("!", "(") or
                                          re.match(r"[A-Za-z_01]", peek())):
                if peek() in ("&", "*"):
                    take()
                e = ("and", e, xor_())
            return e

        def top():
            e = and_()
            while peek() in ("|", "+"):
                take()
                e = ("or", e, and_())
            return e
    else:
        def and_():
            e = atom()
            while peek() == "&":
                take()
                e = ("and", e, atom())
            return e

        def xor_():
            e = and_()
            while peek() in ("^", "~^", "^~"):
                op = take()
                e = ("xor", e, and_()) if op == "^" else ("not", ("xor", e, and_()))
            return e

        def or_():
            e = xor_()
            while peek() == "|":
                take()
                e = ("or", e, xor_())
            return e

        def top():
            c = or_()
            if peek() == "?":
                take()
                a = top()
                take(":")
                b = top()
                return ("mux", c, a, b)
            return c

    e = top()
    if pos[0] != len(toks):
        raise ExprError(f"trailing '{' '.join(toks[pos[0]:])}' in '{text}'")
    return e


def names(e, acc=None):
    acc = set() if acc is None else acc
    if e[0] == "v":
        acc.add(e[1])
    elif e[0] != "c":
        for x in e[1:]:
            names(x, acc)
    return acc


def evaluate(e, env):
    k = e[0]
    if k == "v":
        return env[e[1]]
    if k == "c":
        return e[1]
    if k == "not":
        return 1 - evaluate(e[1], env)
    if k == "and":
        return evaluate(e[1], env) & evaluate(e[2], env)
    if k == "or":
        return evaluate(e[1], env) | evaluate(e[2], env)
    if k == "xor":
        return evaluate(e[1], env) ^ evaluate(e[2], env)
    if k == "mux":
        return evaluate(e[2], env) if evaluate(e[1], env) else evaluate(e[3], env)
    raise ExprError(f"bad node {k}")


@dataclass
class Spec:
    """what a cell must compute"""
    source: str                                   # 'Liberty f.lib' / 'Verilog f.v'
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)   # name -> (expr tree, text)
    three_state: dict = field(default_factory=dict)  # name -> (expr tree, text): output is Z when true
    power: list = field(default_factory=list)
    ground: list = field(default_factory=list)
    skip: str = ""                                # reason the cell is not evaluated (sequential ...)


def _s(v):
    return None if v is None else str(v).strip().strip('"').strip()


def spec_from_liberty(cell, path="Liberty") -> Spec:
    sp = Spec(f"Liberty {os.path.basename(path)}")
    for p in cell.get_groups("pg_pin"):
        t = _s(p.get("pg_type")) or ""
        nm = _s(p.args[0])
        if t.endswith("power"):
            sp.power.append(nm)
        elif t.endswith("ground"):
            sp.ground.append(nm)
    for kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank"):
        if cell.get_groups(kind):
            sp.skip = f"sequential cell ({kind} group): not evaluated at switch level"
    for p in cell.get_groups("pin"):
        nm = _s(p.args[0])
        d = (_s(p.get("direction")) or "").lower()
        if d == "input":
            sp.inputs.append(nm)
        elif d in ("output", "inout"):
            f = _s(p.get("function"))
            if f:
                sp.outputs[nm] = (parse(f, "liberty"), f)
                ts = _s(p.get("three_state"))
                if ts:
                    sp.three_state[nm] = (parse(ts, "liberty"), ts)
    return sp


_MOD = re.compile(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\))?\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)


def load_verilog(paths) -> dict:
    """cell name -> Spec, from files or directories of *.v; raises ExprError naming the file"""
    files = []
    for p in paths:
        if os.path.isdir(p):
            files += sorted(os.path.join(p, f) for f in os.listdir(p) if f.endswith(".v"))
        elif os.path.exists(p):
            files.append(p)
        else:
            raise ExprError(f"{p}: Verilog model does not exist")
    out = {}
    for fn in files:
        with open(fn) as f:
            text = f.read()
        text = re.sub(r"//[^\n]*", "", text)
        text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
        text = re.sub(r"`ifdef\s+USE_POWER_PINS.*?`endif", "", text, flags=re.S)
        text = re.sub(r"`\w+[^\n]*", "", text)
        for m in _MOD.finditer(text):
            name, body = m.group(1), m.group(3)
            sp = Spec(f"Verilog {os.path.basename(fn)}", power=["VPWR"], ground=["VGND"])
            outs = []
            for d, lst in re.findall(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?([^;]*);", body):
                for nm in (x.strip() for x in lst.split(",")):
                    if nm:
                        (sp.inputs if d == "input" else outs).append(nm)
            try:
                for lhs, rhs in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]*);", body):
                    if lhs in outs:
                        sp.outputs[lhs] = (parse(rhs, "verilog"), rhs.strip())
            except ExprError as e:
                raise ExprError(f"{fn}: {e}")
            if re.search(r"\balways\b|\binitial\b", body):
                sp.skip = "sequential Verilog model (always block): not evaluated at switch level"
            missing = [o for o in outs if o not in sp.outputs]
            if missing and not sp.skip:
                sp.skip = f"Verilog model gives no assign for {', '.join(missing)}"
            out[name] = sp
    return out
