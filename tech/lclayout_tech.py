# ug130_cml: lclayout (LibreCell, PyPI 0.0.18) technology file for sky130A on OUR template.
#
# Loaded by lclayout itself (`lclayout --tech tech/lclayout_tech.py`, see src/ug130/lclayout_run.py).
# Every template number is read from tech/template.toml (the single source of truth) at import;
# kit rule minimums come from its [rules] table where it has them.  Rules that table does not carry
# are typed here once, each with its sky130 rule name.  All lengths below are in nm (db_unit 1e-9).
#
# Layer use (lclayout's internal names -> sky130):
#   l_ndiffusion / l_pdiffusion -> diff 65/20 (+ nsdm 93/44 / psdm 94/20 drawn on the diffusion
#                                  outline only, so Magic recognises the devices; see below)
#   l_poly -> poly 66/20;  l_*_contact -> licon1 66/44
#   l_metal1 -> li1 67/20 (pins: li1, as the template's [pin_grid] asks);  l_via1 -> mcon 67/44
#   l_metal2 -> met1 68/20;  l_nwell -> nwell 64/20;  l_abutment_box -> prBoundary 235/4 + areaid.sc 81/4
# lclayout has no via2/met2: the met2 bias pins of the template cannot come from it.
import sys
import tomllib
from pathlib import Path

from lclayout.layout.layers import *  # noqa: F401,F403  (l_poly, l_metal1, ... names)
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter

# lclayout loads this file without setting __file__: find it from the code object instead.
_HERE = Path(sys._getframe(0).f_code.co_filename).resolve().parent
_TOML = _HERE / "template.toml"
with open(_TOML, "rb") as _f:
    _T = tomllib.load(_f)

db_unit = 1e-9


def _nm(um):
    """Template value in um -> integer nm (all template values sit on the 5 nm grid)."""
    v = round(um * 1000)
    assert abs(v - um * 1000) < 1e-6 and v % round(_T["library"]["grid"] * 1000) == 0, \
        f"{_TOML}: {um} um is off the manufacturing grid"
    return v


_C, _G, _R, _RLX, _K = _T["cell"], _T["pin_grid"], _T["rails"], _T["relaxed"], _T["rules"]

# ---------------------------------------------------------------------------------------------
# GDS output: sky130 layer numbers (same as src/ug130/template.py LAYERS).
_L = {
    "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "areaid.sc": (81, 4), "prBoundary": (235, 4),
}
output_map = {
    # lclayout draws no implant: the implant is drawn on the diffusion outline so Magic reads
    # nfet/pfet.  It does NOT meet nsd.5a/psd.5a (0.125 enclosure) nor the template's implant
    # bands: the kit decks flag that until a post-process draws the template [implant] bands.
    l_ndiffusion: [_L["diff"], _L["nsdm"]],
    l_pdiffusion: [_L["diff"], _L["psdm"]],
    l_nwell: _L["nwell"],
    l_poly: _L["poly"],
    l_ndiff_contact: _L["licon1"],
    l_pdiff_contact: _L["licon1"],
    l_poly_contact: _L["licon1"],
    l_metal1: _L["li1"],
    l_metal1_label: _L["li1.label"],
    l_metal1_pin: _L["li1.pin"],
    l_via1: _L["mcon"],
    l_metal2: _L["met1"],
    l_metal2_label: _L["met1.label"],
    l_metal2_pin: _L["met1.pin"],
    l_abutment_box: [_L["prBoundary"], _L["areaid.sc"]],
}

output_writers = [
    LefWriter(db_unit=1e-6, output_map={l_metal1: "li1", l_metal2: "met1"},
              obstruction_layers=[l_metal2], site=_T["library"]["site"]),
    GdsWriter(db_unit=db_unit, output_map=output_map),
]

# ---------------------------------------------------------------------------------------------
# Template (tech/template.toml [cell], [pin_grid], [rails]).
unit_cell_width = _nm(_C["site_width"])     # 480: one site; gates sit on this pitch
unit_cell_height = _nm(_C["height"])        # 3330
transistor_channel_width_sizing = 1         # W is taken from the netlist as is

# Routing grid: the sky130hs li1 track grid of [pin_grid].  x: half the pin pitch, so the
# diffusion contacts between two gates (x = k*480 +- 240) and the gate poly (x = k*480) are both
# on the grid; pins land on x = 240 + 480 i only if the router chooses so (lclayout does not
# restrict pin columns).  y: the 9 met1/li1 track rows 185 + 370 j plus the two rail centre
# lines (y = 0 and y = height), where the power terminals are.
routing_grid_pitch_x = _nm(_G["x_pitch"]) // 2              # 240
grid_offset_x = _nm(_G["x_offset"])                         # 240
routing_grid_pitch_y = _nm(_G["y_pitch"])                   # 370
grid_offset_y = _nm(_G["y_offset"])                         # 185
grid_ys = [0] + [grid_offset_y + j * routing_grid_pitch_y for j in range(_C["met1_tracks"])] \
    + [unit_cell_height]
