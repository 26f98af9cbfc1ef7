"""sky130 GDS layer map (checked against $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map
and the layers of sky130_fd_sc_hd.gds) and the kit rule values the checks use.

Rule names follow the kit's KLayout deck sky130A_mr.drc where it has one (difftap.3, poly.2, li.3,
m1.2, m2.2, nsdm.1, psdm.1, npc.2, nwell.2a, licon.2, ct.2, via.2); contact enclosure values are the
periphery rules of the sky130 design-rule manual (licon.5a/5c/7/8/8a/9/11/14, li.5, m1.4/5, via.4a/5a,
m2.4/5) and are applied as written (e1 on all sides, e2 on two adjacent sides), tap conservatively.
"""
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4), "prBoundary.boundary": (236, 0),
}
# drawing layer -> layers that carry its pin labels / pin shapes
LABEL_LAYERS = {
    "li1": [(67, 5), (67, 16), (67, 20)],
    "met1": [(68, 5), (68, 16), (68, 20)],
    "met2": [(69, 5), (69, 16), (69, 20)],
    "met3": [(70, 5), (70, 16), (70, 20)],
    "met4": [(71, 5), (71, 16), (71, 20)],
    "met5": [(72, 5), (72, 16), (72, 20)],
}
BOUNDARY_LAYERS = ["areaid.sc", "prBoundary", "prBoundary.boundary"]   # areaid.sc marks the cell boundary in the kit
METALS = ["li1", "met1", "met2", "met3"]

# min spacing (um), keyed by our layer name: (rule name, value)
SPACING = {
    "difftap": ("difftap.3", 0.27),
    "poly": ("poly.2", 0.21),
    "li1": ("li.3", 0.17),
    "met1": ("m1.2", 0.14),
    "met2": ("m2.2", 0.14),
    "nsdm": ("nsdm.1", 0.38),
    "psdm": ("psdm.1", 0.38),
    "npc": ("npc.2", 0.27),
    "nwell": ("nwell.2a", 1.27),
}
# min width (um) of the row layers, for slivers/notches made by abutment
WIDTH = {
    "nwell": ("nwell.1", 0.84),
    "nsdm": ("nsdm.2", 0.38),
    "psdm": ("psdm.2", 0.38),
}
# cuts: size, spacing, rule names
CUTS = {
    "licon1": dict(size=0.17, space=0.17, space_rule="licon.2"),
    "mcon": dict(size=0.17, space=0.19, space_rule="ct.2"),
    "via": dict(size=0.15, space=0.17, space_rule="via.2"),
}
# enclosure of a cut by a conductor: (e1 on every side, e2 on at least two adjacent sides)
ENCLOSURE = {
    ("licon1", "diff"): (0.04, 0.06),   # licon.5a, licon.5c
    ("licon1", "tap"): (0.12, 0.12),    # licon.7 (0.12 in one direction): applied on all sides, conservative
    ("licon1", "poly"): (0.05, 0.08),   # licon.8, licon.8a
    ("licon1", "li1"): (0.0, 0.08),     # li.5
    ("mcon", "li1"): (0.0, 0.0),        # ct.4
    ("mcon", "met1"): (0.03, 0.06),     # m1.4, m1.5
    ("via", "met1"): (0.055, 0.085),    # via.4a, via.5a
    ("via", "met2"): (0.055, 0.085),    # m2.4, m2.5
}
LICON_DIFF_TO_GATE = 0.055      # licon.11: Magic sky130A.tech "ndc,pdc nfet,...,nfetlvt,pfet*" 55
LICON_DIFF_TO_SC_GATE = 0.050   # licon.11 (KLayout licon.11a): Magic's scnfet/scpfet only, i.e. a gate inside
                                # areaid.sc (STDCELL) and NOT under lvtn (its cifinput: "and-not LVTN");
                                # an lvtn gate in a standard cell is nfetlvt/pfetlvt there and keeps 0.055
POLY_LICON_TO_DIFF = 0.19       # licon.14
POLY_LICON_NPC_ENC = 0.10       # licon.15 (periphery value; the core value 0.045 is smaller)
POLY_LICON_TO_PDIFF = 0.235     # licon.9 + psdm.5a (Magic sky130A.tech)
# what a router drops on a pin: cut + enclosures (tech LEF L1M1_PR / M1M2_PR)
ACCESS_VIA = {
    "li1": dict(cut="mcon", cut_size=0.17, above="met1", above_enc=(0.06, 0.03), above_space=0.14),
    "met1": dict(cut="via", cut_size=0.15, above="met2", above_enc=(0.055, 0.085), above_space=0.14),
}
