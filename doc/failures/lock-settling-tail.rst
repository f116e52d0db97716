Whole loop on transistors still outside ±30 ps after 1.3 µs (lock)
==================================================================

The ``lock`` bench in a clean CI run at tt (``signoff run signoff/pll.toml``, the deck at 1.3 µs with the pumps on from the operating point) started from −433 ps, swung to −600 ps, crossed zero at about 300 ns, overshot to +180 ps and was still +56 ps at the end of the run, decaying with a time constant of roughly 700 ns. It gave hold_error_ps = 126 and no settling time, and the supply power was 8.74 mW. Two start-up faults add a frequency error to the intended 0.5 ns phase step:

- The operating point leaves the PFD with up asserted, so vp starts at 1.175 V instead of vref and falls back with the 12.5 ns time constant of R and Cp, which advances the VCO by most of a cycle before the first comparison.
- vi ended at 0.661 V against the 0.642 V preset, and vp at 0.624 V against vref, so the preset taken from the 40 ns run with the pumps off was about 19 mV low, which the integral path then has to slew out through its slow zero.

The fix is a defined start for the PFD (its state nodes set by ``.ic`` with up and dn low) and the preset vi taken from the locked loop itself, then a run long enough for the integral tail. One 1.3 µs run of the deck with those two changes, through ``scripts/run_bench`` at tt (1987 s of CPU), settled in 943 ns but gave hold_error_ps = 45, because its last 40 cycles begin before the settling point. The committed deck does not carry the changes yet, since they have not been through a whole CI run, and the run must be lengthened to about 1.5 µs.

After the pump repair
---------------------

The committed deck was run unchanged after the cell repairs that followed: the 5 kΩ varactor gates, the filtered vgate, the vi window, and the pump selects made transmission gates. Before the last of these, each code and trim select was a single NMOS pass device that took about 1 µs to settle a source gate (``pump-gate-select``), so the pumps delivered their code current late after every change of state, which is the repair that bears most directly on the loop's response. The run through ``signoff sim signoff/pll.toml lock --corner tt`` (2270 s of CPU) settled in 318 ns from an initial error of −433 ps, with hold_error_ps = 6.9 and 8.72 mW, so both rows are met. We have not run the deck with one repair at a time. That run still started with up asserted (vp at 1.175 V at the first edge). The deck now sets the PFD's state nodes as the loop bench's ten-cycle deck does (``lock-pfd-start.rst``).

Recorded attempts at lock_typical and lock_typical_hold
--------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Set-up at tt
     - settle_ns
     - hold_error_ps
     - CPU
   * - 1
     - 2 µs, band 9, vi preset 0.545 V from ``vco_tune``, first PFD and pumps (driver offset about 250 ps), pumps enabled after the first reference edge
     - not settled
     - 188
     - 4911 s
   * - 2
     - 2 µs, band 10, vi preset 0.642 V, PFD drivers resized and pumps with fewer devices, pumps enabled after the first reference edge (they then need about 1 µs to deliver their current, see pump-enable-recovery)
     - not settled
     - 229
     - 3024 s
   * - 3
     - 1.3 µs, as attempt 2 with the pumps on from the operating point and a first reference pulse clearing the divider's power-up edges (the CI run above)
     - not settled
     - 126
     - 1972 s
