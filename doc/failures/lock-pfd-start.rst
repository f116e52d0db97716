Whole-loop run started with up asserted (lock)
==============================================

``benches/lock.sp`` left the PFD's dynamic nodes to the operating point, which came up with up asserted, so vp started at 1.175 V and fell back with the 12.5 ns time constant of R and Cp while the oscillator ran fast. Its single first reference pulse, 0.3 ns after the divider's last power-up edge, also held dn from the first power-up edge until then. In the CI run of commit bf61b14 the deck settled in 243 ns from an initial error of −433 ps, with 11.8 ps over the hold window.

The deck now starts as the loop bench's ten-cycle deck does (see loop-cycles-start). The PFD's first-stage, output and reset nodes are set by ``.ic`` with up and dn low, and each power-up edge of the divider meets its own 0.6 ns reference pulse, so the PFD gives only reset pulses before the train. In a copy of the deck at tt, with the PFD as it was before its reset resistor was shortened (9.5 to 7 µm) and its first driver stages widened, and with the third pass at 0.8 µs, the first pass found power-up edges at 1.12 and 3.64 ns, and the second pass found the first regular edge at 9.45 ns with vp at 0.608 V. The error shrank every cycle from −500 ps at the first train edge to −25 ps at the 15th, overshot to +9.9 ps and decayed to +3.7 ps by the end of the run. settle_ns still counts from the first reference edge of the record, which is now the pulse at the first power-up edge.

With the present PFD the same start finds the same power-up edges and vp at 0.614 V at the first regular edge, and the loop settles three cycles later. The third pass is now counted in reference cycles rather than set to 0.8 µs, and the second pass stops 15 ns after the last power-up edge instead of running 40 ns, since the first regular edge is all it looks for. The runs below are all at tt on the extracted bank and schematic cells. CPU is the user time of the whole command on the shared machine, so it moves with the load.

.. csv-table::
   :header: "Run", "PFD", "Third pass", "settle_ns", "hold_error_ps", "Power (mW)", "CPU (s)"

   "copy of the deck", "earlier", "0.8 µs", 183.8, 9.9, 8.68, 2455
   "``signoff sim signoff/pll.toml lock --corner tt``", "present", "59 train edges (743 ns)", 221.3, 15.6, 8.68, 1854
   "``signoff sim signoff/pll.toml lock --corner tt``", "present", "61 train edges (767 ns)", 221.3, 8.4, 8.68, 1842

With 59 train edges the hold window began two cycles after the settling point and took in the tail of the settling (−15.6 ps). The deck now ends half a cycle after the 61st train edge, which leaves four cycles (50 ns) for a slower settling before the hold window would take in an error over 30 ps.
