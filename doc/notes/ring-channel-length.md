# Ring channel length

Minimum length turned out to be the wrong choice for the ring and its phase buffers. A DC sweep of single devices at slow_cold (ss, 0 C) with 0.35 V on gate and drain gave 7.2 nA/um for the PMOS at 0.13 um against 18.5 nA/um at 0.35 um, and 10.5 nA/um against 389 nA/um for the NMOS. The kit's devices have a strong reverse short-channel effect, so the threshold rises as the channel shortens below about 0.35 um.

Every ring and buffer device is therefore drawn at 0.35 um. That is still short enough for the delay argument against the long-channel ring, because the PMOS current per width falls again above 0.5 um. Only the STOP kill NMOS stays at 0.13 um, where its high threshold keeps it off while STOP is low.

The NMOS to PMOS current ratio at 0.35 um spans 5 (fast_hot, 0.60 V) to 22 (slow_cold, 0.30 V). Each NMOS is sized at a tenth of its PMOS, near the geometric mean of that range.
