# Slice transfer too slow at slow_cold

The slice bench at slow_cold, 3:1 and 0.30 V gave 8.6 kOhm of output resistance for 16 units against the 7 kOhm limit, with only 78% of the packet landed 125 ns after the group line rose.

The transfer path has three switches in series with 6.25 pF. S5 is an NMOS with its source at VIN and a gate boosted to VIN plus VOUT, so it sees only about 0.65 V of drive with body effect, and the drive of S6 falls with the top of CA as CA discharges. At ss and 0 C both were near 1.5 kOhm.

S5 was widened from 6 to 10 um, S6 from 4 to 8 um and S7 and S8 from 3 to 4 um. The same run then gave 6.7 kOhm and 96% of the packet by 125 ns. The rest switches S1 and S3 were narrowed to 3.5 um to win back drive energy, because the rest phase has 265 ns and settles with margin.
