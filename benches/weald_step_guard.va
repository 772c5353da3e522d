// weald_step_guard
// A testbench element of the whole-circuit benches, not part of the IP. It draws no current
// from its node: it bounds the simulator's next time step so that the node moves by at most
// dvmax in one step, at the slope of the step just accepted.
//
// Why: the benches run with chgtol 1e-12 for speed, so the local truncation error never binds
// on a node of a few femtofarads, and a step can grow to a nanosecond just before a fast
// regenerative chain switches (the strobe's delay line into its sharpeners, the comparator's
// set-reset latch, the power-good buffers with the controller's reset). The kit's PSP model has
// no Newton limiting, so such a step can give an iterate far outside the rails and a
// non-finite device current, and ngspice then restarts every smaller step from that iterate
// (doc/notes/top-timestep-nan.md). The guard holds the step short on those few nodes only.
//
// The slope is the derivative that the simulator's own integration gives: an internal node s
// carries 1e-9 dV/dt (volts per nanosecond) through a 1 uS conductance, so that its charge
// (1e-15 C per volt) stays far under chgtol and the guard adds no truncation-error bound of
// its own.

`include "disciplines.vams"

module weald_step_guard(a, n);
    inout a, n;
    electrical a, n;
    electrical s;
    // largest change of V(a, n) in one step, V
    parameter real dvmax = 0.2 from (0:inf);
    // shortest step the guard asks for, s
    parameter real tmin = 20e-12 from (0:inf);
    real slope;
    analog begin
        I(s) <+ 1e-6 * V(s);
        I(s) <+ -1e-6 * ddt(1e-9 * V(a, n));
        // V per ns; a floor of 0.1 mV/ns leaves the step to the simulator on a quiet node
        slope = abs(V(s));
        $bound_step(max(dvmax / max(slope, 1e-4) * 1e-9, tmin));
    end
endmodule
