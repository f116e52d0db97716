First whole-loop run did not settle (lock)
==========================================

The first 2 µs run of ``benches/lock.sp`` at tt (band 9, vi preset to 0.545 V, the older PFD and pumps) started from −500 ps as intended, but the phase error ran on to −1000 ps, swung to +400 ps and was still +110 ps at the end, so it never entered the ±30 ps window (settle_ns 1975, hold_error_ps 188). Two faults added up. The preset came from ``vco_tune``, which loads each tank side with 50 fF and drives vp and vi from ideal sources, so in the loop the VCO did not sit at 2.400 GHz at that vi, and vi had to travel down to 0.415 V. The PFD drivers were also too weak for the pump switches, which left a static offset of about 250 ps (see pfd-driver-load). We now take the preset from the loop itself: the first pass of the deck runs with the pumps off and prints the free-running frequency, which gave 2.3897 GHz at vi = 0.56 V and 2.4049 GHz at 0.68 V in band 10, so the preset is band 10 at 0.642 V. The PFD drivers were resized, and ``benches/dev/pump_offset.sp`` at tt then gives a static phase error of +0.7 ps.
