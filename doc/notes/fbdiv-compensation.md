# Feedback divider compensation

The fbdiv testbench at tt stepped VOUT to 0.75 V with the divider enabled. With capacitors of exactly 2:1 (2.0 pF over 1.0 pF), FB stood at 0.4917 V 50 ns after the step and crept up to 0.4998 V over several microseconds, 1.7% low at first. The rhigh string adds about 0.1 pF of its own capacitance to FB, which the capacitive divider sees and the resistive one does not.

The top capacitor was raised to 2.2 pF, twice the lower capacitance with the string's share included. FB is now within 0.6 mV of its final value at 50 ns and at 500 ns.
