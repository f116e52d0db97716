late lost for a long pulse ending near the reference edge (pfd)
================================================================

The transistor-level lock flag set a seen latch on ``long``, captured seen or long in a C2MOS latch that closed on the reference edge, and then cleared seen with a pulse from ref_d and ref_db. A ``long`` edge that fell after the capture latch had closed and before the clear pulse ended was cleared without being captured. The sweep described below, run on that cell, read late clear in the third and fourth reference cycles for a lead of 1.625 ns at ss_hot and 1.0 ns at ff_cold, although it was set for larger leads. For leads one or two steps smaller it was set in one cycle and clear in the next (1.375 and 1.5 ns at ss_hot, 0.75 and 0.875 ns at ff_cold), and at 1.75 ns at ss_hot it changed inside the fourth cycle. For a lead the timer's ``long`` rises about 1.1 to 1.4 ns after the divider edge, which puts it next to the reference edge for exactly these leads.

The flag is now built from kit cells. ``count`` is a sg13g2_dfrbp_1 clocked by ``long`` with D tied to its own Q_N, so it toggles once for every pulse longer than the timer's threshold. Two flops clocked by ref_d sample ``count`` in turn, and their XOR is high for the reference cycle after one that held a toggle. A toggle is never lost, since it only changes ``count`` and is seen at whichever reference edge follows it. A fourth flop samples ``long`` itself on ref_d and is ORed into late, so that late stays set while up or dn stays high over several cycles and gives no toggle. The flops have no reset, because the XOR reads the same for either start state after two reference edges.

A sweep of the cell with its switch loads (the loads of ``benches/dev/pfd.sp``, one PFD a run, divider leads and lags of 0.5 to 3 ns in 125 ps steps, late read over the third and the fourth reference cycle) gives a late that is monotonic in the error at all three corners, the same in both cycles, and never changing inside a cycle:

========  ===================  =================  ===================  =================
corner    lag, highest clear   lag, lowest set    lead, highest clear  lead, lowest set
========  ===================  =================  ===================  =================
tt        0.75 ns              0.875 ns           0.75 ns              0.875 ns
ss_hot    0.875 ns             1.0 ns             0.875 ns             1.0 ns
ff_cold   0.625 ns             0.75 ns            0.5 ns               0.625 ns
========  ===================  =================  ===================  =================

This sweep is a scratch deck and is not part of the signoff benches. ``signoff sim signoff/pll.toml pfd --corner C`` meets every pfd row at tt, ss_hot and ff_cold with the new flag and the driver change of pfd-charge-gain. With only the flag changed, the aligned case at tt drew 89.6 µW against 85.2 µW before, so the four flops cost about 4 µW at 80 MHz.

At ff_cold a lead of 0.5 ns takes the ramp to 0.659 V and a lead of 0.625 ns to 0.730 V, where ``long`` rises to 1.11 V. The clear row at 0.5 ns therefore rests on the timer with little margin at that corner, which the flag does not change.
