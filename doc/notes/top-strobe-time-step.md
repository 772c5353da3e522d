# Time step over the strobe

With the bridges mended, seven of the nine co-simulated runs at tt still stopped with "timestep too small, cause unrecorded", each between 8 and 22 ns after a CLK edge, while CC was high or falling. The cmp testbench had shown the same fault without any co-simulation: with a 5 ns maximum step the StrongARM latch started to resolve one way and finished the other, and at slow_cold the run stopped at a falling edge of CC. The charge tolerance of 1e-12 lets the latch's femtofarad nodes take steps that the truncation error would otherwise refuse, so the regeneration falls inside one step and Newton's method fails or lands on the wrong side.

Each whole-circuit testbench now includes a PWL source with corners every 3 ns for 45 ns after each CLK edge, which are breakpoints and keep the step short while the comparator decides. On a 4 us run of conv at 3:1, 0.40 V and 20 uA, which had stopped at 2.77 us, the breakpoints gave 67.5 s, a 2 ns maximum step everywhere 72.7 s, and chgtol 1e-13 95.4 s, and all three went through. The breakpoints also cut the Newton iterations per time point from about 5.9 to 4.5.
