"""Write a copy of sky130hs.lyt whose <lefdef> reader options are sky130hd's.
The sky130hs.lyt of this ORFS names its routing, via and pin purposes with the old keys
(<routing-suffix>, <via-geometry-suffix>, <pins-suffix>) that KLayout 0.30 no longer reads, so
def2stream writes routed met1..met5, vias and pins on made-up layers (met1 as 5/0, met2 as 7/0...):
Magic and the kit's deck do not know them.  sky130hd.lyt uses the *-suffix-string keys with the
same sky130 layer map; its <lefdef> block is taken whole.
usage: patch_lyt.py SKY130HS_LYT SKY130HD_LYT OUT"""
import re
import sys

BLOCK = re.compile(r"<lefdef>.*?</lefdef>", re.S)


def main(hs, hd, out):
    hs_text, hd_text = open(hs).read(), open(hd).read()
    old, new = BLOCK.search(hs_text), BLOCK.search(hd_text)
    for path, m in ((hs, old), (hd, new)):
        if not m:
            print(f"patch_lyt: {path}: no <lefdef> block", file=sys.stderr)
            sys.exit(1)
    if "<routing-suffix-string>" not in new.group(0):
        print(f"patch_lyt: {hd}: no <routing-suffix-string>; check the platform", file=sys.stderr)
        sys.exit(1)
    maps = [re.search(r"<layer-map>.*?</layer-map>", m.group(0), re.S).group(0) for m in (old, new)]
    if sorted(maps[0].split(";")) != sorted(maps[1].split(";")):
        print(f"patch_lyt: {hs} and {hd} have different LEF/DEF layer maps", file=sys.stderr)
        sys.exit(1)
    open(out, "w").write(hs_text[:old.start()] + new.group(0) + hs_text[old.end():])


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
