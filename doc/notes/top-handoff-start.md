# Handoff start and the two-state trip stages

The first co-simulated handoff run at tt started with VOUT held at 0.68 V through its operating point, and PGOOD had not risen after 70 us. A 12 us rerun showed OV high from the start with VOUT at 0.68 to 0.80 V, so STOP held the ring and the pump never ran. Between its falling and rising trips each trip stage of weald_pgood has two solutions, and the operating point had taken the high one for OV.

The handoff testbench now takes its operating point with VOUT at 0.30 V, under every trip, where each stage has one solution, and lifts VOUT to 0.68 V by 0.25 us before the source opens at 0.3 us. The noload testbench starts the same way from 0.55 V, which lies under the power-good falling trip at every corner, so that PGOOD resets the controller's flops before the pump carries VOUT through the rising trip.
