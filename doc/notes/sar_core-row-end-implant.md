# Core layout: the vss rail's tap not enclosed by psdm at the two ends of the row

## What failed

The drawn core of commit c05380c broke the SKY130 implant enclosure rule psd.5a (min. enclosure of diffusion or tap by psdm, 0.125 um) in two places, (0, 0.24) and (458.59, 0.24) in sar_core's own um: the left and right ends of the vss rail's tap. tests/implant_enclosure.drc, run on the layout that layout/sar_core.py of c05380c draws, gives exactly these two psd.5a items, the tap's edges at x = 0 and x = 458.59 from y = 0 to 0.48. signoff's DRC passed that layout: the kit's KLayout deck (sky130A_mr.drc) holds no implant enclosure rule, and Magic's rules reported none.

## Cause

Each slice draws the vss rail's tap and its psdm from its left side to its right side, so that the two run on from slice to slice. Inside the row that is legal, since the next slice's psdm continues the enclosure. At the row's two ends the tap and the psdm end on the same line, the cell's side, and the psdm encloses the tap by nothing there.

## Fix

Each slice's vss tap, and with it its row of licons, now stops VSS_TAP_INSET = 0.135 um short of the slice's sides (layout/sar_core.py, Slice.draw), as the vdd rail's taps already stopped short of theirs. The slice's own psdm, which still reaches its sides, encloses the tap by 0.135 um, so every slice meets the rule alone and nothing is drawn outside the cell; the taps of two slices side by side stay 0.27 um apart, the least spacing of diffusion and tap. The psdm, li and met1 of the rail still run from slice to slice, and no device moved: `signoff run signoff/sar_core.toml --only lock,drc,lvs,pex,faults` on a clean clone of commit ea416e5 gives no DRC violation, 453 devices and 24 ports matched by LVS, 28,609 um2 and 1,373 fF of wiring, as before.

tests/test_layout.py runs tests/implant_enclosure.drc on the core (no violation) and on a copy drawn with tests/cases/row_end_tap_at_edge.patch, a deliberate test bug that runs the vss tap to each slice's sides; the check must find exactly the two ends of the row there.
