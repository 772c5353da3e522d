# Meter test waveforms

The `.dat` files here are written by `make_cases.py` in this folder (`python3 tests/cases/make_cases.py`) and are committed with it. Each holds a resistive divider of known efficiency (50%), mean (0.5 V) and ripple (20 mV) in the layout of ngspice's `wrdata`, or a damaged copy of it. `capacitor_ramp.dat` is an ideal converter that charges 500 pF from 0.74 to 0.76 V while it feeds a 37.5 kOhm load, with the output ammeter in series with the load alone, so its efficiency is the load's energy over the input's, which the capacitor's stored energy keeps below 100%. `late_first_fire.dat` is the divider with a `fired` column in which no group fires before the period that starts at 8 us, so that the window of `--start-after` starts at the first rising clock edge after 8.1125 us.
