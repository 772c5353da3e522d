# LVS against a schematic with ideal capacitors

The lvs check of signoff/weald_slice.toml fails before any comparison because cells/weald_slice.spice holds twelve ideal capacitors (cab, cbt, cr2, cxt and the eight wiring estimates cat to cg8), which no layout can draw.
The extraction match (signoff extract) leaves them out, and matches the drawn slice device for device, so the extracted netlist used by the testbenches is sound.
The estimates are replaced in that netlist by the extracted capacitance, 429 fF in all (weald_slice.wiring_fF).
The check can only pass once the estimates move out of the subcircuit, for example into a wrapper that the schematic-level benches use, which is a change to the schematic and is left to its owner.
