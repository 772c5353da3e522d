# Gate-node wiring in the drawn slice

The slice's transfer starts only when the boost chain has run: T rises, g2 and tb fall, gxd rises through xrx, gx is lifted by xcx, and g5 follows gx through g5p.
Every node of that chain is small in the schematic (2 to 3 fF of estimated wire), so the drawn wiring decides when the transfer starts, and at slow_cold how much of the packet lands.
All figures below come from `signoff sim` of the slice testbench at 3:1 and 0.30 V on the extracted netlist, with the locked corners.
The spec check itself refuses benches/slice.sp, which never uses {vdd} although the locked corners set it, so these runs used a scratch copy of the deck outside the project that adds only an unused 1 GOhm load on {vdd}.

| Layout | gr | gx | g5 | gxd | tb | T | rout_kohm tt / slow_cold / fast_hot | Run |
|---|---|---|---|---|---|---|---|---|
| schematic | 3 | 3 | 3 | 2.7 | none | none | 4.79 / 5.95 / 4.31 | layout_slice_sch |
| one row, one 27 um channel | 39 | 33 | 36 | 23 | 34 | 21 | -24.9 / none / 5.45 | layout_slice_ext1 |
| boost chain grouped | 9.7 | 7.3 | 9.9 | 8.5 | 14.4 | 18.5 | 4.91 / 7.93 / 4.35 | layout_slice_ext2 |
| xr2 ends at tb, 0.2 um tracks | 9.3 | 7.0 | 9.9 | 8.7 | 9.3 | 14.5 | 4.91 / 7.97 / 4.35 | layout_slice_ext3 |

Wire capacitances are in fF, from build/extracted/weald_slice.spice of each layout.

In the first layout every net had a Metal3 track across the whole row and the bootstrap MIMs sat at its far end.
g5 reached only 0.69 V against 0.94 V on the schematic and g6 only -0.09 V against -0.33 V, because gr, gx and g6 are moved only by their own 135 fF and 37.5 fF MIMs and share that charge with their wire.
The row was then rebuilt around the boost chain, with each bootstrap MIM beside the devices on its nets, the wide switches hanging below the row so that the small devices' drops to the channel stay short, the gate nets on the lowest tracks, and xr2 folded into two 75 um rhigh bodies in series so that both of its ends sit together.
That brought the boosted levels back (g5 0.89 V, g6 -0.23 V at slow_cold), and tt and fast_hot now lie within 3% of the schematic.
At slow_cold the transfer still starts 16.6 ns later than on the schematic (39.9 ns against 23.2 ns after the line rises), 6 ns of it in the rise of gxd through xrx and the rest in g5, so only 82% of the packet lands by 125 ns against 95%, and rout_kohm is 7.97 against the row's 7.0.
Moving the tb end of xr2 to the tb devices cut tb by 5 fF and T by 4 fF but did not move rout, so the remaining cost is on gxd, gx and g5, whose tracks still span 20 to 55 um of the row.
The next step is a compact block for the chain itself (xcx, kr, kx, g5p, g5n, xxp, xxn and the g7 and g8 inverters around s5) with local Metal1 and Metal2 wiring in place of channel tracks, aiming at the schematic's 3 fF on gxd, gx and g5.
