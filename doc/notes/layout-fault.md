# Planted layout fault of the slice

The first planted fault drew the tab of cb's bottom plate (bt) on TopMetal1, which shorts bt to the top plate bb, and named pex as the check to catch it.
In the signoff run build/signoff/layout_full the faults check reported that no item of pex went from pass to fail, because pex extracts whatever is drawn and does not compare it with the schematic.
Only lvs compares, and it fails on the schematic's ideal capacitors before any comparison, so no wiring fault can be caught by a check that passes today.
The planted fault is now tests/cases/fault_layout_slice.patch, which draws the top-plate tabs of the bootstrap MIMs 1.6 um wide, under TM1.a, and is caught by drc.
Once lvs compares, a wiring fault (a missing via or a port label on the wrong net) should take its place.
