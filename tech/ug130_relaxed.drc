# ug130_cml relaxed rule deck (KLayout DRC), run beside the kit's sky130A_mr.drc.
# The values are not typed here: the caller passes them from tech/template.toml [relaxed]
# (src/ug130/tools.py: relaxed_drc), e.g.
#   klayout -b -r tech/ug130_relaxed.drc -rd input=F.gds -rd top_cell=T -rd report=/abs/R.lyrdb \
#           -rd diff_space=0.31 -rd poly_space=0.25 -rd li1_space=0.20 -rd met1_space=0.165
source($input, $top_cell)
report("ug130_cml relaxed rules", $report)
deep

[$diff_space, $poly_space, $li1_space, $met1_space].each do |v|
  v || raise("ug130_relaxed.drc: missing a -rd value (diff_space, poly_space, li1_space, met1_space)")
end

difftap = input(65, 20) + input(65, 44)
poly    = input(66, 20)
li1     = input(67, 20)
met1    = input(68, 20)

difftap.space($diff_space.to_f, euclidian).output("rlx.diff", "relaxed diff/tap spacing < #{$diff_space} um (kit diff/tap.3: 0.27)")
poly.space($poly_space.to_f, euclidian).output("rlx.poly", "relaxed poly spacing < #{$poly_space} um (kit poly.2: 0.21)")
li1.space($li1_space.to_f, euclidian).output("rlx.li1", "relaxed li1 spacing < #{$li1_space} um (kit li.3: 0.17)")
met1.space($met1_space.to_f, euclidian).output("rlx.met1", "relaxed met1 spacing < #{$met1_space} um (kit met1.2: 0.14)")
