Flow rows lost in a parallel make, and a swing detector sample lost to KLU
==========================================================================

Two CPU changes of commit 4ae6ad0 broke its two-core CI (``bash .ci/run`` in a clean clone, pinned to cores 0 and 1), which ended pll SIGNOFF FAIL.

Flow rows
---------

``make test`` ran ``$(MAKE) -j2 unit signoff`` so that the unit tests would keep the second core busy. The jobserver of that make reached the stock flow's own make through MAKEFLAGS, and the flow then stopped on "No rule to make target results/ihp-sg13g2/pll_control/base/2_1_floorplan.sdc", so logic_route, logic_setup and logic_hold had no value. The flow's makefile is not safe to run in parallel at that step.

Fix: ``make test`` runs ``unit`` and then ``signoff`` again, as before. ``signoff sim signoff/pll.toml flow`` on the tree of commit 3142b5c met all three rows (0 violations, 2.82 ns setup and 0.13 ns hold slack). The whole CI was not run again on that tree.

Swing detector sample
---------------------

KLU in ``benches/swing_detect.sp`` gave the same figures on the nominal deck at tt, but mismatch sample 8 at tt ended its transient at once ("indexing a scalar (time)"), so the two sampled swing rows, already pending, had no value for it.

Fix: the deck factors with Sparse again. ``signoff sim signoff/pll.toml swing_detect --corner tt`` on the tree of commit 3142b5c gave every sample a value, 0.531 to 0.700 V, as before. KLU stays in the lock, vi window and bias decks, whose runs in that CI all gave values.
