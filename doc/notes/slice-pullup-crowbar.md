# Slice output gate pull-ups on T

The pull-ups of the S7 and S8 gates were moved from the S5 gate to T, so that they would release at once when a transfer starts and not see the slow rise of g5. In the slice testbench at slow_cold, 3:1 and 0.32 V the drivers then drew 111 fC a firing against 89 fC before, and the efficiency fell from 62.1% to 60.6%. At the end of a transfer the pull-ups turned on with the falling line while g5 still held the pull-downs on, for as long as the line takes to fall. The pull-ups are gated by g5 again.
