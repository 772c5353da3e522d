# Comparator testbench runs that gave no value

In the fast_hot run of the cmp testbench before the reference network was copied from the divider (build/signoff/cmpfh), 7 of the 30 samples gave no offset figure. They failed in three ways.

Samples 10 and 30 stopped with a time step too small at node xdiv.enb, 18 ns after a CLK edge, while CC was falling. The configuration's charge tolerance of 1e-12 is far above the charge on the femtofarad nodes, so it takes no part in the step control there. The same fault stopped 3 of 30 samples again with the present comparator (build/signoff/cmpw_mc_fast_hot, samples 4, 14 and 30). The testbench now sets `.options chgtol=1e-14` after the configuration's options, as the ctrl and noload testbenches do. A run then takes about 1.8 times as long.

Samples 2, 15 and 23 found both trips, but in the decision-time run DEC did not flip. That run started from the operating point and read DEC after 2 us, while the divider and the reference filter settle to their kickback ripple with a time constant of about 5 us. With the unmatched reference network of that version the two gates settled to different levels, so the 1 mV steps were measured about a trip point that had not yet been reached. This was not checked sample by sample. The run is now 8 us long, DEC is read after 7 us, and the reference network is matched. Sample 20 turned DEC against 20 mV of overdrive at one strobe of the down ramp. It was not examined further.

The decision time is now taken from the CLK edge, which starts the strobe in weald_clkgen, to DEC settled at 10% or 90% of VDD, where it used to start at CC. To keep the 30 samples of a corner near 25 minutes on two cores, the search now ramps FB over 0.486 to 0.514 V in steps of 1.2 mV a strobe. The mean of the two trips then carries 0.25 mV rms of quantization, and the hysteresis figure moves in steps of 1.2 mV.
