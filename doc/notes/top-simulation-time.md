# Whole-circuit run time

The conv testbench of the whole circuit at tt, 3:1, 0.32 V and 20 uA did not finish. With a 20 ns maximum step every run stopped with "timestep too small" at about 130 ns, the first edge of the comparator strobe, whatever the solver options (gear or trapezoidal, reltol 1e-3 or 1e-4, looser abstol and vntol, more iterations per point, an ESR on the cell capacitance). With a 1 ns maximum step the run goes through, but the first 1.2 us took 282 s of CPU: 4,243 accepted and 1,580 rejected points at about 14 ms an iteration, so the 60 us of one conv run would take several hours. The circuit has about 1,440 PSP transistors, 768 of them in the synthesised controller, and every clock, strobe, enable and group-line edge forces steps of a few tens of picoseconds.

The design review had estimated 7 to 11 CPU minutes a run. The estimate is off by more than an order of magnitude, so the 29 whole-circuit runs of the locked rows cannot run in CI. The whole-circuit testbenches keep a 1 ns step and a two-minute limit, fail by time-out, and their rows stand in the pending list.

A rerun of the same 1.2 us with reltol 1e-3 in place of 1e-4 took 137 s, with the same VOUT to 0.1 mV, and the trapezoidal method failed at the strobe as before. Even so, a conv run would take about two hours. The fix is still open. The candidates are fewer controller flops and cells, a clock generator without slow-ramp timers, whose sense edges are where the solver fails with large steps, and whole-circuit runs split into shorter pieces that start from a saved state.

The one conv run tried at slow_cold (3:1, 0.30 V, 20 uA, cut to 2 us) shows a second fault. Its operating point did not converge, ngspice fell back to a transient start, and the initial condition on VOUT was lost, so VOUT started at -0.26 V and the circuit never ran. It used 117 s of CPU for those 2 us. The whole-circuit testbenches need a start that holds VOUT and the flying capacitors without relying on .ic through a failed operating point.
