Loop at ss_hot holds a static phase error outside ±30 ps (loop)
===============================================================

The fitted settling run of the loop bench at ss_hot (``python3 -m wicktail.loop_bench --corner ss_hot`` by hand with the model bench's ss_hot fit, band 6, vi preset 0.576 V, codes 23 and 5, 2 µs) pulled the 0.5 ns step in to −30 ps by the 15th reference cycle, but the error then drifted back out to a static −38 ps, so the run has no settling time (settle_hold_error_ps = 38.5). The divided edge leads, so dn is the longer pulse, and yet vi rose by 2.5 mV over the last 0.9 µs. The integral node therefore takes a net upward current of about 0.26 µA at 125 °C (38 ps of dn at 73 µA a cycle plus the rise of vi on 13.8 pF), which is either leakage into vi or an up and down mismatch of the integral pump while both are on for the reset delay. The model bench's DC fit of the integral pump at ss_hot gives units of 14.62 and 14.60 µA, so the mismatch is not in the static currents. The same loop at tt settles in 362.5 ns with a residual of +10 ps. The offset bench later found no leakage into vi at ss_hot, and unequal on-times of the integral pump's two output switches there (pfd-switch-timing-ss_hot). No fix has been made yet, and lock_corners stays pending at ss_hot.
