Kit flip-flops made the PFD reset pulse too long (pfd)
======================================================

The first cut used two sg13g2_dfrbp_1 flops with D tied high, reset through a NAND of the two Q outputs and two sg13g2_inv_1 as the reset delay. benches/dev/pfd.sp at tt gave up and dn pulses of 439 ps and 436 ps with ref and div aligned, above the 300 ps limit before any corner spread. With the clock still high, the reset of this flop reaches Q through the master latch, the slave pass gate and two inverters, driven by 0.42 µm reset devices, so that path alone takes most of the pulse and cannot be shortened from outside the cell. The flops were replaced by transistor-level set flops (D = 1, a precharged node X and an evaluated node Y), whose reset acts on Q directly. With the reset path described in pfd-reset-spread, benches/dev/pfd.sp gives a reset delay of 214 ps at tt.
