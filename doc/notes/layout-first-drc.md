# First DRC run of the slice

The first complete layout (build/signoff/layout_w1) had 56 DRC errors beside MIM.g, all in the script's own wiring rather than in the kit's PCells.

| Rule | Seen at | Cause | Fix |
|---|---|---|---|
| M1.d | every gate contact | the GatPoly to Metal2 stack leaves 0.061 um2 of Metal1 | a 0.30 um by 0.34 um Metal1 pad over each gate contact |
| M4.d | bootstrap MIM tabs | a one-column stack from Metal3 leaves 0.058 um2 of Metal4 | every plate tab uses a stack of at least two by two |
| M2.b | drops of the 2 um switches | the two-column Via2 stacks of neighbouring 0.6 um drops came within 0.08 um | 0.6 um more space before each wide device |
| TM1.a, TM1.b | bootstrap MIM tabs | 1.6 um tabs, under the 1.64 um minimum, stopping 0.24 um short of the top plate, which the 9.5 um PCell draws 0.34 um inside the MIM | 2 um tabs that start at the middle of the plate |

The short tabs also left the top plates of xcr and xcx open, which the extraction match reported as unmatched gr and gx nets.
