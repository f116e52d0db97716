CPU time of the loop bench
==========================

The loop bench fits the locking band and the blocks around it, runs the model's step response, the fitted settling deck (``benches/loop/settle.sp``) and the ten transistor cycles (``benches/loop/cycles.sp``), and compares them. In the CI of commit 29eee8c it took 964, 724 and 1022 CPU-seconds at tt, ss_hot and ff_cold:

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - Fit and operating point
     - 212
     - 162
     - 222
   * - Settling deck
     - 286
     - 204
     - 298
   * - Ten cycles
     - 465
     - 356
     - 501
   * - Whole bench
     - 964
     - 724
     - 1022

Of the fit's 212 s at tt, the band's staircase took 87 s, the four-band scan 41 s, the divider 42 s, the PFD 23 s and the pumps 12 s.

Where the time points go
------------------------

We reran both transistor decks of that CI run by hand at tt with ``rusage everything`` (other runs shared the core, so the times read high).

- The ten-cycle deck took 25505 time points over 160 ns, of which 1842 were rejected, with 3.5 Newton iterations a point and 90% of the time in the device load. Half of its accepted steps sit at the 8 ps limit, which is the kit's 50 steps a cycle of the 2.4 GHz tank, and nearly all the rest at 4 to 7 ps, evenly over the run (1471 points in every 10 ns after the first), which is the truncation control of the tank itself. The first 34.5 ns hold the tank's start-up and the two regular divided edges that place the train and give the preset's drift, so the run holds no idle stretch that a figure does not use.
- The settling deck took 33100 points over 1506 ns, and 27503 of its steps were at the 50 ps limit. The rest fall within about 1 ns of the reference and divided edges. Neither the divided edge nor the PFD and pump pulses cut the step by themselves: at 50 ps the steps run straight through the divided edge at 3.22 ns, so the limit is what times the edges.

Changes kept
------------

- The settling deck's first pass runs for 5 ns instead of 8 ns, since the buffered reference crosses by 4.16 ns at every corner (4.13, 4.16 and 4.12 ns at tt, ss_hot and ff_cold in that CI). The second pass sets its reference pulse with ``alter`` instead of ``alterparam`` and ``reset``, which parsed the deck again. A 60 ns settling run at tt from the CI's preset gave the same 1339 time points and the same edges to 0.1 fs, in 23.8 s of CPU against 28.8 s. The pass now also stops the deck when one of its three edges is missing, since a failed measurement keeps its earlier value.
- The band scan's first plateau is 25 ns instead of 40 ns. Only the band code is taken from the scan, and the fit itself comes from the band's own run. At tt the scan alone took 34.2 s against 47.1 s for the 40 ns plateau run at the same time, its four frequencies moved by 0.05 to 0.07 MHz, and the band stayed 8 with the same margin. The fit of the whole bench at tt is the same as in the CI.

Tried and not kept
------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Result
     - Run
   * - Settling step limit 200 ps
     - 12715 points instead of 33100, but the first error moved from −493.8 to −562.3 ps, the errors of the first cycles by up to 112 ps, and the run no longer settled (hold error 30.1 ps)
     - settling deck of the CI at tt, by hand
   * - Settling step limit 100 ps
     - 19133 and 16169 points at tt and ss_hot. settle_ns 962.5 to 1000.0 ns at tt and 187.5 ns unchanged at ss_hot, but the settling comparison moved from 10.20 to 13.47% at tt and from 11.88 to 14.67% at ss_hot, where it sets step_error_pct
     - settling decks of the CI at tt and ss_hot, by hand
   * - 1 pF on the fitted divider's edge node, so that its charge cuts the step at the edge
     - the step control did not react (1349 points against 1339 in 60 ns at 50 ps), and at 200 ps the first error was still −559 ps
     - 60 ns settling runs at tt, by hand
   * - Scan with a 15 ns first plateau and 8 ns band steps
     - band 5 kept at ss_hot, but band 0 read 2.4 MHz high and band 10 1.2 MHz low
     - scan alone at ss_hot, by hand
   * - Scan with a 20 ns first plateau
     - band 0 read 1.1 MHz high at ss_hot
     - scan alone at ss_hot, by hand
   * - ``trtol=20`` in the ten-cycle deck, so that more steps sit at the 8 ps limit
     - 80906 Newton iterations against 90019 and 522 against 598 CPU-seconds, but the preset's drift read 2.71 against 0.80 ps a cycle and the errors of the ten cycles moved by up to 10.7 ps. By the drift, the tank ran about 0.4 MHz lower
     - the ten-cycle deck of ``signoff sim`` of the loop bench at tt on commit 04e216e, by hand, the two runs side by side

A 25 ps limit in the 60 ns settling run moved the first five errors by up to 6.3 ps against 50 ps, so the settling figures carry the 50 ps grid itself, and any change of the grid near the edges moves them by a few ps. ngspice takes one step limit for a whole transient, so a limit that is fine only near the edges was not tried.

We did not change the ten-cycle deck's step, its start or its length, nor the timing of the band's staircase, the divider's three periods or the PFD skews, because each of them feeds a figure or a fitted value.

Figures before and after
------------------------

Both columns are the schematic with the bank extracted and the bench's own fit. Before is the CI of commit 29eee8c, after is ``signoff sim -j 1 signoff/pll.toml loop --corner C`` pinned to one core on the tree of commit 6f5e4b9, whose deck and bench differ from the later commit in comments only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - settle_ns
     - 962.499 / 962.499
     - 187.501 / 187.501
     - 924.998 / 924.998
   * - count_error
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - correction_sign
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - power_mw
     - 8.4681 / 8.4681
     - 8.13609 / 8.13609
     - 9.21199 / 9.21199
   * - step_error_pct
     - 16.5843 / 16.5843
     - 11.8788 / 11.8788
     - 12.5773 / 12.5773
   * - step_error_settle_pct
     - 10.1967 / 10.1967
     - 11.8788 / 11.8788
     - 12.2694 / 12.2694
   * - Band, fit.json
     - 8, same / 8, same
     - 5, same / 5, same
     - 12, same / 12, same
   * - Bench CPU (s)
     - 964 / 928
     - 724 / 681
     - 1022 / 892

The settling errors differ from the CI's by less than 1e-7 ps at tt and ss_hot. At ff_cold the run took three more time points (34778 against 34775) and its errors moved by up to 0.52 ps (cycle 13), which left settle_ns and the settling comparison unchanged and the hold error 0.001 ps higher. The tt run shared its core with a unit-test run at the lowest priority. The whole-bench CPU moves by more than these cuts with the load of the machine: the ten-cycle deck, which was not changed, took 418 s at tt against the CI's 465 s. The two cuts save about 5 s in the settling deck and 6 to 13 s in the scan (31.1 s in the CI against 24.9 s at ss_hot), about 2% of the bench, so the loop bench stays near 15 to 17 CPU-minutes at tt and ff_cold (928 and 892 s here, 964 and 1022 s in the CI), above the plan's 14.
