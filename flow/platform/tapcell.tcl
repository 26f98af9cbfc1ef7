# ug130_cml tap cells: one ug130_cml__tap_1 every row_tap_pitch = 14 um (tech/template.toml [tap]),
# as the sky130hs platform does with its own tap.  No endcaps: our library has none.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