assert grid_ys[-2] + grid_offset_y == unit_cell_height, "template: tracks do not fill the cell height"

# Rails: lclayout draws one width on every power layer.  li1 gets the template li1 rail width;
# met1 is listed too, so the router keeps other met1 nets off the rail tracks.  lclayout 0.0.18
# places no rail mcon at a 480 nm cell pitch (its rail-via loop comes out empty), so the driver
# (src/ug130/lclayout_run.py) widens the met1 rail to [rails] met1_width and drops the rail
# mcons at [rails] mcon_pitch.
power_layer = [l_metal1, l_metal2]
power_rail_width = _nm(_R["li1_width"])     # 170
pin_layer = l_metal1                         # li1 pins ([pin_grid] layer)
minimum_pin_width = _nm(_K["li_width"])      # 170 (li.1)

# Devices.  Gate length comes from here, not from the netlist (lclayout): the kit minimum.
gate_length = _nm(_K["poly_width"])          # 150 (poly.1a); no long-L devices from lclayout
gate_extension = 200                         # > 130 (poly.8 endcap); 200 lets the gate end clear
                                             # the contact row so the router converges
# Distance of the diffusion from the top/bottom cell edge.  Must be >= gate_extension + half the
# relaxed poly space (200 + 125) and >= the template diff_rail_inset (255).
transistor_offset_y = max(330, _nm(_C["diff_rail_inset"]), 200 + (_nm(_RLX["poly_space"]) + 1) // 2)
minimum_gate_width_nfet = _nm(_K["min_w_mos"])   # 420 (diff/tap.2)
minimum_gate_width_pfet = _nm(_K["min_w_mos"])

# ---------------------------------------------------------------------------------------------
# Routing layers.  Diffusion must be listed (contacts land on it); poly and li1 route both ways;
# met1 both ways (lclayout's second and last metal).
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

# Kit rules that template.toml [rules] does not carry (sky130A periodic table).
_POLY_DIFF = 75        # poly.4: poly to diff
_PLICON_DIFF = 190     # licon.14: poly licon to diff
_NWELL_SPACE = 1270    # nwell.2a
_NWELL_PDIFF = 180     # diff/tap.8: nwell enclosure of pdiff
_LI_LICON_ENC = 40     # li.5 asks 0.08 on one pair of sides and 0 elsewhere; lclayout has only
                       # symmetric enclosures and 80 all round makes the contacts on both sides of
                       # a gate collide at the 480 pitch, so 40 all round (li.5 stays a finding)
_LI1_AREA = 56100      # li.6: 0.0561 um^2
_MET1_AREA = 83000     # met1.6: 0.083 um^2

# Minimum spacing (different nets; lclayout's router does not check same-net spacing).
# The four relaxed values come from template.toml [relaxed]; the kit rule is beside each.
_diff = _nm(_RLX["diff_space"])    # 310  [kit diff/tap.3: 270]
_poly = _nm(_RLX["poly_space"])    # 250  [kit poly.2: 210]
_li1 = _nm(_RLX["li1_space"])      # 200  [kit li.3: 170]
_met1 = _nm(_RLX["met1_space"])    # 165  [kit met1.2: 140]
_licon_sp = _nm(_K["licon_space"])           # 170 (licon.2)
_mcon_sp = _nm(_K["mcon_space"])             # 190 (ct.2)
_gate_licon = _nm(_K["licon_gate_space"])    # 55  (licon.11)

min_spacing = {
    (l_ndiffusion, l_ndiffusion): _diff,
    (l_pdiffusion, l_pdiffusion): _diff,
    (l_ndiffusion, l_pdiffusion): _diff,
    (l_nwell, l_nwell): _NWELL_SPACE,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 0,
    (l_poly, l_poly): _poly,
    (l_poly, l_ndiffusion): _POLY_DIFF,
    (l_poly, l_pdiffusion): _POLY_DIFF,
    (l_poly, l_ndiff_contact): _gate_licon,
    (l_poly, l_pdiff_contact): _gate_licon,
    (l_poly_contact, l_ndiffusion): _PLICON_DIFF,
    (l_poly_contact, l_pdiffusion): _PLICON_DIFF,
    (l_ndiff_contact, l_ndiff_contact): _licon_sp,
    (l_pdiff_contact, l_pdiff_contact): _licon_sp,
    (l_ndiff_contact, l_pdiff_contact): _licon_sp,
    (l_poly_contact, l_poly_contact): _licon_sp,
    # Poly pads.  lclayout checks poly spacing on the poly wires (150 wide) only: its router
    # never tests contact-to-contact conflicts (router.py only looks at pairs whose second layer
    # is a routing layer), so two poly contacts of different nets on neighbouring gates
    # (0.48 apart) got pads (0.17 + 2 x 0.05 = 0.27) only 0.21 apart: below our relaxed 0.25.
    # The poly contact's li1 landing is a routing node, so the rule is stated against it: a
    # poly contact keeps the li1 landing of any other net (= the other poly contact) at least
    # relaxed poly space + one pad width = 0.52 away (centre to centre; lclayout adds half the
    # li1 wire width to the value given here).
    (l_poly_contact, l_metal1): _poly + _nm(_K["licon"]) + 2 * _nm(_K["licon_poly_enc"])
                                - _nm(_K["li_width"]) // 2,
    (l_poly_contact, l_ndiff_contact): _licon_sp,
    (l_poly_contact, l_pdiff_contact): _licon_sp,
    (l_metal1, l_metal1): _li1,
    (l_via1, l_via1): _mcon_sp,
    (l_metal2, l_metal2): _met1,
    # No well taps inside logic cells (template [tap]: separate tap cells).  lclayout tries to
    # put taps wherever nplus/pplus fits; keeping them this far from the cell outline leaves no
    # place for one.
    (l_nplus, l_abutment_box): 100 * unit_cell_height,
    (l_pplus, l_abutment_box): 100 * unit_cell_height,
}

connectable_layers = {l_nwell}

# Wires.  poly 150 (poly.1a; 170 with an 80 enclosure did not route, see the notes), li1 170
# (li.1), met1 170 (>= met1.1 0.14; a 0.17 mcon fits under it).
wire_width = {
    l_poly: _nm(_K["poly_width"]),
    l_metal1: _nm(_K["li_width"]),
    l_metal2: _nm(_K["mcon"]),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: _nm(_K["licon"]),   # 170 (licon.1)
    l_pdiff_contact: _nm(_K["licon"]),
    l_poly_contact: _nm(_K["licon"]),
    l_via1: _nm(_K["mcon"]),             # 170 (ct.1)
}

minimum_width = {
    l_poly: gate_length,
    l_metal1: _nm(_K["li_width"]),       # li.1
    l_metal2: 140,                       # met1.1
}

# Enclosures (lclayout: same value on all four sides).
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): _nm(_K["licon_diff_enc"]),   # 60 (licon.5c; template uses it all round)
    (l_pdiffusion, l_pdiff_contact): _nm(_K["licon_diff_enc"]),
    (l_poly, l_poly_contact): _nm(_K["licon_poly_enc"]),          # 50 (licon.8; licon.8a's 80 on
                                                                  # one pair cannot be asked: patch)
    (l_metal1, l_ndiff_contact): _LI_LICON_ENC,
    (l_metal1, l_pdiff_contact): _LI_LICON_ENC,
    (l_metal1, l_poly_contact): _LI_LICON_ENC,
    (l_metal1, l_via1): 0,                                        # li1 over mcon: ct.4 is 0
    (l_metal2, l_via1): _nm(_K["met1_mcon_enc2"]),                # 60 all round: meets m1.4 (0.03)
                                                                  # and m1.5 (0.06 on one pair)
    (l_nwell, l_pdiffusion): _NWELL_PDIFF,                        # 180 (diff/tap.8)
    # Tap implant around a tap licon: asked for by lclayout's tap inserter, which finds no place
    # (see min_spacing).  nsd.5b/psd.5b-like value, never used.
    (l_nplus, l_ndiff_contact): 125,
    (l_pplus, l_pdiff_contact): 125,
}

