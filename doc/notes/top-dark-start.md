# Dark start at full light

The darkstart testbench at fast_hot started the ring, the pump and the power-good detector from 0 V at 0.60 V input into 200 pF, with no run clock, so that only OV can stop the ring. OV rose 3.0 us into the run, when VOUT had reached 1.196 V, against a static OV trip of 0.98 V. VOUT peaked at 1.211 V and the top node of the pump at 1.503 V, just past the 1.5 V rating of the devices.

The OV tap of the string is compensated, but the first stage behind it runs on a few nanoamperes and lags the rail by about 400 ns at 0.6 V/us. The fix is a faster OV stage (more current in the OV path only, with a capacitor on its output against the coupling from the rail). The case is kept as the row darkstart_device_voltage and stands in the pending list until then.
