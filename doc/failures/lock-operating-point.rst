Operating point of the whole loop fails on the divider
=======================================================

The first pass of ``benches/lock.sp`` at tt stopped before the transient with "Transient op failed, timestep too small" after gmin and source stepping had both failed, and every node came back as nan. With the oscillator at rest its balanced DC point puts the self-biased LO buffer at mid-supply, so ``clk_div`` sits near 0.6 V and the TSPC latches of the divider have no unique DC state, with some dynamic nodes left without a DC path. We hold ``clk_div`` at 0 V for the operating point with an ``.ic`` and add ``.option rshunt=1e10``, a 10 GΩ shunt on every node, which is more than 1000 times the resistance that would disturb a dynamic node within a reference cycle. The operating point then converges, and the first divider edge after 20 ns came at 21.9 ns in the same run.

The divider also leaves its power-up state with a stray edge (1.1 ns in that run), which would hold ``dn`` high until the first reference edge. The pumps therefore have their own enable (``en_pump``), which the bench raises 3 ns after the first reference edge, as the controller does when it closes the loop.
