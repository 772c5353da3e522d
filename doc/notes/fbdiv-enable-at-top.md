# Feedback divider enable at the top of the string

The first divider had its enable switch at the bottom of the string. While PGOOD was low, FB sat at VOUT, and after PGOOD rose it relaxed to two thirds of VOUT through 1.6 MOhm and 3.2 pF, about 5 us. An enable step with VOUT held at 0.715 V gave FB at 0.694 V after 0.5 us and at 0.5 V only after 12.6 us, so every decision in the first microseconds after PGOOD was a skip while the 20 uA load drained the 200 pF rail.

The switch is now a PMOS between VOUT and the top of the string, and the top compensation capacitor hangs below it with the string. While EN is low both plates and FB rest at VSS. When EN rises, the top node steps to VOUT through the switch, and the capacitive divider, balanced against the string, puts FB at two thirds of VOUT at once. The fbdiv testbench with EN rising at VOUT = 0.715 V gave FB within 0.22, 1.60 and 1.65 mV of two thirds of VOUT 100 ns after the edge at tt, slow_cold and fast_hot.
