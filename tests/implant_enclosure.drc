# Implant enclosure of diffusion and tap in the SKY130 periphery rules (nsd.5a, psd.5a: 0.125 um),
# which the kit's KLayout deck (sky130A_mr.drc) does not check. The project's own check of
# the drawn core, run by tests/test_layout.py:
#   klayout -b -r tests/implant_enclosure.drc -rd input=GDS -rd report=REPORT.lyrdb
# Butted junctions are not exempted: the core has none, so an edge where psdm meets nsdm over
# diffusion or tap is flagged too. Diffusion or tap under neither implant is flagged, since the
# two enclosure rules cannot see it.

source($input)
report("implant enclosure of diffusion and tap", $report)
deep

diff = input(65, 20)
tap = input(65, 44)
nsdm = input(93, 44)
psdm = input(94, 20)
active = diff + tap

psdm.enclosing(active & psdm, 0.125, euclidian).output("psd.5a", "psd.5a : min. enclosure of diffusion or tap by psdm : 0.125um")
nsdm.enclosing(active & nsdm, 0.125, euclidian).output("nsd.5a", "nsd.5a : min. enclosure of diffusion or tap by nsdm : 0.125um")
(active - psdm - nsdm).output("implant", "implant : diffusion or tap under neither nsdm nor psdm")
