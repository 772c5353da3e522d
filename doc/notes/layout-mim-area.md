# Flying capacitor split for MIM.g

The kit's DRC deck limits one MIM device to 5625 um2 (MIM.g), and the schematic's flying capacitors xca and xcb are each a single cap_cmim of 91.2 um by 91.2 um (8317 um2).
The first drawn slice placed them as drawn in the schematic and the deck reported MIM.g twice (build/signoff/layout_w1).
Each flying capacitor is now two cap_cmim of 91.2 um by 45.6 um, one above the other, with their Metal5 bottom plates joined by a Metal5 strip and their top plates by a TopMetal1 strap.
The area, and with it the capacitance at the kit's 1.5 fF/um2, is unchanged, and the extraction match accepts the pair against the one schematic device (build/extracted/weald_slice.spice holds four 91.2 um by 45.6 um MIMs).
The pair has 547 um of edge against 365 um for the square, so the simulated flying capacitance gains the model's small perimeter term.
The schematic cannot be drawn as it stands within the kit's rules, so it should hold the two halves (for example two devices of w=91.2u l=45.6u each) to agree with the layout device for device.
