# Meter test waveforms

The `.dat` files here are written by `make_cases.py` in this folder (`python3 tests/cases/make_cases.py`) and are committed with it. Each holds a resistive divider of known efficiency (50%), mean (0.5 V) and ripple (20 mV) in the layout of ngspice's `wrdata`, or a damaged copy of it.
