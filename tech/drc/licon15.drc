# drevslice's own KLayout DRC deck for one rule of the kit: licon.15, npc around a
# poly contact.
#
# The kit's rule, as its KLayout decks give it:
#   sky130A.lydrc (front-end section):
#     npc.enclosing(licon.and(poly), 0.1, euclidian).output("licon.15",
#         "licon.15 : min. npc enclosure of poly-licon : 0.1um")
#   sky130A_mr.drc (the same kind of rule for SRAM core areas only, licon.6):
#     npc.enclosing(polyLicon1_CORE, 0.045, euclidian).output("licon.6", ...)
#     polyLicon1_CORE.not(npc).output("licon.6", ...)
# The first checks only a poly contact that npc covers: a poly contact with no
# npc at all, or one that npc covers in part, gives no enclosure edge pair and
# passes.  This deck checks licon.15 in the second form, the kit's own for licon.6
# (an enclosure check and a "not covered" check under one category), on every poly
# contact, without area restriction:
#   - npc encloses every poly licon by at least the value (euclidian, as the kit);
#   - no part of a poly licon lies outside npc (a missing or moved-off npc).
# A poly licon is a licon1 shape over poly (licon1 that overlaps poly; the whole
# shape is checked).
#
# Nothing here is typed from the kit or the rule table: layers and the value come
# in on the command line (drevslice.klayout_drc.drc_licon15 passes them from the
# kit's layer file and tech/rules.yaml rules.npc_encl_licon):
#   klayout -b -r licon15.drc -rd input=<abs gds> -rd top_cell=<top> \
#       -rd report=<abs lyrdb> -rd licon=L/D -rd poly=L/D -rd npc=L/D \
#       -rd npc_encl_licon=<um> -rd threads=<n>
# The category "licon.15" is declared in every report, with or without items (the
# proof that the check ran).  The deck prints one line that echoes what it was given
# and how many poly licons it found; the caller checks it.  A missing or malformed
# argument stops the deck (KLayout exits non-zero).

def drevslice_arg(name)
  v = eval("$#{name}")
  if v.nil? || v.to_s.strip.empty?
    raise "licon15.drc: -rd #{name}=... is missing"
  end
  v.to_s.strip
end

def drevslice_layer(name)
  s = drevslice_arg(name)
  m = /\A(\d+)\/(\d+)\z/.match(s)
  m or raise "licon15.drc: -rd #{name}=#{s}: expected LAYER/DATATYPE"
  [m[1].to_i, m[2].to_i]
end

input_file = drevslice_arg("input")
top = drevslice_arg("top_cell")
report_file = drevslice_arg("report")
l_licon = drevslice_layer("licon")
l_poly = drevslice_layer("poly")
l_npc = drevslice_layer("npc")
encl_text = drevslice_arg("npc_encl_licon")
/\A\d+(\.\d+)?\z/.match(encl_text) or raise "licon15.drc: -rd npc_encl_licon=#{encl_text}: expected a length in um"
encl = encl_text.to_f
encl > 0 or raise "licon15.drc: -rd npc_encl_licon=#{encl_text}: expected a length above 0"
n_threads = ($threads || "1").to_i
n_threads > 0 or raise "licon15.drc: -rd threads=#{$threads}: expected a whole number above 0"

deep
threads(n_threads)
source(input_file, top)
report("drevslice licon.15 (npc enclosure of poly licon)", report_file)

licon = polygons(*l_licon)
poly = polygons(*l_poly)
npc = polygons(*l_npc)

poly_licon = licon.interacting(licon.and(poly))
desc = "licon.15 : min. npc enclosure of poly-licon : #{encl_text}um " \
       "(npc closer than that, or a poly licon not inside npc)"
npc.enclosing(poly_licon, encl, euclidian).output("licon.15", desc)
poly_licon.not(npc).output("licon.15", desc)

puts "DREVSLICE licon.15: #{poly_licon.count} poly licon(s) checked; licon #{l_licon.join('/')}, " \
     "poly #{l_poly.join('/')}, npc #{l_npc.join('/')}, npc_encl_licon #{encl_text} um, cell #{top}"
