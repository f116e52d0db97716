Pump trim bench read trim_dn while nbias recovered from its step (pump_trim)
===========================================================================

The pump trim bench ran both trim units in one 600 ns transient. trim_up was high from the operating point and read over 100 to 200 ns, then trim_dn was switched on at 200 ns and read over 500 to 600 ns. The step of trim_dn kicks nbias, which takes about 1 µs to recover at ss_hot, so the trim_dn window still read the recovery. At ss_hot it gave trim_dn_error_pct = −3.11 with vp − vref still moving by −6.46 mV against the 100 ns before the window, and at tt −1.15 with a move of −0.49 mV (``signoff sim signoff/pll.toml pump_trim --corner C`` on the tree of commit efaf111, schematic).

We ran trim_dn alone, held high from the operating point, for 1 µs at ss_hot and read vp − vref over every 100 ns: −260.72 mV over 100 to 200 ns, then −261.03, −261.22 and so on to −261.57 mV over 900 to 1000 ns, against 2·I_unit·R = 260.31 mV. The settled error is about +0.49%, so the old window read 3.6% from it, and a window 100 ns after the operating point reads 0.33% from it.

Each trim unit now has its own 200 ns run from the operating point, with its offset read over the second 100 ns and its change from the first 100 ns printed as before. The unit current and R are still read at the operating point of the first run. trim_dn_error_pct is now −0.60 at tt and +0.16 at ss_hot, and trim_up_error_pct is unchanged (−0.29 and −0.65). Steps of up to 200 ps in place of 100 ps moved both figures by 0.01% or less at tt. The bench takes 89, 99 and 102 CPU-seconds at tt, ss_hot and ff_cold against 195, 176 and 174 before (``/usr/bin/time signoff sim signoff/pll.toml pump_trim --corner C``, each pinned to one core on a busy machine).
