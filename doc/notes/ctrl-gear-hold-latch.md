# Gear clock hold latch

The gear clock is CC NOR a held copy of "not step", so that it rises once as CC falls and the step can change freely after the gear flops have loaded. The hold was first a set-reset pair of gates, which could be set again between strobes when the step fell. In the Icarus run of a synthesised netlist with one such hold for each gear bit and the kit's cell models (seed 1, 100 edges), the simulation stopped advancing at 2768 ns, at the end of a strobe. After the gear flops toggled, the toggle of bit 0 fell and rose again within the same time step, and the two gates of its hold then switched together without end. On transistors the same glitch can leave a runt on the gear clock, and a second clock edge steps the gear twice.

The hold is now a latch of two sg13g2_a21oi_1 gates that is transparent only while CC is high, fed with the step and its inverse. Nothing that happens between strobes reaches it. The Icarus runs of the netlist then completed with no mismatch against the sixteen-flop RTL.
