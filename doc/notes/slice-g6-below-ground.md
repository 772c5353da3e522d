# Slice S6 gate below ground at slow_cold

The 34-transistor slice at slow_cold, 3:1 and 0.30 V showed the S6 gate at about -0.08 V through the rest phase. It fell from 0.12 V to -0.11 V within 4 ns of the end of the transfer, while S4 turned on and the bottom of CB fell by about 2 VIN, coupling the S6 gate down through the gate overlap of S6. The only pull-up was a PMOS from the top of CA with 0.30 V across its gate at ss and 0 C, so it stayed subthreshold and never restored the node. S6 was then partly on across CA while the unit rested, and the bench could not find the S6 gate crossing half of VIN.

An NMOS from the top of CA to the S6 gate, gated by the inverted group line, now holds the gate at VIN whenever T is low. Both pull-ups go to the same node, so no path from VOUT is added. With this device, and the g2 pull-ups narrowed from 0.4 to 0.3 um in the same run, the g6 crossings were found at every corner and the efficiency at slow_cold, 3:1 and 0.30 V went from 64.2% to 64.9%.
