# Slice S6 gate boosted below ground

S6 has only the top of CA, about 2 VIN, as gate drive, and was the weakest switch of the stack at slow_cold. Its gate is now coupled by a 37 fF MIM from the S7 gate, so it rests at the top of CA and falls to about VIN less 0.64 V in a 3:1 transfer. Only p+ diffusions in wells at the top of CA touch the node. With the boost, S6 went from 8 um to 2 um and the transfer switches could be halved; in the slice testbench at slow_cold, 3:1 and 0.32 V the efficiency per firing went from 62.1% to 64.6% over three runs.

In 2:1 the S6 gate follows the top of CA through a PMOS on R3. With the S7 gate left floating at VOUT in 2:1, the fast_hot run at 2:1 and 0.60 V coupled it up to 0.98 V, 0.23 V of forward bias on the drain of its pull-up. A PMOS on R3 now holds the S7 gate at VOUT in 2:1, which costs the 25th transistor; the same run then gave 0.09 V.
