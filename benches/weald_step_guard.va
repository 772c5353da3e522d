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
// A node that drives a high-gain stage from a slow ramp (the delay line's last slow stage into
// d4) can also be given a window, a band of the rail p to n, inside which its step carries it
// by at most dvwin, and its step is at most twin long: the gain of the next stage rises so
// fast there that the slope of the last step understates the next one, and a slow node that
// drives a stage whose edge resets the controller (the power-good buffer) needs short steps
// however slowly it moves.
//
// The slope is the derivative that the simulator's own integration gives: an internal node s
// carries 1e-9 dV/dt (volts per nanosecond) through a 1 uS conductance, so that its charge
// (1e-15 C per volt) stays far under chgtol and the guard adds no truncation-error bound of
// its own.

`include "disciplines.vams"

module weald_step_guard(a, p, n);
    inout a, p, n;
    electrical a, p, n;
    electrical s;
    // largest change of V(a, n) in one step, V
    parameter real dvmax = 0.2 from (0:inf);
    // the same inside the window lo to hi, as shares of V(p, n); no window by default
    parameter real dvwin = 0.2 from (0:inf);
    parameter real lo = 0 from [0:1];
    parameter real hi = 0 from [0:1];
    parameter real twin = 1 from (0:inf);
    // shortest step the guard asks for, s
    parameter real tmin = 20e-12 from (0:inf);
    real slope, share;
    analog begin
        I(s) <+ 1e-6 * V(s);
        I(s) <+ -1e-6 * ddt(1e-9 * V(a, n));
        // V per ns; a floor of 0.1 mV/ns leaves the step to the simulator on a quiet node
        slope = abs(V(s));
        share = V(a, n) / max(V(p, n), 0.1);
        if (share > lo && share < hi)
            $bound_step(max(min(dvwin / max(slope, 1e-4) * 1e-9, twin), tmin));
        else
            $bound_step(max(dvmax / max(slope, 1e-4) * 1e-9, tmin));
    end
endmodule
