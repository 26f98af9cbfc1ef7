"""Write a copy of the sky130hs technology LEF with what ug130_cml needs:
the nwell and pwell MASTERSLICE layers (our cells' VPB/VNB pins are drawn on them, as in the
kit's hd LEF) inserted before the first routing layer, and our SITE from lib/ug130_cml_tech.lef.
usage: patch_tlef.py PLATFORM_TLEF OUR_TECH_LEF OUT"""
import re
import sys

WELLS = """LAYER nwell
  TYPE MASTERSLICE ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
END pwell

"""


def fail(path, msg):
    print(f"patch_tlef: {path}: {msg}", file=sys.stderr)
    sys.exit(1)


def main(tlef, ours, out):
    text = open(tlef).read()
    if re.search(r"^LAYER (nwell|pwell)\b", text, re.M):
        fail(tlef, "already defines nwell/pwell; nothing to patch, check the platform")
    m = re.search(r"^LAYER li1\s*$", text, re.M)
    if not m:
        fail(tlef, "no 'LAYER li1' line to insert the well layers before")
    site = re.search(r"^SITE (\S+)\s*$.*?^END \1\s*$", open(ours).read(), re.M | re.S)
    if not site:
        fail(ours, "no SITE ... END block")
    if re.search(rf"^SITE {re.escape(site.group(1))}\s*$", text, re.M):
        fail(tlef, f"already defines SITE {site.group(1)}")
    text = text[:m.start()] + site.group(0) + "\n\n" + WELLS + text[m.start():]
    open(out, "w").write(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
