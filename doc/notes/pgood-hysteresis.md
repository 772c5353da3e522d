# Power-good hysteresis

The first cut shorted a short segment at the foot of the string from each output, which lowered both taps once an output was high. The OV tap is compensated by cap_cmim, and a switched segment changes the resistive ratio but not the capacitive one, so the tap relaxed toward its new value with a time constant of about 30 us. In the pgood testbench at tt with a 100 us ramp, the tap ratio wandered between 0.42 and 0.445, and OV rose at 1.09 V in place of about 1.0 V. Putting a capacitor across each switched segment would have needed 20 to 40 pF.

The string is now never switched. It has four taps, and each trigger input is connected through an nmos pass switch to the upper tap while its output is low and to the lower one once it is high. The switches are driven by the output and by its complement from inside the buffer, so they break before they make. The OV tap in use while the rail rises is the only one that is compensated.

The large pmos gate of the input stage couples its input to VOUT. With the tap behind a high resistance it raised the PGOOD input by about 0.025 of VOUT on a 12 mV/us ramp. The input pmos was reduced to 0.6 by 60 um (0.6 by 40 um for OV), and the compensating top capacitor on the OV tap is trimmed by about 0.1 pF for its gate.
