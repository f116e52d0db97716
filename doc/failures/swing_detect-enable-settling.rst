ok timed from its first edge after en (swing_detect bench)
==========================================================

The first timing run of benches/swing_detect.sp (scratch copy at ss_cold_low) reported 18 ns from en to ok with the swing 30 mV above the threshold, but ok fell again at 64 ns and stayed low to the end of its 100 ns window. Until the bandgap starts, gref sits at the tank's common mode, so any swing passes, and the bandgap then overshot to put gref at 1.00 V at 68 ns before it settled at 0.83 V near 110 ns. The deck measured the first rising edge of ok and missed the second one. Each response time is now the last edge of ok in its window, a window that ends with ok wrong counts as 1 ms, and the enable window is 200 ns long. ok is now also held at 0 while the start-up node su is high, which removes the first pulse, but a scratch run at ss_cold_low still shows ok high from 58 to 70 ns, while gref passes the swing on its way to the overshoot. ``signoff sim crossings/pll.toml swing_detect --corner ss_cold_low`` gives 116.3 ns to a settled ok. The controller does not see the pulse, since it reads ok 800 ns after each step.
