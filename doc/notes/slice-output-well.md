# Slice output switches on a fixed VOUT well

The well selectors of S7 and S8 were removed and both wells tied to VOUT. Their drains then forward bias whenever the top of CB (3:1) or of CA (2:1) sits above VOUT, which happens during the first rush of every transfer, when the full stack voltage divides between the input and output switches.

The slice bench at fast_hot, 2:1 and 0.60 V, with S8 at 8 um and a 1 um pull-up on the S5 gate, gave 0.22 V from the top of CA to VOUT against the 0.2 V limit. S8 was widened to 11 um and the S5 gate pull-up narrowed, so S5 turns on over a few ns while S8 is already on. The same run gave 0.18 V with a 0.5 um pull-up and 0.16 V with the final 0.4 um. S7 carries about a third of the stack voltage and stays at 6 um, with 0.11 V at fast_hot, 3:1 and 0.40 V.
