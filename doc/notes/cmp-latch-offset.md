# Latch offset referred to the input

Sensitivity runs on the cmp testbench at tt put 10 mV in series with the gate of one device and read the shift of offset_mv. With a 3 um by 2 um input pair and 0.5 um by 0.5 um latch devices, the latch NMOS reached the input at 0.45 of its threshold shift, about 3.5 mV of sigma per device and well above the 3.0 mV target.

The pair's channel charge is several times the capacitance of dfb and dref. When the tail fell, both nodes were pulled from 0.8 V to 0.2 V within a nanosecond by charge sharing, before the latch NMOS turned on, so the difference built on them was lost and the latch resolved mostly on its own mismatch. A variant with the sources on VSS and clocked switches in the drains was also tried. It cut the power by two thirds but made the switches and latch dominate (more than twice their threshold shift at the input), because the drain node with its channel capacitance dumped dfb and dref at once.

The pair is now 1 um wide and 6 um long, which keeps it near weak inversion, and dfb and dref carry 5 fF of cap_cmim each. The latch NMOS then reaches the input at 0.35 and the latch PMOS at 0.04. With 2 um2 latch NMOS the estimate was 2.6 mV, and 30 samples gave 3.0 mV at tt and 2.8 mV at slow_cold. At fast_hot they gave 4.0 mV, which leaves mean plus 3 sigma only 0.1 mV inside the 12 mV limit. The pair is in stronger inversion there, so its gain over the latch threshold is lower. Larger latch NMOS or more capacitance on dfb and dref are the next steps, and both cost power.
