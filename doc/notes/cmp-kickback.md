# Comparator kickback on the reference

The first cmp testbench run at tt decided wrongly by more than 20 mV. With FB at 0.480 V and VREF at 0.500 V, DEC stayed low on every strobe, and no trip point was found on either ramp.

The input pair draws its channel charge from both gates when the tail falls. FB sits on the 3.3 pF of weald_fbdiv and dipped by about 4 mV, while VREF, behind only 10 kOhm and the gate, dipped by about 9 mV during the few nanoseconds in which the latch decides. The common-mode kickback therefore turned into a large differential error through the unequal source impedances.

VREF now reaches its gate through 1.6 MOhm of rhigh with 3.3 pF of cap_cmim to VSS inside the comparator, which matches what FB sees from the divider. Both gates then move alike, and the nominal offset fell to below 0.2 mV. The ripple that the kickback leaves on both nodes is common mode, so the testbench takes the mean of each pin over the period before the deciding strobe. The filter settles in about 30 us after VREF is applied.
