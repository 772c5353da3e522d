# CK in the strap compare

The reload compares RANGE with the ratio latch of the bank now deciding, which CK selects. In the first netlist of this controller abc built that selection from NAND and NOR gates whose other input was high whenever the latches matched RANGE, so their outputs followed CK. On a copy of the ctrl testbench at fast_hot with a supply source for every cell (schematic), four of these gates took about 17 fC at each CK fall and 10 fC at each CK rise, with the strap never changing. The selection is now placed by hand. CK meets the compare result of each bank in a sg13g2_nand2_1 and a sg13g2_nor2b_1 whose other input is low while that bank's latch matches RANGE, so a CK edge switches none of their outputs.
