Lock flag on long_b moved the pulse timer (pfd)
===============================================

The capture latch of the lock flag first took long_b from the timer for its seen-or-long input. benches/dev/pfd.sp at tt gave long_delay_ps = 1143 against 1122 before the change, because the latch added 1 µm of gate to long_b, which until then drove only the long inverter, and that shifts the 1 ns threshold of late. The latch now takes long_n from its own inverter on long, sized so that long carries about the 2.7 µm of gate it had before, and long_b drives the long inverter alone. benches/dev/pfd.sp then gives long_delay_ps = 1121 at tt, 1428 at ss_hot and 876 at ff_cold.
