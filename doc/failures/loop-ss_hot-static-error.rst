Loop at ss_hot holds a static phase error outside ±30 ps (loop)
===============================================================

The fitted settling run of the loop bench at ss_hot (``signoff sim signoff/pll.toml loop --corner ss_hot``, band 5, vi preset 0.615 V, codes 21 and 5) pulled the 0.5 ns step in to −30 ps by the 15th reference cycle, but the error then drifted back out to a static −39 ps, so the run had no settling time (settle_hold_error_ps = 39.3). The divided edge led, so dn was the longer pulse, and yet vi still rose, so the integral node took a net upward current of about 0.26 µA. The same run at tt ended at +10 ps and at ff_cold at +12 ps. The settling run takes the oscillator from the fit, so vi is loaded by the integral pump alone there.

Cause
-----

We checked the candidates with short decks through ``scripts/run_bench`` on the schematics, each a copy of a development bench that was not kept:

- Leakage is ruled out. pump_int alone at ss_hot with up and dn idle and vi held by a source from 0.35 to 0.85 V takes 0.55 to 1.34 nA into vi (0.94 nA at 0.6 V), against 0.06 nA at most at tt. The dump node sits within 3.5 mV of vi. Leakage of the output switches, the force switches, the dump path and Ci together is therefore about 300 times too small.
- The varactor gates have no settling run to act in, since it has no varactors, and they are small in the whole loop too. The VCO (schematic bank, 5 kΩ gate resistors) oscillating in band 6 with the bias cell, buffer and divider, vi and vp held through 1 kΩ and 12.5 pF and 5 pF (so that the 2f0 current of the varactor pairs is filtered), took less than 1.3 nA of DC into vi and into vp after 100 ns at tt and ss_hot. The same deck read through an unfiltered source gave averages that swung by ±0.5 µA from one 40 ns window to the next, because of the partial cycle at each end of the window, which is the size of the 1.3 µA that a scratch run with the earlier 52 kΩ gate resistors reported. The vi window comparator is not in the settling run.
- The PFD with both pumps at zero skew (``pump_offset``, vi held at vmid) put +0.223 µA into vi at ss_hot, against −0.006 µA at tt and −0.046 µA at ff_cold, with zero-charge skews of −26.2, +0.7 and +6.6 ps. A copy closer to the loop (bias cell, div through the loop's buf_2, vi at 0.612 V) gave +0.267 µA and a zero-charge skew of −38 ps at the PFD inputs at ss_hot, which is the loop's figure.
- pump_int alone, with up and dn pulsed together from kit inverters for 200 ps to 1 ns, gave −0.079, −0.099 and −0.107 µA at ss_hot, tt and ff_cold, almost independent of the width. The pump is balanced to about 1 fC a cycle when its four inputs switch together, so the upward charge at ss_hot appears only with the PFD's edges.
- With 0 V sources in series with SUO and SDO, the up switch delivered 15.0 fC a cycle at ss_hot and the dn switch took 12.2 fC, against 11.8 and 11.9 fC at tt.

At 1.14 V, 125 °C and the ss models, SDO has its source at about 0.45 V and conducts only while dn is above about 1.0 V, and the PMOS pair only while its gates are below about 0.2 V. During part of each edge neither switch of a pair conducts, the current source or sink takes its charge from xp or xn, and the switch that turns on next gives it back. The up current then reaches vi from the turn-off of SUD (up rising) to the turn-off of SUO (upb rising), and the dn current from the turn-off of SDD (dnb falling) to the turn-off of SDO (dn falling). up and dn come through two gates of the PFD driver and upb and dnb through three, and the two-gate path was matched to the three-gate path at tt by a slow first stage, which does not track at ss_hot. Measured on the PFD's edges at those levels, the up window is 287 ps and the dn window 245 ps at ss_hot, which at 73 µA is 3.1 fC against the 2.8 fC measured. At tt the switches have more gate drive and the pairs hand over near the crossing of their inputs, where the two windows are 211 and 214 ps.

Attempts
--------

Trials on the settling stage alone ran by hand (``python3 -m wicktail.loop_bench --stages settle --fit`` with the fits of the earlier signoff runs, about 200 s of CPU each). The attempt ran the whole loop bench through ``signoff sim signoff/pll.toml loop`` at each corner, with the bank extracted. Each entry gives the mean error over the last 40 cycles of the settling run, or settle_ns and settle_hold_error_ps for the signoff runs.

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - None (the failing state)
     - 587.5 ns, mean +10.4 ps
     - not settled, mean −38.8 ps, hold 39.3 ps
     - 775 ns, mean +14.8 ps
     - signoff runs of the loop bench
   * - Trial, pfd: two-gate paths with a fanout-3 first stage and an always-on transmission gate (5/10 µm in the up path, 2.5/5 µm in dn), so that they track the three-gate paths
     - not settled, +34.6 ps
     - 162.5 ns, +0.3 ps
     - 1425 ns, +25.9 ps
     - ``build/loop/v3-*``, by hand
   * - Trial, pump_int: SDD 3 µm instead of 4 µm
     - 725 ns, +13.9 ps
     - 162.5 ns, −12.9 ps
     - 812.5 ns, +12.6 ps
     - ``build/loop/sdd3-*``, by hand
   * - Attempt 1, pump_int: SDD 3 µm
     - 725 ns, hold 16.8 ps
     - 162.5 ns, hold 11.4 ps
     - 812.5 ns, hold 27.8 ps
     - ``build/runs/loop_CORNER_sdd3``

The matched PFD paths removed most of the corner spread at ss_hot, but the pump's own offset of about 1 fC of dn a cycle then showed at tt and ff_cold, so that change was not kept. Wider output NMOS (8 µm for SDO and SDD) in ``pump_offset`` moved the zero-charge skew at ss_hot only from −26.2 to −15.7 ps.

In attempt 1 the hold error at ff_cold is the largest error of a tail that was still decaying (+27.8 ps at the start of the last 40 cycles, +13.9 ps at the end), and the ss_hot run, which is shorter because the model settles sooner there, ended at −10.7 ps and still drifting towards the −13 ps of the longer trial. The other rows of the bench moved as follows (before, then after):

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - model_agreement, step_error_pct
     - 12.3 → 14.1%
     - 40.7 → 43.9%
     - 15.1 → 14.3%
   * - lock_count, lock_sign
     - 0, 1 → 0, 1
     - 0, 1 → 0, 1
     - 0, 1 → 0, 1
   * - power
     - 8.41 → 8.41 mW
     - 8.17 → 8.17 mW
     - 9.17 → 9.17 mW

At ss_hot the ten transistor cycles now end about 4 ps higher (+19.1 ps against +14.5 ps at the tenth cycle), because their static point has moved up by about 25 ps, and the model's response does not carry that offset, so the comparison with the model grew by 3.2 points there. The settling part of the comparison went from 10.1 to 8.1%.

Fix
---

SDD, the NMOS that steers the sink to the dump node, is 3 µm against the 4 µm of SDO. While dumping, xn then sits 157 mV below vi at ss_hot instead of 128 mV (106 mV instead of 83 mV at tt, vi at 0.6 V), and each dn pulse draws that step on the capacitance of xn from vi. The charge is largest where the switches are weakest, so it cancels most of the up excess at ss_hot and moves tt and ff_cold by only a few ps. The DC currents, the force levels and the idle leakage of the pump are unchanged in ``scripts/run_bench benches/dev/pump.sp ss_hot``, but its 1 ns dn pulse at code 8 now carries 104.8 fC at vmid instead of 96.5 fC (int_pulse_mismatch_pct_mid −7.7% instead of +0.5%), which is the intended charge. ``pump_offset`` now gives zero-charge skews of +8.8, −10.8 and +10.9 ps at tt, ss_hot and ff_cold, against +0.7, −26.2 and +6.6 ps before.

With the fix lock_corners is met at every corner (attempt 1). The whole loop on transistors at tt (``signoff sim signoff/pll.toml lock --corner tt``, ``build/runs/lock_tt_sdd3``) settled in 130.8 ns with hold_error_ps = 2.0 and 8.62 mW, against 143 ns, 10.3 ps and 8.62 mW before. The static error at tt grew from about +10 to +15 ps, which lengthens the settling there from 587.5 to 725 ns. The loop's gains are unchanged. The model bench at ss_hot (``signoff sim signoff/pll.toml model --corner ss_hot``, ``build/runs/model_ss_hot_sdd3``) fits the integral pump's units at 14.62 and 14.60 µA as before and gives the same rows, bandwidth 2.0049 to 2.3891 MHz, phase margin 67.99°, lock_time 65.16 µs and jitter 0.570 ps. The same switch timing sets the offset bench's figure at ss_hot (``doc/failures/pfd-switch-timing-ss_hot.rst``).
