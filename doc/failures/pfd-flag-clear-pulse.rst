Clear pulse of the lock flag too short to clear seen (pfd)
==========================================================

The first transistor-level lock flag cleared its seen node with a pulse from a NAND of ref_d and ref_db, where ref_db came from an inverter with a 0.3 µm by 0.5 µm NMOS. benches/dev/pfd.sp at tt gave late = 1 in all five cases. A transient of the same deck showed clear_b falling only to 0.47 V, because ref_db fell within about 50 ps of ref_d rising, so seen_b was never pulled high and the flag kept the set state of the operating point. The NMOS was made 0.15 µm by 0.8 µm. A transient of the cell alone then gives a clear pulse of 243 ps at tt, 399 ps at ss_hot and 157 ps at ff_cold, starting 105 ps after the capture latch closes at tt, and benches/dev/pfd.sp gives late = 0 aligned and at ±0.5 ns and late = 1 at ±3 ns at all three corners.
