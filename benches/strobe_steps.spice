* breakpoints every 3 ns for 45 ns after each CLK edge
* The comparator regenerates inside one step when the step grows over the strobe, because a
* charge tolerance of 1e-12 lets its femtofarad nodes take any step, and the run then stops with
* a time step too small or the latch flips the wrong way. A PWL corner is a breakpoint, so these
* hold the step short until the decision is in the controller and the lines have moved.
vstrobe_steps strobe_steps 0 pwl(0 0 3n 0 6n 0 9n 0 12n 0 15n 0 18n 0 21n 0 24n 0 27n 0 30n 0 33n 0 36n 0 39n 0 42n 0 45n 0 250n 0) r=0
rstrobe_steps strobe_steps 0 1meg