minimum_notch = {
    l_ndiffusion: _nm(_K["min_w_mos"]) // 3 // 5 * 5,   # no diff notch rule; keeps merged strips clean
    l_pdiffusion: _nm(_K["min_w_mos"]) // 3 // 5 * 5,
    l_poly: _poly,
    l_metal1: _li1,
    l_metal2: _met1,
    l_nwell: _NWELL_SPACE,
}

min_area = {
    l_metal1: _LI1_AREA,
    l_metal2: _MET1_AREA,
}

# ---------------------------------------------------------------------------------------------
# Double contacts and vias: asked for on every contact/via layer pair, because the template
# wants a second licon/mcon wherever the overlap fits one ([relaxed] double_contacts = true).
# NOTE: lclayout 0.0.18 accepts `multi_via` and IGNORES it: its PathFinder router replaces the
# multi-via router by the plain detail router (graphrouter/pathfinder.py:
# `multi_via_router = detail_router  # Don't use multi via router.`).  Its output therefore has
# single contacts; doubling them is left to a post-process (or to our own generators).
# Keys must be ordered alphabetically (lclayout asserts it).
_want_double = 2 if _RLX.get("double_contacts", False) else 1
multi_via = {
    (l_metal1, l_ndiffusion): _want_double,   # licon on ndiff
    (l_metal1, l_pdiffusion): _want_double,   # licon on pdiff
    (l_metal1, l_poly): _want_double,         # licon on poly (fits only where the poly pad is widened)
    (l_metal1, l_metal2): _want_double,       # mcon li1 -> met1
}

# Routing costs.
orientation_change_penalty = 100
weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 1}
weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 1}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}
